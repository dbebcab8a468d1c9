#!/usr/bin/env tclsh
# Gain-step settling tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here tally.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts mode_settle.tcl]

# Series that jumps at the edge from before to start, then decays to final
proc decay {before start final edge tau stop step} {
    set points {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        if {$t < $edge} {
            lappend points [list $t $before]
        } else {
            lappend points [list $t [expr {$final + ($start - $final)*exp(-($t - $edge)/$tau)}]]
        }
    }
    return $points
}

# Time for a decay from start to come within band of final
proc decay_time {start final tau band} {
    expr {$tau*log(abs($start - $final)/$band)}
}

# gain falling 12 dB at the edge, overshooting low and recovering
puts "case gain_falls"
set final 1.0
set start [expr {pow(10, -3/20.0)}]
set points [decay 4.0 $start $final 50e-9 10e-9 450e-9 0.5e-9]
set result [settle::gain $points 50e-9 100e-9 1.0]
set want [decay_time $start $final 10e-9 [expr {$final - pow(10, -1/20.0)}]]
tally::record gain_falls [concat [near settle [dict get $result settle] $want 0.2e-9] \
    [near step_db [dict get $result step_db] [expr {20*log10(4.0)}] 0.05]]

# gain rising 12 dB at the edge, from an overshoot above
puts "case gain_rises"
set start [expr {pow(10, 4/20.0)}]
set points [decay 0.25 $start 1.0 50e-9 20e-9 450e-9 0.5e-9]
set result [settle::gain $points 50e-9 100e-9 1.0]
set want [decay_time $start 1.0 20e-9 [expr {pow(10, 1/20.0) - 1.0}]]
tally::record gain_rises [near settle [dict get $result settle] $want 0.3e-9]

# a slower decay reads twice as long
puts "case gain_twice_as_slow"
set fast [dict get [settle::gain [decay 4.0 0.5 1.0 50e-9 10e-9 450e-9 0.5e-9] 50e-9 100e-9 1.0] settle]
set slow [dict get [settle::gain [decay 4.0 0.5 1.0 50e-9 20e-9 450e-9 0.5e-9] 50e-9 100e-9 1.0] settle]
tally::record gain_twice_as_slow [near ratio [expr {$slow/$fast}] 2.0 0.02]

# an edge that moves the gain less than the band must fail
puts "case gain_without_step"
tally::record gain_without_step [must_fail {settle::gain [decay 1.05 1.05 1.0 50e-9 10e-9 450e-9 0.5e-9] 50e-9 100e-9 1.0}]

# a gain still moving in the final span must fail
puts "case gain_not_settled"
tally::record gain_not_settled [must_fail {settle::gain [decay 4.0 0.2 1.0 50e-9 200e-9 450e-9 0.5e-9] 50e-9 100e-9 1.0}]

# a run that ends inside the final span after the edge must fail
puts "case run_too_short"
tally::record run_too_short [must_fail {settle::gain [decay 4.0 0.5 1.0 50e-9 10e-9 120e-9 0.5e-9] 50e-9 100e-9 1.0}]

# common mode kicked up 300 mV and back within 10 mV
puts "case level_kicked_up"
set points [decay 0.40 0.70 0.41 50e-9 15e-9 450e-9 0.5e-9]
set result [settle::level $points 50e-9 100e-9 0.01]
tally::record level_kicked_up [concat [near settle [dict get $result settle] [decay_time 0.70 0.41 15e-9 0.01] 0.2e-9] \
    [near shift [dict get $result shift] 0.01 1e-6]]

# common mode kicked down reads the same time as the same kick up
puts "case level_kicked_down"
set down [settle::level [decay 0.40 0.10 0.39 50e-9 15e-9 450e-9 0.5e-9] 50e-9 100e-9 0.01]
tally::record level_kicked_down [near settle [dict get $down settle] [decay_time 0.10 0.39 15e-9 0.01] 0.2e-9]

# a level that stays inside the band settles at the edge
puts "case level_inside"
set result [settle::level [decay 0.40 0.405 0.40 50e-9 15e-9 450e-9 0.5e-9] 50e-9 100e-9 0.01]
tally::record level_inside [near settle [dict get $result settle] 0.0 1e-15]

# window means remove a whole-cycle tone and keep the level
puts "case window_means"
set rows {}
set hz 2.44e9
set step [expr {1.0/(10*$hz)}]
for {set k 0} {$k < 400} {incr k} {
    set t [expr {$k*$step}]
    lappend rows [list $t [expr {0.4 + 0.05*sin(2*acos(-1)*$hz*$t + 0.3)}]]
}
set means [settle::window_means $rows $hz 4]
set problems {}
foreach point $means {
    lappend problems {*}[near mean [lindex $point 1] 0.4 1e-9]
}
tally::record window_means [concat $problems [near windows [llength $means] 10 0]]

# a step that does not divide the cycle must fail
puts "case window_means_bad_step"
set rows {}
for {set k 0} {$k < 400} {incr k} {
    lappend rows [list [expr {$k*37e-12}] 0.4]
}
tally::record window_means_bad_step [must_fail {settle::window_means $rows 2.44e9 4}]

# a single sample must fail
puts "case window_means_one_sample"
tally::record window_means_one_sample [must_fail {settle::window_means {{0 0.4}} 2.44e9 4}]

tally::finish
