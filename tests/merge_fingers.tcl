#!/usr/bin/env tclsh
# RF finger merge tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases merge_fingers]
set script [file join $root scripts merge_fingers.tcl]
set work [file join $root build tests merge_fingers]
file mkdir $work

source [file join $here tally.tcl]

# Run the merge on one extracted netlist, giving its exit code and output
proc merge {name input} {
    global cases script work
    set output [file join $work $name.spice]
    file delete -force $output
    lassign [tally::run $script $input [file join $cases schematic.sp] $output] code values log
    set text ""
    if {[file exists $output]} {
        set handle [open $output]
        set text [read $handle]
        close $handle
    }
    return [list $code $text $log]
}

# Merge fingers in both orientations, summing areas by net
puts "case renumbered"
lassign [merge renumbered [file join $cases renumbered.spice]] code text log
set problems {}
if {$code != 0} { lappend problems "exit $code: $log" }
set expected "XM0 x0 in s0 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=8p as=7p pd=24u ps=22u rfmode=1"
set lines [split $text \n]
if {[lsearch -exact $lines $expected] < 0} { lappend problems "no line '$expected'" }
if {[llength [lsearch -all $lines *rfmode=1*]] != 1} { lappend problems "RF fingers left unmerged" }
foreach kept {
    "X2 x0 vss in vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0"
    "X5 in vss cap_cmim l=5u w=5u"
    "Cw0 x0 vss 1.5e-15"
} {
    if {[lsearch -exact $lines $kept] < 0} { lappend problems "lost the line '$kept'" }
}
tally::record renumbered $problems

# Merge plain multi-finger devices of both types without rfmode
puts "case plain"
set output [file join $work plain.spice]
file delete -force $output
lassign [tally::run $script -plain [file join $cases plain.spice] [file join $cases plain_schematic.sp] $output] code values log
set problems {}
if {$code != 0} { lappend problems "exit $code: $log" }
set text ""
if {[file exists $output]} {
    set handle [open $output]
    set text [read $handle]
    close $handle
}
set lines [split $text \n]
foreach expected {
    "XMf vdd in out vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=5p as=6p pd=14u ps=16u"
    "XMs out in vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ad=3p as=3p pd=6u ps=6u"
    "X5 vss in vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0"
    "Cw0 out vss 2e-15"
} {
    if {[lsearch -exact $lines $expected] < 0} { lappend problems "no line '$expected'" }
}
if {[llength [lsearch -all $lines *rfmode*]] != 0} { lappend problems "rfmode written on a plain device" }
tally::record plain $problems

# Refuse netlists that do not hold the schematic's devices
foreach {name file} {
    three_fingers three_fingers.spice
    foreign_gate foreign_gate.spice
    wide_finger wide_finger.spice
    garbled garbled.spice
    empty empty.spice
    missing no_such_file.spice
} {
    puts "case $name"
    lassign [merge $name [file join $cases $file]] code text log
    set problems {}
    if {$code == 0} { lappend problems "exit 0 where a failure was expected" }
    if {$text ne ""} { lappend problems "wrote a netlist" }
    tally::record $name $problems
}

tally::finish
