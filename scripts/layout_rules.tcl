#!/usr/bin/env tclsh
# Layout rule figures of the drawn core

namespace eval rules {
    # Work on a 0.1 nm grid, so that every CIF coordinate is an integer
    variable units_per_um 10000
    variable bin_size 50000
    variable lub_limit_um 20.0
    variable lub_tolerance_um 0.001

    # Layers whose shapes are measured
    variable measured {DIFF PSD NSDBLOCK NWELL PWELLBLK CONT MET1 MET2 MET3 MET4 MET5 MET7}

    # Names that Magic's gdsii CIF style for the kit writes
    variable style_layers {DIFF PSD NSD NWELL POLY CONT MET1 VIA1 MET2 VIA2 MET3 VIA3 MET4 VIA4
        MET5 VIA5 MET6 VIA6 MET7 MIM}
}

proc rules::report {message} {
    puts "layout_rules: $message"
    flush stdout
}

proc rules::give_up {message} {
    puts "layout_rules: error: $message"
    flush stdout
    exit 2
}

proc rules::um {value} {
    variable units_per_um
    return [format %.4f [expr {double($value) / $units_per_um}]]
}

proc rules::plural {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# Interval lists

# Merge intervals {lo hi} that overlap or touch, sorted by lo
proc rules::merge_intervals {intervals} {
    set merged {}
    set open 0
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval lo hi
        if {$open && $lo <= $current_hi} {
            if {$hi > $current_hi} { set current_hi $hi }
        } else {
            if {$open} { lappend merged [list $current_lo $current_hi] }
            set current_lo $lo
            set current_hi $hi
            set open 1
        }
    }
    if {$open} { lappend merged [list $current_lo $current_hi] }
    return $merged
}

# Both inputs must be merged and sorted
proc rules::intersect_intervals {first second} {
    set result {}
    set i 0
    set j 0
    set count_first [llength $first]
    set count_second [llength $second]
    while {$i < $count_first && $j < $count_second} {
        lassign [lindex $first $i] a_lo a_hi
        lassign [lindex $second $j] b_lo b_hi
        set lo [expr {max($a_lo, $b_lo)}]
        set hi [expr {min($a_hi, $b_hi)}]
        if {$lo < $hi} { lappend result [list $lo $hi] }
        if {$a_hi < $b_hi} { incr i } else { incr j }
    }
    return $result
}

proc rules::subtract_intervals {first second} {
    set result {}
    set j 0
    set count_second [llength $second]
    foreach interval $first {
        lassign $interval lo hi
        while {$j < $count_second && [lindex $second $j 1] <= $lo} { incr j }
        set k $j
        while {$lo < $hi && $k < $count_second} {
            lassign [lindex $second $k] b_lo b_hi
            if {$b_lo >= $hi} break
            if {$b_lo > $lo} { lappend result [list $lo $b_lo] }
            if {$b_hi > $lo} { set lo $b_hi }
            incr k
        }
        if {$lo < $hi} { lappend result [list $lo $hi] }
    }
    return $result
}

# Rectangle sets

# Boolean of two rectangle lists by a sweep over x. The result is disjoint
# rectangles, each a run of slabs with the same y interval.
proc rules::boolean {operation first second} {
    set events [dict create]
    foreach set_index {0 1} rects [list $first $second] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} continue
            dict lappend events $x1 [list $set_index 1 "$y1 $y2"]
            dict lappend events $x2 [list $set_index -1 "$y1 $y2"]
        }
    }
    set active(0) [dict create]
    set active(1) [dict create]
    set open [dict create]
    set result {}
    set previous_x ""
    foreach x [lsort -integer [dict keys $events]] {
        # Combine the two sets over the slab that ends here
        if {$previous_x ne ""} {
            switch $operation {
                or {
                    set slab [merge_intervals [concat [dict keys $active(0)] [dict keys $active(1)]]]
                }
                and {
                    set slab [intersect_intervals [merge_intervals [dict keys $active(0)]] [merge_intervals [dict keys $active(1)]]]
                }
                not {
                    set slab [subtract_intervals [merge_intervals [dict keys $active(0)]] [merge_intervals [dict keys $active(1)]]]
                }
            }

            # Extend the rectangles whose interval goes on, and close the rest
            set still_open [dict create]
            foreach interval $slab {
                if {[dict exists $open $interval]} {
                    dict set still_open $interval [dict get $open $interval]
                    dict unset open $interval
                } else {
                    dict set still_open $interval $previous_x
                }
            }
            dict for {interval start} $open {
                lappend result [list $start [lindex $interval 0] $previous_x [lindex $interval 1]]
            }
            set open $still_open
        }

        # Apply the edges at this x
        foreach event [dict get $events $x] {
            lassign $event set_index step interval
            set count [expr {[dict exists $active($set_index) $interval] ? [dict get $active($set_index) $interval] : 0}]
            incr count $step
            if {$count == 0} {
                dict unset active($set_index) $interval
            } else {
                dict set active($set_index) $interval $count
            }
        }
        set previous_x $x
    }
    dict for {interval start} $open {
        lappend result [list $start [lindex $interval 0] $previous_x [lindex $interval 1]]
    }
    return $result
}

