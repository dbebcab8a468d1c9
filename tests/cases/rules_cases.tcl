#!/usr/bin/env tclsh
# Layout rule test cases

set folder [file dirname [file normalize [info script]]]

namespace eval shapes {
    variable boxes {}

    proc box {layer x1 y1 x2 y2} {
        variable boxes
        lappend boxes [list $layer $x1 $y1 $x2 $y2]
    }

    proc nplus {x1 y1 x2 y2} {
        box DIFF $x1 $y1 $x2 $y2
    }

    # P+ active with no contact, which is no tie
    proc pplus {x1 y1 x2 y2} {
        box DIFF $x1 $y1 $x2 $y2
        box PSD $x1 $y1 $x2 $y2
    }

    # Put a contact and its Metal1 pad at the centre of a P+ area
    proc tie {x1 y1 x2 y2} {
        pplus $x1 $y1 $x2 $y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        box CONT [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        box MET1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Magic's units for the kit: DS 1 1 20 makes one unit 0.5 nm
proc units {value} {
    return [expr {round($value * 2000)}]
}

# Write one case as CIF, with its expectations in comments
proc write_case {name title expectations body} {
    global folder
    set shapes::boxes {}
    namespace eval shapes $body
    set handle [open [file join $folder $name.cif] w]
    puts $handle "($title);"
    foreach {figure value} $expectations {
        if {$figure eq "exit"} {
            puts $handle "(expect-exit $value);"
        } else {
            puts $handle "(expect $figure $value);"
        }
    }
    puts $handle "(Written by rules_cases.tcl.);"
    puts $handle "DS 1 1 20;"
    puts $handle "9 $name;"
    set layers {}
    foreach item $shapes::boxes {
        set layer [lindex $item 0]
        if {$layer ni $layers} { lappend layers $layer }
    }
    foreach layer $layers {
        puts $handle "L $layer;"
        foreach item $shapes::boxes {
            lassign $item box_layer x1 y1 x2 y2
            if {$box_layer ne $layer} continue
            puts $handle [format "    B %d %d %d %d;" [units [expr {$x2 - $x1}]] [units [expr {$y2 - $y1}]] \
                [units [expr {($x1 + $x2) / 2.0}]] [units [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    puts $handle "DF;"
    puts $handle "C 1;"
    puts $handle "End"
    close $handle
    puts "wrote $name.cif"
}

# Write a case that names no layout, only how its input is broken
proc write_input_case {name title input} {
    global folder
    set handle [open [file join $folder $name.cif] w]
    puts $handle "($title);"
    puts $handle "(input $input);"
    puts $handle "(expect-exit 2);"
    puts $handle "(Written by rules_cases.tcl.);"
    close $handle
    puts "wrote $name.cif"
}

# LU.b distance

write_case rules_lub_tie_19um "A tie 19 um from the far end of an N+ area" {
    lub_max_um 19.0 exit 0
} {
    nplus 0 0 5 1
    tie 19 0 20 1
}

write_case rules_lub_tie_21um "A tie 21 um from the far end of an N+ area" {
    lub_max_um 21.0 exit 1
} {
    nplus 0 0 5 1
    tie 21 0 22 1
}

write_case rules_lub_diagonal_pass "A tie whose near corner is 12 um across and 15 um up from the far N+ corner, 19.209 um away" {
    lub_max_um 19.209 exit 0
} {
    nplus 0 0 1 1
    tie 12 15 13 16
}

write_case rules_lub_diagonal_fail "A tie whose near corner is 13 um across and 17 um up from the far N+ corner, 21.401 um away" {
    lub_max_um 21.401 exit 1
} {
    nplus 0 0 1 1
    tie 13 17 14 18
}

write_case rules_lub_two_areas_nearer_first "Two N+ areas 8 and 14 um from one tie, the nearer listed first" {
    lub_max_um 14.0 exit 0
} {
    nplus 2 0 4 1
    nplus 21 0 25 1
    tie 10 0 11 1
}

write_case rules_lub_two_areas_farther_first "Two N+ areas 8 and 14 um from one tie, the farther listed first" {
    lub_max_um 14.0 exit 0
} {
    nplus 21 0 25 1
    nplus 2 0 4 1
    tie 10 0 11 1
}

write_case rules_lub_between_ties "An N+ strip between two ties, farthest 11 um along it, where both are 13 um away" {
    lub_max_um 13.0 exit 0
} {
    tie -3 0 -2 1
    nplus 0 0 20 1
    tie 24 0 25 1
}

write_case rules_lub_nwell_excluded "N+ 29 um from the tie inside an NWELL, which does not count, and N+ 8 um away outside it" {
    lub_max_um 8.0 exit 0
} {
    nplus 2 0 4 1
    tie 10 0 11 1
    nplus 36 0 40 1
    box NWELL 35 -1 41 2
}

write_case rules_lub_tie_needs_contact "P+ without a contact 2 um from the N+ area, and a tie 12 um away" {
    lub_max_um 12.0 exit 0
} {
    nplus 0 0 1 1
    pplus 3 0 4 1
    tie 12 0 13 1
}

write_case rules_lub_tie_in_nwell "A contacted P+ area inside an NWELL 2 um from the N+ area, and a tie 12 um away" {
    lub_max_um 12.0 exit 0
} {
    nplus 0 0 1 1
    tie 3 0 4 1
    box NWELL 2.5 -0.5 4.5 1.5
    tie 12 0 13 1
}

write_case rules_lub_no_tie "N+ active with a contact and no tie anywhere" {
    lub_max_um absent exit 1
} {
    nplus 0 0 2 1
    pplus 5 0 6 1
    box CONT 0.92 0.42 1.08 0.58
    box MET1 0.87 0.37 1.13 0.63
}

write_case rules_lub_no_nplus "Only a tie and metal, so LU.b does not apply" {
    lub_max_um none exit 0
} {
    tie 0 0 1 1
}

# Metal1 beside lines wider than 0.3 um

write_case rules_m1_space_0215 "Metal1 0.215 um beside a 0.5 um line over 5 um" {
    space_m1_wide_um 0.215 exit 1
} {
    box MET1 0 0 5 0.5
    box MET1 0 0.715 5 0.915
}

write_case rules_m1_space_0225 "Metal1 0.225 um beside a 0.5 um line over 5 um" {
    space_m1_wide_um 0.225 exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 0 0.725 5 0.925
}

write_case rules_m1_space_0230 "Metal1 0.23 um beside a 0.5 um line, within the Metal1 rule though under the 0.24 um of Metal2" {
    space_m1_wide_um 0.23 exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 0 0.73 5 0.93
}

write_case rules_m1_run_under "Metal1 0.2 um beside a 0.5 um line over a run of 0.95 um" {
    space_m1_wide_um none exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 2 0.7 2.95 0.9
}

write_case rules_m1_width_under "Metal1 0.2 um beside a line exactly 0.3 um wide" {
    space_m1_wide_um none exit 0
} {
    box MET1 0 0 5 0.3
    box MET1 0 0.5 5 0.7
}

write_case rules_m1_two_spaces_smaller_first "Two wide Metal1 lines with neighbours 0.25 and 0.3 um away, the smaller listed first" {
    space_m1_wide_um 0.25 exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 0 0.75 5 0.95
    box MET1 10 0 15 0.5
    box MET1 10 0.8 15 1.0
}

write_case rules_m1_two_spaces_smaller_last "Two wide Metal1 lines with neighbours 0.25 and 0.3 um away, the smaller listed last" {
    space_m1_wide_um 0.25 exit 0
} {
    box MET1 10 0 15 0.5
    box MET1 10 0.8 15 1.0
    box MET1 0 0 5 0.5
    box MET1 0 0.75 5 0.95
}

# Put a neighbour on every side of a 3 um square, the closest on one side
proc write_surrounded {name side left right below above} {
    set smallest [tcl::mathfunc::min $left $right $below $above]
    write_case $name "A 3 um Metal1 square with neighbours on all four sides, the closest $side" \
        [list space_m1_wide_um $smallest exit 0] \
        [join [list \
            [list box MET1 0 0 3 3] \
            [list box MET1 [expr {-$left - 0.2}] 0 [expr {-$left}] 3] \
            [list box MET1 [expr {3 + $right}] 0 [expr {3.2 + $right}] 3] \
            [list box MET1 0 [expr {-$below - 0.2}] 3 [expr {-$below}]] \
            [list box MET1 0 [expr {3 + $above}] 3 [expr {3.2 + $above}]]] \n]
}

write_surrounded rules_m1_closest_left left 0.25 0.30 0.35 0.40
write_surrounded rules_m1_closest_right right 0.40 0.25 0.30 0.35
write_surrounded rules_m1_closest_below below 0.35 0.40 0.25 0.30
write_surrounded rules_m1_closest_above above 0.30 0.35 0.40 0.25

write_case rules_m1_corner_only "A neighbour only across a corner of a wide Metal1 line, and one 0.3 um above it" {
    space_m1_wide_um 0.3 exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 5.1 0.6 8 0.8
    box MET1 0 0.8 4.9 1.0
}

# Merging of abutting and overlapping boxes

write_case rules_merge_wide_from_strips "A 0.5 um line drawn as five 0.1 um strips, 0.2 um from a neighbour" {
    space_m1_wide_um 0.2 exit 1
} {
    box MET1 0 0 5 0.1
    box MET1 0 0.1 5 0.2
    box MET1 0 0.2 5 0.3
    box MET1 0 0.3 5 0.4
    box MET1 0 0.4 5 0.5
    box MET1 0 0.7 5 0.9
}

write_case rules_merge_wide_from_overlaps "A 0.5 um line drawn as two overlapping 0.3 um boxes, 0.21 um from a neighbour" {
    space_m1_wide_um 0.21 exit 1
} {
    box MET1 0 0 5 0.3
    box MET1 0 0.2 5 0.5
    box MET1 0 0.71 5 0.91
}

write_case rules_merge_run_from_pieces "A neighbour drawn as two abutting 0.6 um pieces of different widths, 0.2 um from a wide line over 1.2 um" {
    space_m1_wide_um 0.2 exit 1
} {
    box MET1 0 0 5 0.5
    box MET1 1 0.7 1.6 0.9
    box MET1 1.6 0.7 2.2 1.1
}

write_case rules_merge_notch_same_shape "A 0.2 um notch inside one Metal1 shape, which is no space between shapes" {
    space_m1_wide_um none exit 0
} {
    box MET1 0 0 5 0.5
    box MET1 4.5 0.5 5 0.7
    box MET1 0 0.7 5 0.9
}

# Metal2 to Metal5 beside lines wider than 0.39 um

write_case rules_m25_space_0235 "Metal3 0.235 um beside a 0.5 um line over 5 um" {
    space_m25_wide_um 0.235 exit 1
} {
    box MET3 0 0 5 0.5
    box MET3 0 0.735 5 0.935
}

write_case rules_m25_space_0245 "Metal5 0.245 um beside a 0.5 um line over 5 um" {
    space_m25_wide_um 0.245 exit 0
} {
    box MET5 0 0 5 0.5
    box MET5 0 0.745 5 0.945
}

write_case rules_m25_space_0230 "Metal2 0.23 um beside a 0.5 um line, which the Metal1 limit would pass" {
    space_m25_wide_um 0.23 space_m1_wide_um none exit 1
} {
    box MET2 0 0 5 0.5
    box MET2 0 0.73 5 0.93
}

write_case rules_m25_run_under "Metal2 0.2 um beside a 0.5 um line over a run of 0.95 um" {
    space_m25_wide_um none exit 0
} {
    box MET2 0 0 5 0.5
    box MET2 2 0.7 2.95 0.9
}

write_case rules_m25_width_under "Metal4 0.2 um beside a line exactly 0.39 um wide" {
    space_m25_wide_um none exit 0
} {
    box MET4 0 0 5 0.39
    box MET4 0 0.59 5 0.79
}

write_case rules_m25_two_layers "Metal2 0.3 um and Metal4 0.25 um beside wide lines, the smaller on the higher layer" {
    space_m25_wide_um 0.25 exit 0
} {
    box MET2 0 0 5 0.5
    box MET2 0 0.8 5 1.0
    box MET4 0 0 5 0.5
    box MET4 0 0.75 5 0.95
}

# Lines wider than 10 um on Metal1 to Metal5

write_case rules_wide10_space_0590 "Metal1 0.59 um beside a 12 um line over 20 um" {
    space_wide10_um 0.59 space_m1_wide_um 0.59 exit 1
} {
    box MET1 0 0 20 12
    box MET1 0 12.59 20 13.09
}

write_case rules_wide10_space_0610 "Metal4 0.61 um beside a 12 um line over 20 um" {
    space_wide10_um 0.61 space_m25_wide_um 0.61 exit 0
} {
    box MET4 0 0 20 12
    box MET4 0 12.61 20 13.11
}

write_case rules_wide10_run_under "Metal2 0.3 um beside a 12 um line over a run of 9.9 um" {
    space_wide10_um none space_m25_wide_um 0.3 exit 0
} {
    box MET2 0 0 20 12
    box MET2 5 12.3 14.9 12.8
}

write_case rules_wide10_width_under "Metal3 0.3 um beside a line exactly 10 um wide over 20 um" {
    space_wide10_um none space_m25_wide_um 0.3 exit 0
} {
    box MET3 0 0 20 10
    box MET3 0 10.3 20 10.8
}

# TopMetal2 beside lines wider than 5 um

write_case rules_tm2_space_4950 "TopMetal2 4.95 um beside a 6 um line over 60 um" {
    space_tm2_wide_um 4.95 exit 1
} {
    box MET7 0 0 60 6
    box MET7 0 10.95 60 12.95
}

write_case rules_tm2_space_5050 "TopMetal2 5.05 um beside a 6 um line over 60 um" {
    space_tm2_wide_um 5.05 exit 0
} {
    box MET7 0 0 60 6
    box MET7 0 11.05 60 13.05
}

write_case rules_tm2_run_under "TopMetal2 3 um beside a 6 um line over a run of 49 um" {
    space_tm2_wide_um none exit 0
} {
    box MET7 0 0 60 6
    box MET7 10 9 59 11
}

write_case rules_tm2_width_under "TopMetal2 3 um beside a line exactly 5 um wide over 60 um" {
    space_tm2_wide_um none exit 0
} {
    box MET7 0 0 60 5
    box MET7 0 8 60 10
}

# Broken inputs

write_input_case rules_input_missing "A path where no file exists" missing
write_input_case rules_input_empty "A file of no bytes" empty
