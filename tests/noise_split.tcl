#!/usr/bin/env tclsh
# Noise split tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts noise_split.tcl]
set cases [lsort [glob -nocomplain -type d -directory [file join $here cases] noise_split_*]]
set work [file join $root build tests noise_split]

source [file join $here tally.tcl]

file delete -force $work
file mkdir $work

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc occurrences {part text} {
    set count 0
    set at [string first $part $text]
    while {$part ne "" && $at >= 0} {
        incr count
        set at [string first $part $text [expr {$at + 1}]]
    }
    return $count
}

# Copy a case file into the run folder
# The raw noise output is kept as .raw.txt, because the project ignores *.raw.
proc place_input {path target} {
    set name [file tail $path]
    if {[string match *.raw.txt $name]} { set name [string range $name 0 end-4] }
    file copy -force $path [file join $target $name]
}

# Build a case's input folder from its base, its own files, drops and replacements
proc prepare {folder target} {
    global here
    set steps {}
    set wanted {}
    foreach line [split [read_file [file join $folder expect]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        switch [lindex $line 0] {
            base - drop - replace { lappend steps $line }
            exit - figure - absent - silent { lappend wanted $line }
            default { error "unread expectation: $line" }
        }
    }
    file mkdir $target
    foreach step $steps {
        switch [lindex $step 0] {
            base {
                foreach path [glob -nocomplain -type f -directory [file join $here cases [lindex $step 1]] *] {
                    if {[file tail $path] ne "expect"} { place_input $path $target }
                }
            }
        }
    }
    foreach path [glob -nocomplain -type f -directory $folder *] {
        if {[file tail $path] ne "expect"} { place_input $path $target }
    }
    foreach step $steps {
        lassign $step kind file old new
        set path [file join $target $file]
        switch $kind {
            drop {
                if {![file exists $path]} { error "drop: $file is not in the case" }
                file delete $path
            }
            replace {
                set text [read_file $path]
                set count [occurrences $old $text]
                if {$count != 1} { error "replace: '$old' occurs $count times in $file" }
                write_file $path [string map [list $old $new] $text]
            }
        }
    }
    if {[llength $wanted] == 0} { error "the case states no expectation" }
    return $wanted
}

# Run every case
foreach folder $cases {
    set name [file tail $folder]
    set target [file join $work $name]
    if {[catch {prepare $folder $target} wanted]} {
        tally::broken $name "$wanted"
        continue
    }
    lassign [tally::run $script $target] code values output
    set problems {}
    foreach item $wanted {
        switch [lindex $item 0] {
            exit {
                set expected [lindex $item 1]
                if {$expected eq "fail" && ![string is integer -strict $code]} {
                    lappend problems "the script did not run: $code"
                } elseif {$expected eq "fail" && $code == 0} {
                    lappend problems "exit 0 where it must fail"
                } elseif {$expected ne "fail" && $code ne $expected} {
                    lappend problems "exit $code where $expected is expected"
                }
            }
            figure {
                lassign $item - figure expected tolerance
                if {![dict exists $values $figure]} {
                    lappend problems "$figure not printed"
                } elseif {![string is double -strict [dict get $values $figure]]} {
                    lappend problems "$figure printed as [dict get $values $figure]"
                } elseif {abs([dict get $values $figure] - $expected) > $tolerance} {
                    lappend problems "$figure = [dict get $values $figure], expected $expected within $tolerance"
                }
            }
            absent {
                set figure [lindex $item 1]
                if {[dict exists $values $figure]} { lappend problems "$figure printed as [dict get $values $figure]" }
            }
            silent {
                if {[dict size $values] > 0} { lappend problems "printed [join [dict keys $values] {, }]" }
            }
        }
    }
    tally::record $name $problems [split $output \n]
}

tally::finish