proc rules::grow {rects amount} {
    set grown {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $grown
}

proc rules::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} { set left $x1 }
        if {$y1 < $bottom} { set bottom $y1 }
        if {$x2 > $right} { set right $x2 }
        if {$y2 > $top} { set top $y2 }
    }
    return [list $left $bottom $right $top]
}

# Keep the parts that a square wider than 2 half fits in (an opening by
# erosion and growth), so a line exactly 2 half wide drops out
proc rules::opening {rects half} {
    if {[llength $rects] == 0} { return {} }
    lassign [bounds $rects] left bottom right top
    set margin [expr {2 * $half + 1}]
    set frame [list [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]]
    set outside [boolean not $frame $rects]
    set eroded [boolean not $rects [grow $outside $half]]
    return [boolean or [grow $eroded $half] {}]
}

# Spatial bins: a dict of "column,row" to indices into the rectangle list
proc rules::bin_index {rects} {
    variable bin_size
    set bins [dict create]
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set column_last [expr {($x2 - 1) / $bin_size}]
        set row_last [expr {($y2 - 1) / $bin_size}]
        for {set column [expr {$x1 / $bin_size}]} {$column <= $column_last} {incr column} {
            for {set row [expr {$y1 / $bin_size}]} {$row <= $row_last} {incr row} {
                dict lappend bins "$column,$row" $index
            }
        }
        incr index
    }
    return $bins
}

proc rules::bin_extent {rects} {
    variable bin_size
    lassign [bounds $rects] left bottom right top
    return [list [expr {$left / $bin_size}] [expr {$bottom / $bin_size}] \
        [expr {($right - 1) / $bin_size}] [expr {($top - 1) / $bin_size}]]
}

# Connected pieces of a disjoint rectangle set. Rectangles that share an
# edge of some length are one shape; a shared corner alone does not join them.
proc rules::shapes_of {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set by_left [dict create]
    set by_bottom [dict create]
    set index 0
    foreach rect $rects {
        dict lappend by_left [lindex $rect 0] $index
        dict lappend by_bottom [lindex $rect 1] $index
        incr index
    }
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set neighbours {}
        if {[dict exists $by_left $x2]} {
            foreach other [dict get $by_left $x2] {
                lassign [lindex $rects $other] - other_y1 - other_y2
                if {min($y2, $other_y2) > max($y1, $other_y1)} { lappend neighbours $other }
            }
        }
        if {[dict exists $by_bottom $y2]} {
            foreach other [dict get $by_bottom $y2] {
                lassign [lindex $rects $other] other_x1 - other_x2 -
                if {min($x2, $other_x2) > max($x1, $other_x1)} { lappend neighbours $other }
            }
        }
        foreach other $neighbours {
            set a $index
            while {$parent($a) != $a} { set a $parent($a) }
            set b $other
            while {$parent($b) != $b} { set b $parent($b) }
            if {$a != $b} { set parent($a) $b }
        }
        incr index
    }
    set owners {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} { set root $parent($root) }
        set parent($i) $root
        lappend owners $root
    }
    return $owners
}

# CIF reading

# Convert a doubled CIF coordinate (2 centre +- length) to grid units
proc rules::scaled_half {value scale} {
    variable units_per_um
    lassign $scale numerator denominator
    return [expr {entier(round(double($value) * $numerator * ($units_per_um / 100) / (2.0 * $denominator)))}]
}

proc rules::scaled {value scale} {
    return [scaled_half [expr {2 * $value}] $scale]
}

proc rules::statement_text {statement} {
    set text [regsub -all {\s+} $statement { }]
    if {[string length $text] > 60} { set text "[string range $text 0 56]..." }
    return $text
}

# Cut a rectilinear polygon into rectangles by even-odd fill of y slabs
proc rules::polygon_rects {points} {
    set count [expr {[llength $points] / 2}]
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set next [expr {($i + 1) % $count}]
        set x2 [lindex $points [expr {2 * $next}]]
        set y2 [lindex $points [expr {2 * $next + 1}]]
        if {$x1 != $x2 && $y1 != $y2} { return "" }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set bottom [lindex $ys $i]
        set top [lindex $ys [expr {$i + 1}]]
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} { lappend crossings $x }
        }
        set crossings [lsort -integer $crossings]
        foreach {left right} $crossings {
            if {$right ne "" && $left < $right} { lappend rects [list $left $bottom $right $top] }
        }
    }
    return $rects
}

