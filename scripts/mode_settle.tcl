# Settling after a gain-step edge

namespace eval settle {}

# Mean of a uniformly sampled signal over windows of whole cycles
# The windows are those of fit::envelope, so tone ripple averages out.
proc settle::window_means {rows hz cycles} {
    lassign [fit::windows $rows $hz $cycles] start step length
    set result {}
    for {set first 0} {$first + $length <= [llength $rows]} {incr first $length} {
        set sum 0.0
        foreach row [lrange $rows $first [expr {$first + $length - 1}]] {
            set sum [expr {$sum + [lindex $row 1]}]
        }
        set middle [expr {$start + ($first + 0.5*($length - 1))*$step}]
        lappend result [list $middle [expr {$sum/$length}]]
    }
    return $result
}

# Mean of the points of a series from a time on
proc settle::mean_from {points from} {
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point time value
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no point after [expr {$from*1e9}] ns"
    }
    expr {$sum/$count}
}

# Mean of the points of a series before a time
proc settle::mean_before {points until} {
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point time value
        if {$time < $until} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no point before [expr {$until*1e9}] ns"
    }
    expr {$sum/$count}
}

# Time after an edge at which a series enters [low, high] for good
# Gives 0 when every point after the edge is inside. Over the final span the
# series must stay within the middle half of the band, and its two halves
# must agree within a tenth of the band, else it is still drifting and its
# final value is not known.
proc settle::time {points edge span low high} {
    if {$low >= $high} {
        error "empty band from $low to $high"
    }
    set stop [lindex $points end 0]
    if {$stop - $span <= $edge} {
        error "run ends [expr {($stop - $edge)*1e9}] ns after the edge, within the final span"
    }
    set quarter [expr {($high - $low)/4.0}]
    set halves {0.0 0.0}
    set counts {0 0}
    foreach point $points {
        lassign $point time value
        if {$time < $stop - $span} continue
        if {$value < $low + $quarter || $value > $high - $quarter} {
            error "not within the middle of the band over the last [expr {$span*1e9}] ns"
        }
        set half [expr {$time < $stop - $span/2.0 ? 0 : 1}]
        lset halves $half [expr {[lindex $halves $half] + $value}]
        lset counts $half [expr {[lindex $counts $half] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts 1] == 0} {
        error "too few points in the last [expr {$span*1e9}] ns"
    }
    set drift [expr {[lindex $halves 1]/[lindex $counts 1] - [lindex $halves 0]/[lindex $counts 0]}]
    if {abs($drift) > 0.1*($high - $low)} {
        error "still drifting over the last [expr {$span*1e9}] ns"
    }
    set last -1
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] time value
        if {$time > $edge && ($value < $low || $value > $high)} {
            set last $index
        }
    }
    if {$last < 0} {
        return 0.0
    }
    lassign [lindex $points $last] t0 v0
    if {$t0 >= $stop - $span || $last + 1 >= $count} {
        error "not within the band over the last [expr {$span*1e9}] ns"
    }
    lassign [lindex $points [expr {$last + 1}]] t1 v1
    set level [expr {$v0 < $low ? $low : $high}]
    set cross [expr {$v1 == $v0 ? $t1 : $t0 + ($level - $v0)*($t1 - $t0)/($v1 - $v0)}]
    expr {max(0.0, $cross - $edge)}
}

# Gain settling after an edge, within decibels of the final envelope
# The envelope before the edge must differ from the final one by more than
# the band, so an edge that changed nothing cannot read as settled.
proc settle::gain {envelope edge span band_db} {
    set final [mean_from $envelope [expr {[lindex $envelope end 0] - $span}]]
    set before [mean_before $envelope $edge]
    if {$final <= 0 || $before <= 0} {
        error "no tone at the output"
    }
    set step_db [expr {20*log10($before/$final)}]
    if {abs($step_db) <= $band_db} {
        error [format "gain moved %.2f dB across the edge, not more than %.2f dB" $step_db $band_db]
    }
    set low [expr {$final*pow(10, -$band_db/20.0)}]
    set high [expr {$final*pow(10, $band_db/20.0)}]
    dict create settle [time $envelope $edge $span $low $high] step_db $step_db
}

# Level settling after an edge, within an absolute band of the final mean
proc settle::level {means edge span band} {
    set final [mean_from $means [expr {[lindex $means end 0] - $span}]]
    set before [mean_before $means $edge]
    dict create settle [time $means $edge $span [expr {$final - $band}] [expr {$final + $band}]] \
        final $final shift [expr {$final - $before}]
}
