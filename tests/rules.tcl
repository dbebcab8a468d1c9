#!/usr/bin/env tclsh
# Layout rule tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts layout_rules.tcl]
set cases [lsort [glob -directory [file join $here cases] rules_*.cif]]
set work [file join $root build tests rules]
set tolerance 0.002

source [file join $here tally.tcl]

file delete -force $work
file mkdir $work

# Collect the expectations and the input that a case file states
proc read_case {path} {
    set found {}
    set input ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\(expect-exit\s+(\d+)\);$} $line -> code]} {
            lappend found [list exit $code]
        } elseif {[regexp {^\(expect\s+(\w+)\s+(\S+)\);$} $line -> figure value]} {
            lappend found [list figure $figure $value]
        } elseif {[regexp {^\(input\s+(\w+)\);$} $line -> input]} {
        } elseif {[regexp {^\((expect|input)} $line]} {
            lappend found [list unread $line]
        }
    }
    close $handle
    return [list $found $input]
}

# Run every case
foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign [read_case $path] wanted input
    if {[llength $wanted] == 0} {
        tally::broken $name "the case states no expectation"
        continue
    }

    # Point a broken-input case at its own missing or empty file
    switch $input {
        "" { set target $path }
        missing { set target [file join $work $name.absent.cif] }
        empty {
            set target [file join $work $name.cif]
            close [open $target w]
        }
        default {
            tally::broken $name "unknown input kind $input"
            continue
        }
    }

    lassign [tally::run $script $target] code values output
    set problems {}
    foreach item $wanted {
        switch [lindex $item 0] {
            exit {
                if {$code ne [lindex $item 1]} { lappend problems "exit $code, expected [lindex $item 1]" }
            }
            unread {
                lappend problems "cannot read the directive [lindex $item 1]"
            }
            figure {
                lassign $item - figure expected
                set printed [expr {[dict exists $values $figure] ? [dict get $values $figure] : ""}]
                if {$expected eq "absent"} {
                    if {$printed ne ""} { lappend problems "$figure printed as $printed" }
                } elseif {$printed eq ""} {
                    lappend problems "$figure not printed"
                } elseif {$expected eq "none"} {
                    if {$printed ne "none"} { lappend problems "$figure = $printed, expected none" }
                } elseif {![string is double -strict $printed]} {
                    lappend problems "$figure = $printed, expected $expected"
                } elseif {abs($printed - $expected) > $tolerance} {
                    lappend problems "$figure = $printed, expected $expected within $tolerance"
                }
            }
        }
    }
    tally::record $name $problems [lrange [split [string trimright $output \n] \n] end-5 end]
}

tally::finish