proc rules::add_shape {symbol layer rects} {
    variable measured
    variable shape_count
    variable geometry
    dict incr shape_count $layer
    if {$layer in $measured} {
        foreach rect $rects { lappend geometry($symbol,$layer) $rect }
    }
}

proc rules::not_manhattan {layer statement} {
    variable measured
    if {$layer in $measured} {
        give_up "a shape on $layer that is not Manhattan cannot be measured: [statement_text $statement]"
    }
}

# Compose a CIF call's operations, in the order written, into one transform
proc rules::call_transform {operations scale statement} {
    set transform {1 0 0 1 0 0}
    set rest [string trim $operations]
    while {$rest ne ""} {
        if {[regexp {^T\s*(-?\d+)\s+(-?\d+)\s*(.*)$} $rest -> x y rest]} {
            lassign $transform xx xy yx yy dx dy
            set transform [list $xx $xy $yx $yy [expr {$dx + [scaled $x $scale]}] [expr {$dy + [scaled $y $scale]}]]
        } elseif {[regexp {^M\s*X\s*(.*)$} $rest -> rest]} {
            lassign $transform xx xy yx yy dx dy
            set transform [list [expr {-$xx}] [expr {-$xy}] $yx $yy [expr {-$dx}] $dy]
        } elseif {[regexp {^M\s*Y\s*(.*)$} $rest -> rest]} {
            lassign $transform xx xy yx yy dx dy
            set transform [list $xx $xy [expr {-$yx}] [expr {-$yy}] $dx [expr {-$dy}]]
        } elseif {[regexp {^R\s*(-?\d+)\s+(-?\d+)\s*(.*)$} $rest -> a b rest]} {
            if {$a != 0 && $b != 0} { give_up "a call rotated off the axes cannot be measured: [statement_text $statement]" }
            if {$a == 0 && $b == 0} { give_up "a call rotated by a null vector: [statement_text $statement]" }
            set cosine [expr {$a > 0 ? 1 : ($a < 0 ? -1 : 0)}]
            set sine [expr {$b > 0 ? 1 : ($b < 0 ? -1 : 0)}]
            lassign $transform xx xy yx yy dx dy
            set transform [list \
                [expr {$cosine * $xx - $sine * $yx}] [expr {$cosine * $xy - $sine * $yy}] \
                [expr {$sine * $xx + $cosine * $yx}] [expr {$sine * $xy + $cosine * $yy}] \
                [expr {$cosine * $dx - $sine * $dy}] [expr {$sine * $dx + $cosine * $dy}]]
        } else {
            give_up "cannot parse the transform of call: [statement_text $statement]"
        }
        set rest [string trim $rest]
    }
    return $transform
}

