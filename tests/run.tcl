#!/usr/bin/env tclsh
# Measurement tests

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp]]

# Band edges over 2.44 GHz, for the expected values
set rt [expr {2.4835/2.44}]
set rb [expr {2.4/2.44}]

source [file join $here tally.tcl]

# Give ngspice one thread and no user start-up file
set initdir [file join [pwd] build tests]
file mkdir $initdir
set handle [open [file join $initdir .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
set env(SPICE_USERINIT_DIR) $initdir

proc expectations {path} {
    set found {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\* expect-fail\s*$} $line]} {
            lappend found [list fail]
        } elseif {[regexp {^\* expect-absent\s+(\S+)} $line -> name]} {
            lappend found [list absent $name]
        } elseif {[regexp {^\* expect\s+(\S+)\s+(.+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            lappend found [list value $name $value $tolerance]
        }
    }
    close $handle
    return $found
}

proc simulate {path} {
    set folder [file dirname $path]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '[file tail $path]' 2>&1"} output]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name number] && [string is double -strict $number]} {
            dict set values [string tolower $name] $number
        }
    }
    set broken [expr {$status != 0 || [regexp -line {^(Error|ERROR)\y|^\s*error:|simulation\(s\) aborted} $output]}]
    return [list $values $broken $output]
}

# Run every case
foreach path $cases {
    set name [file rootname [file tail $path]]
    set wanted [expectations $path]
    if {[llength $wanted] == 0} {
        tally::broken $name "the case states no expectation"
        continue
    }
    lassign [simulate $path] values broken output
    set problems {}
    foreach item $wanted {
        switch [lindex $item 0] {
            fail {
                if {!$broken} { lappend problems "ngspice ran cleanly where it must fail" }
            }
            absent {
                set figure [lindex $item 1]
                if {[dict exists $values $figure]} { lappend problems "$figure printed as [dict get $values $figure]" }
            }
            value {
                lassign $item - figure expression tolerance
                set expected [expr $expression]
                if {$broken} {
                    lappend problems "ngspice reported an error"
                } elseif {![dict exists $values $figure]} {
                    lappend problems "$figure not printed"
                } elseif {abs([dict get $values $figure] - $expected) > $tolerance} {
                    lappend problems [format "%s = %.6g, expected %.6g within %g" $figure [dict get $values $figure] $expected $tolerance]
                }
            }
        }
    }
    tally::record $name $problems
}

tally::finish
