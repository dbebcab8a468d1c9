#!/usr/bin/env tclsh
# EXTBlock marks on the rppd resistors of a GDS file

# Magic writes no EXTBlock (111/0) for rppd, and without it the kit's LVS
# sees no resistor. The mark is added over each rppd cell's poly, grown by
# 0.18 um as Magic draws it for rsil.
namespace eval marks {
    variable layer 111
    variable grow_nm 180
}

proc marks::fail {message} {
    puts stderr "resistor_marks: $message"
    exit 1
}

# Add the mark to every rppd cell of a GDS2 text (strm2gdstxt), returning
# the text and the count of cells marked
proc marks::add {text} {
    variable layer
    variable grow_nm
    if {![regexp -line {^UNITS 0\.001 1e-0?9 *$} $text]} {
        error "the text has no UNITS record of 1 nm"
    }
    set out {}
    set cell ""
    set added 0
    set element ""
    foreach line [split $text \n] {
        set word [lindex [string trim $line] 0]
        if {$word eq "STRNAME"} {
            set cell [lindex [string trim $line] 1]
            set points {}
            set marked 0
        } elseif {$word eq "BOUNDARY"} {
            set element boundary
            set element_layer ""
            set element_points {}
        } elseif {$element ne "" && $word eq "LAYER"} {
            set element_layer [lindex [string trim $line] 1]
        } elseif {$element ne "" && [regexp {^(?:XY )?(-?\d+): (-?\d+) *$} $line -> x y]} {
            lappend element_points $x $y
        } elseif {$element ne "" && $word eq "ENDEL"} {
            if {$element_layer == $layer} { set marked 1 }
            if {$element_layer in {5 128}} { lappend points {*}$element_points }
            set element ""
        } elseif {$word eq "ENDSTR"} {
            if {[string match rppd_* $cell] && !$marked} {
                if {[llength $points] == 0} { error "the rppd cell $cell holds no poly" }
                set xs {}
                set ys {}
                foreach {x y} $points { lappend xs $x; lappend ys $y }
                set left [expr {[tcl::mathfunc::min {*}$xs] - $grow_nm}]
                set right [expr {[tcl::mathfunc::max {*}$xs] + $grow_nm}]
                set bottom [expr {[tcl::mathfunc::min {*}$ys] - $grow_nm}]
                set top [expr {[tcl::mathfunc::max {*}$ys] + $grow_nm}]
                lappend out "BOUNDARY " "LAYER $layer " "DATATYPE 0 " \
                    "XY $left: $bottom" "$left: $top" "$right: $top" "$right: $bottom" "$left: $bottom" "ENDEL " ""
                incr added
            }
            set cell ""
        }
        lappend out $line
    }
    return [list [join $out \n] $added]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { marks::fail "usage: tclsh scripts/resistor_marks.tcl FILE.gds" }
    set gds [lindex $argv 0]
    if {![file isfile $gds]} { marks::fail "no $gds" }
    foreach tool {strm2gdstxt strm2gds} {
        if {[auto_execok $tool] eq ""} { marks::fail "$tool (KLayout) is not on PATH" }
    }

    # Convert to text, mark, and convert back
    set text_file [file rootname $gds].gds.txt
    if {[catch {exec strm2gdstxt $gds $text_file} problem]} { marks::fail "strm2gdstxt: $problem" }
    set handle [open $text_file]
    set text [read $handle]
    close $handle
    if {[catch {marks::add $text} result]} { marks::fail $result }
    lassign $result marked added
    set handle [open $text_file w]
    puts -nonewline $handle $marked
    close $handle
    if {[catch {exec strm2gds $text_file $gds} problem]} { marks::fail "strm2gds: $problem" }
    file delete $text_file
    puts "resistor_marks: $added rppd cells marked in $gds"
}