proc rules::read_cif {path} {
    variable geometry
    variable shape_count
    variable calls
    variable defined
    set shape_count [dict create]
    array unset geometry
    set calls [dict create]
    set defined [dict create]

    if {![file exists $path]} { give_up "no file at $path" }
    if {![file isfile $path]} { give_up "$path is not a file" }
    if {[file size $path] == 0} { give_up "$path is empty" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Drop comments innermost first, because CIF comments nest
    while {[regsub -all {\([^()]*\)} $text { } text]} {}
    if {[regexp {[()]} $text]} { give_up "unbalanced parentheses in $path" }

    set symbol top
    set scale {1 1}
    dict set defined top {1 1}
    set layer ""
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        switch -glob -- $statement {
            B* {
                if {![regexp {^B\s*(\d+)\s+(\d+)\s+(-?\d+)\s+(-?\d+)(?:\s+(-?\d+)\s+(-?\d+))?$} $statement -> length width x y along across]} {
                    give_up "cannot parse box: [statement_text $statement]"
                }
                if {$layer eq ""} { give_up "box before any layer: [statement_text $statement]" }
                if {$along ne "" && $along != 0 && $across != 0} {
                    not_manhattan $layer $statement
                    dict incr shape_count $layer
                    continue
                }
                if {$along ne "" && $along == 0} {
                    if {$across == 0} { give_up "box with a null direction: [statement_text $statement]" }
                    lassign [list $width $length] length width
                }
                add_shape $symbol $layer [list [list \
                    [scaled_half [expr {2 * $x - $length}] $scale] [scaled_half [expr {2 * $y - $width}] $scale] \
                    [scaled_half [expr {2 * $x + $length}] $scale] [scaled_half [expr {2 * $y + $width}] $scale]]]
            }
            P* {
                if {![regexp {^P((?:\s*-?\d+)+)$} $statement -> numbers] || [llength $numbers] % 2 || [llength $numbers] < 6} {
                    give_up "cannot parse polygon: [statement_text $statement]"
                }
                if {$layer eq ""} { give_up "polygon before any layer: [statement_text $statement]" }
                set points {}
                foreach number $numbers { lappend points [scaled $number $scale] }
                set rects [polygon_rects $points]
                if {$rects eq ""} {
                    not_manhattan $layer $statement
                    dict incr shape_count $layer
                    continue
                }
                add_shape $symbol $layer $rects
            }
            W* {
                if {![regexp {^W\s*(\d+)((?:\s+-?\d+)+)$} $statement -> width numbers] || [llength $numbers] % 2} {
                    give_up "cannot parse wire: [statement_text $statement]"
                }
                if {$layer eq ""} { give_up "wire before any layer: [statement_text $statement]" }

                # Take each segment as a rectangle that runs half the width past both ends
                set rects {}
                set previous [lrange $numbers 0 1]
                set path_points [expr {[llength $numbers] > 2 ? [lrange $numbers 2 end] : $numbers}]
                foreach {x y} $path_points {
                    lassign $previous x0 y0
                    if {$x0 != $x && $y0 != $y} {
                        not_manhattan $layer $statement
                        set rects {}
                        break
                    }
                    lappend rects [list \
                        [scaled_half [expr {2 * min($x0, $x) - $width}] $scale] [scaled_half [expr {2 * min($y0, $y) - $width}] $scale] \
                        [scaled_half [expr {2 * max($x0, $x) + $width}] $scale] [scaled_half [expr {2 * max($y0, $y) + $width}] $scale]]
                    set previous [list $x $y]
                }
                add_shape $symbol $layer $rects
            }
            R* {
                if {![regexp {^R\s*\d+\s+-?\d+\s+-?\d+$} $statement]} {
                    give_up "cannot parse round flash: [statement_text $statement]"
                }
                if {$layer eq ""} { give_up "round flash before any layer: [statement_text $statement]" }
                not_manhattan $layer $statement
                dict incr shape_count $layer
            }
            L* {
                if {![regexp {^L\s*([A-Za-z0-9_]+)$} $statement -> layer]} {
                    give_up "cannot parse layer: [statement_text $statement]"
                }
            }
            DS* {
                if {$symbol ne "top"} { give_up "definition inside definition $symbol: [statement_text $statement]" }
                if {![regexp {^DS\s*(\d+)(?:\s+(\d+)\s+(\d+))?$} $statement -> symbol numerator denominator]} {
                    give_up "cannot parse definition: [statement_text $statement]"
                }
                if {$numerator eq ""} { set numerator 1; set denominator 1 }
                if {$numerator == 0 || $denominator == 0} { give_up "zero scale in definition: [statement_text $statement]" }
                if {[dict exists $defined $symbol]} { give_up "symbol $symbol is defined twice" }
                set scale [list $numerator $denominator]
                dict set defined $symbol $scale
                set layer ""
            }
            DF {
                if {$symbol eq "top"} { give_up "DF outside a definition" }
                set symbol top
                set scale {1 1}
                set layer ""
            }
            D* {
                give_up "unsupported definition command: [statement_text $statement]"
            }
            C* {
                if {![regexp {^C\s*(\d+)(.*)$} $statement -> called operations]} {
                    give_up "cannot parse call: [statement_text $statement]"
                }
                dict lappend calls $symbol [list $called [call_transform $operations $scale $statement]]
            }
            E* {
                set ended 1
                break
            }
            9* {
                # Magic's own extensions: 9 cell name, 91 instance name, 94 and 95 labels
                if {![regexp {^9[1-5]?(\s|$)} $statement]} {
                    give_up "unknown extension: [statement_text $statement]"
                }
            }
            default {
                give_up "cannot parse statement: [statement_text $statement]"
            }
        }
    }
    if {!$ended} { give_up "$path has no End statement, so it is cut short" }
    if {$symbol ne "top"} { give_up "definition $symbol is not closed by DF" }
}

