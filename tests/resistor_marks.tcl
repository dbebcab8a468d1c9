#!/usr/bin/env tclsh
# EXTBlock mark tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases resistor_marks]
set script [file join $root scripts resistor_marks.tcl]

source [file join $here tally.tcl]
source $script

# Read one case file
proc case_text {name} {
    global cases
    set handle [open [file join $cases $name.gds.txt]]
    set text [read $handle]
    close $handle
    return $text
}

# Mark one case, giving the error or the marked text and count
proc mark {name} {
    if {[catch {marks::add [case_text $name]} result]} { return [list error $result] }
    return [list ok {*}$result]
}

# Mark an unmarked rppd cell over its poly grown by 0.18 um, and leave the rsil cell alone
puts "case rppd_unmarked"
set problems {}
lassign [mark rppd_unmarked] status text added
if {$status ne "ok"} {
    lappend problems "failed: $text"
} else {
    if {$added != 1} { lappend problems "marked $added cells, expected 1" }
    set expected "BOUNDARY \nLAYER 111 \nDATATYPE 0 \nXY -430: -10110\n-430: 10110\n430: 10110\n430: -10110\n-430: -10110\nENDEL \n\nENDSTR \n\nBGNSTR"
    if {[string first $expected $text] < 0} { lappend problems "no mark from -430 -10110 to 430 10110 before the end of rppd_CASE" }
    if {[regexp -all {LAYER 111 } $text] != 2} { lappend problems "expected two EXTBlock boundaries in all" }
}
tally::record rppd_unmarked $problems

# Leave an rppd cell that already has its mark
puts "case rppd_marked"
set problems {}
lassign [mark rppd_marked] status text added
if {$status ne "ok"} {
    lappend problems "failed: $text"
} elseif {$added != 0} {
    lappend problems "marked $added cells, expected none"
} elseif {$text ne [case_text rppd_marked]} {
    lappend problems "the text changed"
}
tally::record rppd_marked $problems

# Refuse an rppd cell with no poly
puts "case rppd_no_poly"
lassign [mark rppd_no_poly] status text
set problems {}
if {$status ne "error" || ![string match "*rppd_CASE holds no poly*" $text]} { lappend problems "expected the no-poly error, got $status: $text" }
tally::record rppd_no_poly $problems

# Refuse a library in other units
puts "case units_10nm"
lassign [mark units_10nm] status text
set problems {}
if {$status ne "error" || ![string match "*UNITS*" $text]} { lappend problems "expected the units error, got $status: $text" }
tally::record units_10nm $problems

# Fail on a missing GDS file
puts "case missing_gds"
lassign [tally::run $script [file join $cases absent.gds]] code values log
set problems {}
if {$code != 1 || ![string match "*no *absent.gds*" $log]} { lappend problems "expected exit 1 naming the file, got $code: $log" }
tally::record missing_gds $problems

tally::finish
