#!/usr/bin/env tclsh
# Path resistance tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases path_resistance]
set script [file join $root scripts path_resistance.tcl]
set work [file join $root build tests path_resistance]
file mkdir $work

source [file join $here tally.tcl]

# Run the script on one rc netlist and one merged netlist
proc solve {name rc merged} {
    global cases script work
    set output [file join $work $name.spice]
    file delete -force $output
    lassign [tally::run $script [file join $cases $rc] [file join $cases $merged] $output] code values log
    set text ""
    if {[file exists $output]} {
        set handle [open $output]
        set text [read $handle]
        close $handle
    }
    set rows [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+(drain|gate|source)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> device terminal net count path least most]} {
            dict set rows $terminal [list $net $count $path $least $most]
        }
    }
    return [list $code $rows $text $log]
}

# Compare a terminal's row with its hand figures: path, least and most in ohm
proc check {rows terminal count expected} {
    set problems {}
    if {![dict exists $rows $terminal]} { return [list "no row for the $terminal"] }
    lassign [dict get $rows $terminal] net found_count path least most
    set found [list $path $least $most]
    if {$found_count != $count} { lappend problems "$terminal has $found_count fingers, not $count" }
    foreach label {path least most} value $found target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 2e-4} {
            lappend problems "$terminal $label $value ohm, not $target"
        }
    }
    return $problems
}

# Known answers: terminal, fingers, path, least and most
foreach {name rc merged expected} {
    one_finger one_finger.spice merged_one.spice {
        drain 1 {2 2 2} gate 1 {10 10 10} source 1 {3 3 3}
    }
    two_fingers two_fingers.spice merged_two.spice {
        drain 2 {2 2 2} gate 2 {7.5 6 9} source 2 {3 3 3}
    }
    line_one_end line.spice merged_four.spice {
        gate 4 {1.875 1 2.5} drain 4 {2 2 2}
    }
    line_both_ends line.spice merged_four.spice {
        source 4 {0.625 0.5 0.75}
    }
    parallel_cuts parallel_cuts.spice merged_one.spice {
        drain 1 {1 1 1} gate 1 {2.75 2.75 2.75} source 1 {1 1 1}
    }
} {
    puts "case $name"
    lassign [solve $name $rc $merged] code rows text log
    set problems {}
    if {$code != 0} { lappend problems "exit $code" }
    foreach {terminal count figures} $expected {
        lappend problems {*}[check $rows $terminal $count $figures]
    }
    if {$text eq ""} { lappend problems "wrote no netlist" }
    tally::record $name $problems [split $log \n]
}

# Series resistors in the written netlist, the RF device kept whole
puts "case series_netlist"
lassign [solve series_netlist one_finger.spice merged_one.spice] code rows text log
set problems {}
set lines [split $text \n]
foreach wanted {
    "XM0 d_XM0 g_XM0 s_XM0 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.57p as=0.57p pd=3.38u ps=3.38u rfmode=1"
    "Rpath_d_XM0 d d_XM0 2"
    "Rpath_g_XM0 g g_XM0 10"
    "Rpath_s_XM0 s s_XM0 3"
    "XR0 d vss vss rsil l=10u w=1u"
    "Cw0 g vss 1e-15"
    ".ends core"
} {
    if {[lsearch -exact $lines $wanted] < 0} { lappend problems "no line '$wanted'" }
}
if {[llength [lsearch -all $lines "XM0 *"]] != 1} { lappend problems "XM0 is not written exactly once" }
tally::record series_netlist $problems [split $text \n]

# Refuse input that cannot give a path resistance
foreach {name rc merged message} {
    garbled garbled.spice merged_one.spice "cannot read the resistor line"
    unconnected unconnected.spice merged_one.spice "is not connected to the label node"
    no_label no_label.spice merged_one.spice "no label node"
    absent_group absent_group.spice merged_one.spice "has no RF fingers"
    missing_rc no_such_file.spice merged_one.spice "no file"
    missing_merged one_finger.spice no_such_file.spice "no file"
} {
    puts "case $name"
    lassign [solve $name $rc $merged] code rows text log
    set problems {}
    if {$code == 0} { lappend problems "exit 0 where a failure was expected" }
    if {$text ne ""} { lappend problems "wrote a netlist" }
    if {[string first $message $log] < 0} { lappend problems "no message '$message'" }
    tally::record $name $problems [split $log \n]
}

tally::finish