# Flatten every call into world rectangles per layer
proc rules::place {symbol transform depth} {
    variable geometry
    variable calls
    variable defined
    variable world
    variable measured
    if {$depth > 64} { give_up "calls nest deeper than 64, or a symbol calls itself" }
    if {![dict exists $defined $symbol]} { give_up "call of symbol $symbol, which is not defined" }
    lassign $transform xx xy yx yy dx dy
    foreach layer $measured {
        if {![info exists geometry($symbol,$layer)]} continue
        foreach rect $geometry($symbol,$layer) {
            lassign $rect x1 y1 x2 y2
            set ax [expr {$xx * $x1 + $xy * $y1 + $dx}]
            set ay [expr {$yx * $x1 + $yy * $y1 + $dy}]
            set bx [expr {$xx * $x2 + $xy * $y2 + $dx}]
            set by [expr {$yx * $x2 + $yy * $y2 + $dy}]
            lappend world($layer) [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
        }
    }
    if {![dict exists $calls $symbol]} return
    foreach call [dict get $calls $symbol] {
        lassign $call called inner
        lassign $inner ixx ixy iyx iyy idx idy
        place $called [list \
            [expr {$xx * $ixx + $xy * $iyx}] [expr {$xx * $ixy + $xy * $iyy}] \
            [expr {$yx * $ixx + $yy * $iyx}] [expr {$yx * $ixy + $yy * $iyy}] \
            [expr {$xx * $idx + $xy * $idy + $dx}] [expr {$yx * $idx + $yy * $idy + $dy}]] [expr {$depth + 1}]
    }
}

proc rules::layer {name} {
    variable world
    if {[info exists world($name)]} { return $world($name) }
    return {}
}

proc rules::drawn {name} {
    variable shape_count
    return [expr {[dict exists $shape_count $name] && [dict get $shape_count $name] > 0}]
}

# LU.b

# Find the nearest tie to a point, by rings of bins around it
proc rules::nearest_tie {x y} {
    variable bin_size
    variable ties
    variable tie_bins
    variable tie_extent
    lassign $tie_extent column_low row_low column_high row_high
    set column [expr {int(floor($x / $bin_size))}]
    set row [expr {int(floor($y / $bin_size))}]
    set best Inf
    set best_tie -1
    for {set ring 0} {1} {incr ring} {
        if {$best <= ($ring - 1) * $bin_size} break
        if {$column - $ring < $column_low && $column + $ring > $column_high
            && $row - $ring < $row_low && $row + $ring > $row_high} break
        for {set i [expr {$column - $ring}]} {$i <= $column + $ring} {incr i} {
            set step [expr {($i == $column - $ring || $i == $column + $ring) ? 1 : 2 * $ring}]
            if {$step == 0} { set step 1 }
            for {set j [expr {$row - $ring}]} {$j <= $row + $ring} {incr j $step} {
                if {![dict exists $tie_bins "$i,$j"]} continue
                foreach index [dict get $tie_bins "$i,$j"] {
                    lassign [lindex $ties $index] x1 y1 x2 y2
                    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
                    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
                    set distance [expr {hypot($dx, $dy)}]
                    if {$distance < $best} {
                        set best $distance
                        set best_tie $index
                    }
                }
            }
        }
    }
    return [list $best $best_tie]
}

proc rules::distance_to {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {hypot($dx, $dy)}]
}

