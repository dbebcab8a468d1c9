#!/usr/bin/env tclsh
# Model fit tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model_fit]

source [file join $here tally.tcl]
source [file join $root scripts model_fit.tcl]

# Compare two numbers within a relative or absolute tolerance
proc near {name got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        return [list "$name is $got, not $want within $tolerance"]
    }
    return {}
}

# Run a call that must fail, and name the case a problem if it does not
proc must_fail {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "    failed as wanted: $message"
        return {}
    }
    return [list "gave '$message' where a failure was wanted"]
}

# Complex gains of a1 v - a3 v^3 at half-EMF amplitudes of each input power
proc cubic_sweep {a1 a3_magnitude a3_deg powers} {
    set pi [expr {acos(-1)}]
    set a3 [list [expr {$a3_magnitude*cos($a3_deg*$pi/180)}] [expr {$a3_magnitude*sin($a3_deg*$pi/180)}]]
    set amplitudes {}
    set gains {}
    foreach dbm $powers {
        set amplitude [expr {[fit::dbm_to_emf $dbm]/2}]
        lappend amplitudes $amplitude
        lappend gains [fit::csub [list $a1 0.0] [fit::cscale $a3 [expr {0.75*$amplitude*$amplitude}]]]
    }
    list $amplitudes $gains
}

set powers {-35 -32 -29 -26 -23 -20}

# known cubic: 8.9 - 245 v^3 puts IIP3 at 10 log10(4/3 a1/a3 / 100 / 1 mW)
puts "case known_cubic"
lassign [cubic_sweep 8.9 245.0 0 $powers] amplitudes gains
set result [fit::cubic $amplitudes $gains]
set want_iip3 [expr {10*log10(4.0/3*8.9/245.0/100/1e-3)}]
tally::record known_cubic [concat \
    [near a1 [dict get $result a1] 8.9 1e-9] \
    [near a3 [dict get $result a3] 245.0 1e-6] \
    [near iip3_dbm [dict get $result iip3_dbm] $want_iip3 1e-6] \
    [near residual_pct [dict get $result residual_pct] 0 1e-6]]

# expanding cubic keeps its sign
puts "case expanding_cubic"
lassign [cubic_sweep 8.9 245.0 180 $powers] amplitudes gains
set result [fit::cubic $amplitudes $gains]
tally::record expanding_cubic [near a3 [dict get $result a3] -245.0 1e-6]

# cubic term at 70 degrees to the linear gain
# A fit of |g| alone sees only cos 70 of the gain change, so it would put the
# intercept 4.7 dB high. The complex fit must give the whole magnitude.
puts "case cubic_at_70_degrees"
lassign [cubic_sweep 8.9 245.0 70 $powers] amplitudes gains
set result [fit::cubic $amplitudes $gains]
set magnitudes {}
foreach gain $gains {
    lappend magnitudes [list [fit::cabs $gain] 0.0]
}
set magnitude_only [fit::cubic $amplitudes $magnitudes]
set problems [concat \
    [near a3 [dict get $result a3] 245.0 1e-6] \
    [near iip3_dbm [dict get $result iip3_dbm] $want_iip3 1e-6] \
    [near phase_deg [dict get $result phase_deg] -110.0 1e-6]]
if {[dict get $magnitude_only iip3_dbm] - $want_iip3 < 4} {
    lappend problems "a magnitude-only fit was expected to read the intercept 4.7 dB high"
}
tally::record cubic_at_70_degrees $problems

# a gain that bends with no cubic term fails
puts "case flat_sweep"
set flat {}
foreach amplitude $amplitudes {
    lappend flat {8.9 0.0}
}
tally::record flat_sweep [must_fail {fit::cubic $amplitudes $flat}]

# two points are too few
puts "case short_sweep"
tally::record short_sweep [must_fail {fit::cubic [lrange $amplitudes 0 1] [lrange $gains 0 1]}]

# resonance round trip from the band edges and centre
puts "case resonance"
set points {}
foreach f {2.4e9 2.44175e9 2.4835e9} {
    lappend points $f [fit::bandpass 8.87 2.245e9 1.7 $f]
}
lassign [fit::resonance $points] a1 fc q
tally::record resonance [concat [near a1 $a1 8.87 1e-6] [near fc $fc 2.245e9 10] [near q $q 1.7 1e-6]]

# a gain that sags in the middle of the band is no resonance
puts "case resonance_wrong_bend"
tally::record resonance_wrong_bend [must_fail {fit::resonance {2.4e9 9.0 2.44175e9 8.0 2.4835e9 9.0}}]

# intercept arithmetic and available power
puts "case intercept"
tally::record intercept [concat \
    [near intercept [fit::intercept -30 -21.318 -74.826] -3.246 1e-9] \
    [near emf_dbm [fit::emf_to_dbm [fit::dbm_to_emf -20]] -20 1e-9]]
puts "case intercept_inverted"
tally::record intercept_inverted [must_fail {fit::intercept -30 -74.8 -21.3}]

# imbalance of outputs with outp 5% larger and leading by 5 degrees
puts "case imbalance"
set pi [expr {acos(-1)}]
set outp [list [expr {1.05*cos(5*$pi/180)}] [expr {1.05*sin(5*$pi/180)}]]
lassign [fit::imbalance $outp {-1.0 0.0}] imbalance_db imbalance_deg
tally::record imbalance [concat [near db $imbalance_db [expr {20*log10(1.05)}] 1e-9] [near deg $imbalance_deg 5 1e-9]]

# ngspice logs
set names {vdm_c vdm_s emf_c emf_s}
puts "case log_good"
set problems {}
if {[catch {fit::read_figures [file join $cases tone_good.log] $names} figures]} {
    lappend problems $figures
} else {
    set problems [near vdm_c [dict get $figures vdm_c] -2.505078e-09 1e-20]
}
tally::record log_good $problems

foreach {name file} {
    log_missing tone_absent.log
    log_garbled tone_garbled.log
    log_stopped tone_stopped.log
    log_twice tone_twice.log
} {
    puts "case $name"
    tally::record $name [must_fail {fit::read_figures [file join $cases $file] $names}]
}

puts "case table_short_row"
tally::record table_short_row [must_fail {fit::read_table [file join $cases band_short_row.txt] 4}]

# the bench itself fails outside a sign-off run
puts "case bench_without_corner"
lassign [tally::run [file join $root benches model.tcl]] code values output
set problems {}
if {$code eq "0"} {
    lappend problems "the bench exited 0 with no corner"
}
if {[dict size $values] > 0} {
    lappend problems "the bench printed figures with no corner: $values"
}
tally::record bench_without_corner $problems

tally::finish