# Largest distance from N+ active to its nearest tie, by branch and bound
# over the N+ rectangles. Each cell is bounded above by its centre's
# distance plus half its diagonal, and by its farthest corner from the
# centre's nearest tie. A cell is split until that bound is within the
# tolerance of the best point found.
proc rules::farthest_from_ties {nplus} {
    variable ties
    variable units_per_um
    variable lub_tolerance_um
    set tolerance [expr {$lub_tolerance_um * $units_per_um}]
    set best -1.0
    set best_point {}
    set cells {}
    foreach rect $nplus {
        lassign $rect x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set distance [lindex [nearest_tie $x $y] 0]
            if {$distance > $best} {
                set best $distance
                set best_point [list $x $y]
            }
        }
        lappend cells [list [expr {double($x1)}] [expr {double($y1)}] [expr {double($x2)}] [expr {double($y2)}]]
    }
    set evaluations 0
    while {[llength $cells] > 0} {
        set cell [lindex $cells end]
        set cells [lreplace $cells[set cells {}] end end]
        lassign $cell x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [nearest_tie $x $y] distance tie
        incr evaluations
        if {$distance > $best} {
            set best $distance
            set best_point [list $x $y]
        }
        set bound [expr {$distance + hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set tie_rect [lindex $ties $tie]
        set corner_bound 0.0
        foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set corner_bound [expr {max($corner_bound, [distance_to $cx $cy $tie_rect])}]
        }
        if {$corner_bound < $bound} { set bound $corner_bound }
        if {$bound <= $best + $tolerance} continue

        # Split the longer side, or both when the cell is near square
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        if {$width > 2 * $height} {
            lappend cells [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
        } elseif {$height > 2 * $width} {
            lappend cells [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
        } else {
            lappend cells [list $x1 $y1 $x $y] [list $x $y1 $x2 $y] [list $x1 $y $x $y2] [list $x $y $x2 $y2]
        }
    }
    return [list $best $best_point $evaluations]
}

# Wide-metal spacing

# Boundary edges of a disjoint rectangle set, each as
# {direction coordinate low high owner}, where direction is the side that
# faces away from the metal
proc rules::boundary_edges {rects owners} {
    set sides [dict create]
    foreach rect $rects owner $owners {
        lassign $rect x1 y1 x2 y2
        dict lappend sides "right $x2" [list $y1 $y2 $owner]
        dict lappend sides "left $x1" [list $y1 $y2 $owner]
        dict lappend sides "up $y2" [list $x1 $x2 $owner]
        dict lappend sides "down $y1" [list $x1 $x2 $owner]
    }
    set opposite {right left left right up down down up}
    set edges {}
    dict for {key pieces} $sides {
        lassign $key direction coordinate
        set facing "[dict get $opposite $direction] $coordinate"
        set covered {}
        if {[dict exists $sides $facing]} {
            foreach piece [dict get $sides $facing] { lappend covered [lrange $piece 0 1] }
        }
        set spans {}
        foreach piece $pieces { lappend spans [lrange $piece 0 1] }
        foreach span [subtract_intervals [merge_intervals $spans] [merge_intervals $covered]] {
            lassign $span low high
            foreach piece $pieces {
                lassign $piece piece_low piece_high owner
                if {$piece_low <= $low && $low < $piece_high} break
            }
            lappend edges [list $direction $coordinate $low $high $owner]
        }
    }
    return $edges
}

# A rectangle in the frame where the scan runs towards +x
proc rules::canonical {direction rect} {
    lassign $rect x1 y1 x2 y2
    switch $direction {
        right { return $rect }
        left { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        up { return [list $y1 $x1 $y2 $x2] }
        down { return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] }
    }
}

# What an edge sees as it looks out from the metal: the first metal met
# across each part of its span. Returns {low high gap owner} pieces in the
# edge's own frame, with abutting pieces of one shape at one gap joined.
proc rules::facing_pieces {edge rects owners bins extent} {
    variable bin_size
    lassign $edge direction coordinate low high owner
    lassign $extent column_low row_low column_high row_high
    set start [expr {($direction eq "right" || $direction eq "up") ? $coordinate / $bin_size : ($coordinate - 1) / $bin_size}]
    set step [expr {($direction eq "right" || $direction eq "up") ? 1 : -1}]
    set across_low [expr {$low / $bin_size}]
    set across_high [expr {($high - 1) / $bin_size}]
    if {$direction eq "right" || $direction eq "left"} {
        set last [expr {$step > 0 ? $column_high : $column_low}]
    } else {
        set last [expr {$step > 0 ? $row_high : $row_low}]
    }
    set edge_coordinate [expr {($direction eq "left" || $direction eq "down") ? -$coordinate : $coordinate}]

    set uncovered [list [list $low $high]]
    set pieces {}
    set seen [dict create]
    for {set along $start} {$step > 0 ? $along <= $last : $along >= $last} {incr along $step} {
        set candidates {}
        for {set across $across_low} {$across <= $across_high} {incr across} {
            set key [expr {($direction eq "right" || $direction eq "left") ? "$along,$across" : "$across,$along"}]
            if {![dict exists $bins $key]} continue
            foreach index [dict get $bins $key] {
                if {[dict exists $seen $index]} continue
                dict set seen $index 1
                lassign [canonical $direction [lindex $rects $index]] x1 y1 x2 y2
                if {$x2 <= $edge_coordinate || $y2 <= $low || $y1 >= $high} continue
                set gap [expr {$x1 > $edge_coordinate ? $x1 - $edge_coordinate : 0}]
                lappend candidates [list $gap $y1 $y2 [lindex $owners $index]]
            }
        }
        foreach candidate [lsort -integer -index 0 $candidates] {
            lassign $candidate gap y1 y2 other
            set blocker [list [list $y1 $y2]]
            foreach seen_piece [intersect_intervals $uncovered $blocker] {
                lappend pieces [list {*}$seen_piece $gap $other]
            }
            set uncovered [subtract_intervals $uncovered $blocker]
            if {[llength $uncovered] == 0} break
        }
        if {[llength $uncovered] == 0} break
    }

    set joined {}
    foreach piece [lsort -integer -index 0 $pieces] {
        lassign $piece piece_low piece_high gap other
        if {[llength $joined] > 0} {
            lassign [lindex $joined end] last_low last_high last_gap last_other
            if {$last_high == $piece_low && $last_gap == $gap && $last_other == $other} {
                lset joined end [list $last_low $piece_high $gap $other]
                continue
            }
        }
        lappend joined $piece
    }
    return $joined
}

# Find the smallest space beside the wide parts of one layer over runs
# above the rule's length. The space is empty where the rule applies nowhere.
proc rules::wide_space {name width_um run_um} {
    variable units_per_um
    variable bin_size
    variable merged
    lassign $merged($name) rects owners bins extent
    set half [expr {entier(round($width_um * $units_per_um / 2.0))}]
    set run [expr {entier(round($run_um * $units_per_um))}]
    set wide [opening $rects $half]
    if {[llength $wide] == 0} { return [list {} {} 0] }

    # Give each wide part the shape that holds it
    set wide_owners {}
    foreach rect $wide {
        lassign $rect x1 y1 x2 y2
        set key "[expr {$x1 / $bin_size}],[expr {$y1 / $bin_size}]"
        set owner ""
        foreach index [dict get $bins $key] {
            lassign [lindex $rects $index] rx1 ry1 rx2 ry2
            if {$rx1 <= $x1 && $x1 < $rx2 && $ry1 <= $y1 && $y1 < $ry2} {
                set owner [lindex $owners $index]
                break
            }
        }
        if {$owner eq ""} { give_up "internal: a wide part of $name lies outside the layer" }
        lappend wide_owners $owner
    }

    set smallest {}
    set place {}
    foreach edge [boundary_edges $wide $wide_owners] {
        lassign $edge direction coordinate low high owner
        if {$high - $low <= $run} continue
        foreach piece [facing_pieces $edge $rects $owners $bins $extent] {
            lassign $piece piece_low piece_high gap other
            if {$other == $owner || $gap <= 0 || $piece_high - $piece_low <= $run} continue
            if {$smallest eq "" || $gap < $smallest} {
                set smallest $gap
                set middle [expr {($piece_low + $piece_high) / 2}]
                set place [expr {($direction eq "right" || $direction eq "left")
                    ? "([um $coordinate], [um $middle])" : "([um $middle], [um $coordinate])"}]
                set side [dict get {right "right of" left "left of" up "above" down "below"} $direction]
                set place "$side the wide line at $place"
            }
        }
    }
    return [list $smallest $place [llength $wide]]
}

# Main

proc rules::main {arguments} {
    variable world
    variable merged
    variable ties
    variable tie_bins
    variable tie_extent
    variable units_per_um
    variable lub_limit_um
    variable style_layers
    variable measured
    variable shape_count
    variable bin_size

    if {[llength $arguments] != 1} {
        puts "usage: tclsh scripts/layout_rules.tcl CORE.cif"
        exit 2
    }
    set path [lindex $arguments 0]
    set started [clock milliseconds]
    report "reading $path"
    read_cif $path

    # Refuse a file with nothing of the kit in it
    set total 0
    dict for {name count} $shape_count { incr total $count }
    if {$total == 0} { give_up "$path holds no shapes" }
    set known 0
    foreach name $style_layers { if {[drawn $name]} { incr known } }
    if {$known == 0} { give_up "$path holds no layer of Magic's gdsii CIF style for the kit (DIFF, MET1 and so on)" }
    report "read $total shapes on [dict size $shape_count] layers"

    # Flatten the calls into world rectangles
    array unset world
    place top {1 0 0 1 0 0} 0
    foreach name $measured {
        if {[drawn $name]} { report "[format %-9s $name] [llength [layer $name]] rectangles" }
    }

    # Refuse a layout that lacks a layer its other shapes imply
    if {([drawn POLY] || [drawn CONT]) && ![drawn DIFF]} {
        give_up "POLY or CONT is drawn but there is no DIFF, so the active layer is missing"
    }
    if {[drawn DIFF] && ![drawn PSD]} {
        give_up "DIFF is drawn but there is no PSD, so N+ active and ties cannot be told apart"
    }
    if {[drawn CONT] && ![drawn MET1]} { give_up "CONT is drawn but there is no MET1" }
    foreach via {VIA1 VIA2 VIA3 VIA4 VIA5 VIA6} below {MET1 MET2 MET3 MET4 MET5 MET6} above {MET2 MET3 MET4 MET5 MET6 MET7} {
        if {[drawn $via] && !([drawn $below] && [drawn $above])} {
            give_up "$via is drawn but $below or $above is missing"
        }
    }

    set failures {}
    set figures {}

    # LU.b. N+ active is DIFF outside PSD, NSDBLOCK, NWELL and PWELLBLK, as
    # the kit's KLayout deck derives it (Activ not pSD or nSD:block, inside
    # PWell, which is the chip outside NWell and PWell:block). Magic's gdsii
    # style draws PSD over every P+ diffusion and never over N+ diffusion.
    # A tie is DIFF under PSD and outside NWELL and PWELLBLK, in a connected
    # piece that holds a CONT.
    report "LU.b: deriving N+ active and substrate ties"
    set wells [concat [layer NWELL] [layer PWELLBLK]]
    set nplus [boolean not [layer DIFF] [concat [layer PSD] [layer NSDBLOCK] $wells]]
    set pplus [boolean not [boolean and [layer DIFF] [layer PSD]] $wells]
    if {[llength $pplus] > 0 && ![drawn CONT]} {
        give_up "P+ active is drawn but there is no CONT, so no tie can be found"
    }
    set pplus_owners [shapes_of $pplus]
    set pplus_bins [bin_index $pplus]
    set contacted [dict create]
    foreach contact [layer CONT] {
        lassign $contact x1 y1 x2 y2
        set keys {}
        for {set i [expr {$x1 / $bin_size}]} {$i <= ($x2 - 1) / $bin_size} {incr i} {
            for {set j [expr {$y1 / $bin_size}]} {$j <= ($y2 - 1) / $bin_size} {incr j} {
                if {[dict exists $pplus_bins "$i,$j"]} { lappend keys "$i,$j" }
            }
        }
        foreach key $keys {
            foreach index [dict get $pplus_bins $key] {
                lassign [lindex $pplus $index] px1 py1 px2 py2
                if {min($x2, $px2) > max($x1, $px1) && min($y2, $py2) > max($y1, $py1)} {
                    dict set contacted [lindex $pplus_owners $index] 1
                }
            }
        }
    }
    set ties {}
    foreach rect $pplus owner $pplus_owners {
        if {[dict exists $contacted $owner]} { lappend ties $rect }
    }
    report "LU.b: N+ active in [llength $nplus] rectangles, ties in [llength $ties] rectangles of [dict size $contacted] contacted P+ pieces"
    if {[llength $nplus] == 0} {
        report "LU.b: no N+ active outside an n-well, so the rule does not apply"
        lappend figures lub_max_um none
    } elseif {[llength $ties] == 0} {
        report "LU.b: N+ active is drawn but there is no substrate tie, so the rule fails"
        lappend failures "LU.b (no substrate tie)"
    } else {
        set tie_bins [bin_index $ties]
        set tie_extent [bin_extent $ties]
        lassign [farthest_from_ties $nplus] distance point evaluations
        set distance_um [expr {$distance / $units_per_um}]
        report [format "LU.b: farthest N+ point (%s, %s) um lies %.3f um from its nearest tie, after %d evaluations" \
            [um [lindex $point 0]] [um [lindex $point 1]] $distance_um $evaluations]
        set verdict [expr {$distance_um <= $lub_limit_um ? "pass" : "FAIL"}]
        report [format "LU.b: largest distance %.3f um, limit %.1f um, %s" $distance_um $lub_limit_um $verdict]
        if {$verdict ne "pass"} { lappend failures LU.b }
        lappend figures lub_max_um [format %.3f $distance_um]
    }

    # Merge each metal once, for every spacing rule
    foreach name {MET1 MET2 MET3 MET4 MET5 MET7} {
        set rects [boolean or [layer $name] {}]
        if {[llength $rects] == 0} {
            set merged($name) [list {} {} {} {0 0 -1 -1}]
            continue
        }
        set owners [shapes_of $rects]
        set merged($name) [list $rects $owners [bin_index $rects] [bin_extent $rects]]
        report "$name: [llength [lsort -unique $owners]] shapes in [llength $rects] disjoint rectangles"
    }

    set spacing_rules {
        space_m1_wide_um  M1.e        {MET1}                     0.3   1.0  0.22
        space_m25_wide_um Mn.e        {MET2 MET3 MET4 MET5}      0.39  1.0  0.24
        space_wide10_um   {M1.f Mn.f} {MET1 MET2 MET3 MET4 MET5} 10.0  10.0 0.6
        space_tm2_wide_um TM2.bR      {MET7}                     5.0   50.0 5.0
    }
    foreach {figure rule names width_um run_um limit_um} $spacing_rules {
        set smallest {}
        set wide_parts 0
        foreach name $names {
            lassign [wide_space $name $width_um $run_um] space place parts
            incr wide_parts $parts
            if {$parts == 0} continue
            if {$space eq ""} {
                report "$rule on $name: [plural $parts "wide part"], none faced by another shape over a run above $run_um um"
                continue
            }
            report [format "$rule on $name: [plural $parts "wide part"], smallest space %s um, %s" [um $space] $place]
            if {$smallest eq "" || $space < $smallest} { set smallest $space }
        }
        set description "space beside lines wider than $width_um um over a run above $run_um um"
        if {$wide_parts == 0} {
            report "$rule: no line wider than $width_um um on [join $names {, }], so the rule does not apply"
            lappend figures $figure none
        } elseif {$smallest eq ""} {
            report "$rule: no other shape faces a line wider than $width_um um over a run above $run_um um, so the rule does not apply"
            lappend figures $figure none
        } else {
            set space_um [expr {double($smallest) / $units_per_um}]
            set verdict [expr {$space_um >= $limit_um - 1e-9 ? "pass" : "FAIL"}]
            report [format "$rule: smallest $description is %.4f um, limit %g um, %s" $space_um $limit_um $verdict]
            if {$verdict ne "pass"} { lappend failures $rule }
            lappend figures $figure [format %.4f $space_um]
        }
    }

    report "finished in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    foreach {figure value} $figures { puts "$figure = $value" }
    if {[llength $failures] > 0} {
        puts "layout rules: FAIL ([join $failures {, }])"
        exit 1
    }
    puts "layout rules: pass"
    exit 0
}

# Report a fault of the script itself as a measurement that could not run
# Measure only when run as a script, so that the picture script can read CIF with it.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts "layout_rules: error: the measurement stopped: $message"
        exit 2
    }
}
