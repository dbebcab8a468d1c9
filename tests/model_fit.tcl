#!/usr/bin/env tclsh
# Model fit tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model_fit]

source [file join $here tally.tcl]
source [file join $root scripts model_fit.tcl]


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

# output impedance and open output from two loads
# A parallel 50.5 ohm and 0.3 pF behind 11 - j3, loaded by one switch pair
# and then by two, must come back from the outputs and the second pair's current.
puts "case output_impedance"
set pi [expr {acos(-1)}]
set zout [fit::output_impedance 50.5 0 0.3e-12 2.44e9]
set open_gain {11.0 -3.0}
set pair {1e-4 1.5e-3}
set v1 [fit::cdiv $open_gain [fit::cadd {1.0 0.0} [fit::cmul $zout $pair]]]
set v2 [fit::cdiv $open_gain [fit::cadd {1.0 0.0} [fit::cscale [fit::cmul $zout $pair] 2]]]
lassign [fit::thevenin $v1 $v2 [fit::cmul $pair $v2]] zout_fit open_fit
tally::record output_impedance [concat \
    [near zout_re [lindex $zout_fit 0] [lindex $zout 0] 1e-9] \
    [near zout_im [lindex $zout_fit 1] [lindex $zout 1] 1e-9] \
    [near open_re [lindex $open_fit 0] 11.0 1e-9] \
    [near open_im [lindex $open_fit 1] -3.0 1e-9]]

# a second load that draws nothing shows no output impedance
puts "case output_impedance_no_load"
tally::record output_impedance_no_load [must_fail {fit::thevenin $v1 $v1 {0.0 0.0}}]

# parallel R and C, and series R and L, back from impedances across the band
puts "case output_network_capacitive"
set band_hz {2.4e9 2.42e9 2.44e9 2.46e9 2.4835e9}
set points {}
foreach f $band_hz {
    lappend points $f [fit::output_impedance 50.5 0 0.3e-12 $f]
}
lassign [fit::output_network $points] r l c
tally::record output_network_capacitive [concat [near r $r 50.5 1e-9] [near l $l 0 0] [near c $c 0.3e-12 1e-24]]
puts "case output_network_inductive"
set inductive {}
foreach f $band_hz {
    lappend inductive $f [fit::output_impedance 51.2 85e-12 0 $f]
}
lassign [fit::output_network $inductive] r l c
tally::record output_network_inductive [concat [near r $r 51.2 1e-9] [near l $l 85e-12 1e-22] [near c $c 0 0]]

# a negative real part fails, and one point is too few
puts "case output_network_negative"
tally::record output_network_negative [must_fail {fit::output_network {2.4e9 {-50.0 -3.0} 2.48e9 {-50.0 -3.0}}}]
puts "case output_network_one_point"
tally::record output_network_one_point [must_fail {fit::output_network [lrange $points 0 1]}]

# Tone through the model's enable, released at 20 ns, ten samples a cycle
proc wake_tone {dead lag stop} {
    set pi [expr {acos(-1)}]
    set hz 2.44e9
    set step [expr {1.0/(10*$hz)}]
    set rows {}
    for {set index 0} {$index*$step <= $stop} {incr index} {
        set time [expr {$index*$step}]
        set awake [expr {$time - 20e-9 - $dead}]
        set enabled [expr {$awake > 0 ? 1 - exp(-$awake/$lag) : 0.0}]
        lappend rows [list $time [expr {0.03*$enabled*sin(2*$pi*$hz*$time + 0.4)}]]
    }
    return $rows
}

# dead time and lag back from the model's own rise
puts "case wake"
set envelope [fit::envelope [wake_tone 120e-9 60e-9 720e-9] 2.44e9 4]
set wake [fit::wake $envelope 20e-9 100e-9]
set want_settle [expr {120e-9 - 60e-9*log(1 - pow(10, -1/20.0))}]
tally::record wake [concat \
    [near dead [dict get $wake dead] 120e-9 0.3e-9] \
    [near lag [dict get $wake lag] 60e-9 0.3e-9] \
    [near settle [dict get $wake settle] $want_settle 0.3e-9] \
    [near final [dict get $wake final] 0.03 2e-5]]

# a run that ends before the gain settles, and one with no gain at all
puts "case wake_unsettled"
set envelope [fit::envelope [wake_tone 120e-9 60e-9 300e-9] 2.44e9 4]
tally::record wake_unsettled [must_fail {fit::wake $envelope 20e-9 100e-9}]
puts "case wake_no_gain"
set envelope [fit::envelope [wake_tone 800e-9 60e-9 720e-9] 2.44e9 4]
tally::record wake_no_gain [must_fail {fit::wake $envelope 20e-9 100e-9}]

# wake-up tables too short to window, garbled or missing
puts "case wake_table_short"
tally::record wake_table_short [must_fail {fit::envelope [fit::read_table [file join $cases wake_short.txt] 2] 2.44e9 4}]
puts "case wake_table_garbled"
tally::record wake_table_garbled [must_fail {fit::read_table [file join $cases wake_garbled.txt] 2}]
puts "case wake_table_missing"
tally::record wake_table_missing [must_fail {fit::read_table [file join $cases wake_absent.txt] 2}]

# a step that does not divide the cycle
puts "case wake_uneven_step"
set uneven {}
foreach row [wake_tone 120e-9 60e-9 50e-9] {
    lassign $row time value
    lappend uneven [list [expr {$time*1.01}] $value]
}
tally::record wake_uneven_step [must_fail {fit::envelope $uneven 2.44e9 4}]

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

# input network round trip from its own S11, 0.5 to 6 GHz
puts "case input_network"
set network [dict create cpin 41e-15 rin 45.0 lin 8.1e-9 cin 0.51e-12]
set points {}
for {set k 0} {$k <= 110} {incr k} {
    set f [expr {0.5e9 + $k*0.05e9}]
    lappend points [list $f [fit::reflection $network $f]]
}
set fitted [fit::input_network $points]
set problems {}
foreach {name want} $network {
    lappend problems {*}[near $name [expr {[dict get $fitted $name]/$want}] 1.0 1e-4]
}
tally::record input_network [concat $problems [near rms [dict get $fitted rms] 0 1e-6]]

# gate voltage of a network with no pin capacitance, at its series resonance
# The loop then holds rin and the source alone, so vc is vemf/(w cin (rin + 50)).
puts "case gate_transfer"
set bare [dict create cpin 0.0 rin 30.0 lin 8e-9 cin 0.5e-12]
set f0 [expr {1.0/(2*acos(-1)*sqrt(8e-9*0.5e-12))}]
set want [expr {2.0/(2*acos(-1)*$f0*0.5e-12*80.0)}]
set transfer [fit::gate_transfer $bare $f0]
tally::record gate_transfer [concat \
    [near magnitude [fit::cabs $transfer] $want 1e-9] \
    [near phase_deg [fit::cdeg $transfer] -90 1e-6] \
    [near low_frequency [fit::cabs [fit::gate_transfer $network 1e6]] 2.0 1e-3]]

# too few S11 points, and a pin that reflects more than it receives
puts "case input_network_short"
tally::record input_network_short [must_fail {fit::input_network [lrange $points 0 5]}]
puts "case input_network_reflecting"
set reflecting {}
set handle [open [file join $cases s11_reflecting.txt]]
foreach line [split [string trim [read $handle]] \n] {
    lassign $line f re im
    lappend reflecting [list $f [list $re $im]]
}
close $handle
tally::record input_network_reflecting [must_fail {fit::input_network $reflecting}]
puts "case input_network_garbled"
tally::record input_network_garbled [must_fail {fit::input_network [lreplace $points 3 3 {1.6e9 {0.5 nan}}]}]
puts "case wide_table_garbled"
tally::record wide_table_garbled [must_fail {fit::read_table [file join $cases wide_garbled.txt] 8}]

# weighted resonance round trip, a heavy band and a light wide sweep
puts "case resonance_weighted"
set points {}
foreach f {0.5e9 1e9 2e9 3e9 4e9 6e9} {
    lappend points [list $f [fit::bandpass 11.1 2.45e9 1.47 $f] 1.0]
}
foreach f {2.4e9 2.44e9 2.4835e9} {
    lappend points [list $f [fit::bandpass 11.1 2.45e9 1.47 $f] 1000.0]
}
lassign [fit::resonance_weighted $points] a1 fc q
tally::record resonance_weighted [concat [near a1 $a1 11.1 1e-6] [near fc $fc 2.45e9 10] [near q $q 1.47 1e-6]]
puts "case resonance_weighted_short"
tally::record resonance_weighted_short [must_fail {fit::resonance_weighted [lrange $points 0 1]}]
puts "case resonance_weighted_wrong_bend"
tally::record resonance_weighted_wrong_bend [must_fail {fit::resonance_weighted {{2.4e9 9.0 1} {2.44e9 8.0 1} {2.48e9 9.0 1}}}]

# the saturating transfer keeps a1 and a3 for small tones
puts "case saturation_small_signal"
set problems {}
foreach vsat {0.5 1.2 3.0} {
    set amplitude 0.001
    set gain [fit::saturation_gain 11.1 430.0 $vsat $amplitude]
    lappend problems {*}[near "a3 at vsat $vsat" [expr {(11.1 - $gain)/(0.75*$amplitude*$amplitude)}] 430.0 2.0]
}
tally::record saturation_small_signal $problems

# a card with no cubic or an expanding one still saturates
puts "case saturation_bounded"
set problems {}
foreach a3 {0.0 -300.0 430.0} {
    set top [fit::saturate 11.1 $a3 1.2 10.0]
    if {abs($top) > 1.2 || $top <= 0} {
        lappend problems "a3 $a3 gives $top at x = 10 V, not a level within 1.2 V"
    }
}
tally::record saturation_bounded $problems

# saturation round trip from strong tones of the model's own transfer
puts "case saturation"
set amplitudes {}
set ratios {}
foreach dbm {-17 -14 -10 -8 -5} {
    set amplitude [expr {[fit::dbm_to_emf $dbm]/2}]
    lappend amplitudes $amplitude
    lappend ratios [expr {[fit::saturation_gain 11.1 430.0 1.2 $amplitude]/11.1}]
}
set result [fit::saturation 11.1 430.0 $amplitudes $ratios]
tally::record saturation [concat [near vsat [dict get $result vsat] 1.2 1e-6] [near error_db [dict get $result error_db] 0 1e-6]]

# strong tones that do not compress, or too few of them
puts "case saturation_flat"
tally::record saturation_flat [must_fail {fit::saturation 11.1 430.0 $amplitudes {1.0 1.0 0.99 0.98 0.97}}]
puts "case saturation_short"
tally::record saturation_short [must_fail {fit::saturation 11.1 430.0 [lrange $amplitudes 0 0] [lrange $ratios 0 0]}]

# Third-order product of two tones of amplitude A through the saturating transfer
# The tones sit on cycles 10 and 11 of 1024 samples, so the product falls on cycle 9.
proc two_tone_product {a1 a3 vsat amplitude} {
    set pi [expr {acos(-1)}]
    set samples 1024
    set re 0.0
    set im 0.0
    for {set k 0} {$k < $samples} {incr k} {
        set x [expr {$amplitude*(cos(2*$pi*10*$k/$samples) + cos(2*$pi*11*$k/$samples))}]
        set y [fit::saturate $a1 $a3 $vsat $x]
        set re [expr {$re + $y*cos(2*$pi*9*$k/$samples)}]
        set im [expr {$im + $y*sin(2*$pi*9*$k/$samples)}]
    }
    expr {2*hypot($re, $im)/$samples}
}

# vsat that moves the products of two -30 dBm tones by 0.1%
puts "case cubic_vsat"
set amplitude [expr {[fit::dbm_to_emf -30]/2}]
set vsat [fit::cubic_vsat 11.1 $amplitude 1e-3]
set cubic [expr {0.75*430.0*pow($amplitude, 3)}]
set moved [expr {abs([two_tone_product 11.1 430.0 $vsat $amplitude]/$cubic - 1)}]
tally::record cubic_vsat [concat \
    [near vsat $vsat [expr {11.1*$amplitude*sqrt(25.0/6e-3)}] 1e-9] \
    [near share $moved 1e-3 3e-5]]

# a share too large for the estimate, and a gain of zero
puts "case cubic_vsat_large_share"
tally::record cubic_vsat_large_share [must_fail {fit::cubic_vsat 11.1 $amplitude 0.5}]
puts "case cubic_vsat_no_gain"
tally::record cubic_vsat_no_gain [must_fail {fit::cubic_vsat 0.0 $amplitude 1e-3}]

# card text and back
puts "case card_round_trip"
set card [dict create a1 11.2181 a3 414.165 fc 2.43984e+09 q 1.43931 imbalance_db 0.06673 \
    imbalance_deg -0.7275 nf_db 3.394 rout 0.01 lout 0 cout 0]
set text [fit::card_text $card]
set problems {}
if {[llength [split $text \n]] != 2} {
    lappend problems "ten parameters took [llength [split $text \n]] lines, not 2"
}
if {[catch {fit::card_parse "* comment\n$text"} back]} {
    lappend problems $back
} elseif {$back ne $card} {
    lappend problems "read back as '$back'"
}
tally::record card_round_trip $problems

# cards that are not velqa cards or hold a garbled word
foreach {name text} {
    card_other_model ".model velqa other a1=11"
    card_no_equals ".model velqa velqa_lna a1=11 a3"
    card_twice ".model velqa velqa_lna a1=11\n+ a1=12"
    card_not_number ".model velqa velqa_lna a1=eleven"
    card_loose_line ".model velqa velqa_lna a1=11\nrout=50"
    card_empty "* nothing"
} {
    puts "case $name"
    tally::record $name [must_fail {fit::card_parse $text}]
}

# a part with the open-output a1 scales the cubic and the saturation
puts "case card_overlay"
set card [dict create a1 10 a3 400 fc 2.44e9 vsat 2 rout 0.01 lout 0]
set part [dict create a1 12 rout 50 lout 8.5e-11 t_dead 1.2e-7]
set laid [fit::card_overlay $card $part]
set problems [concat \
    [near a3 [dict get $laid a3] 480 1e-9] \
    [near vsat [dict get $laid vsat] 2.4 1e-9] \
    [near rout [dict get $laid rout] 50 0] \
    [near fc [dict get $laid fc] 2.44e9 0] \
    [near t_dead [dict get $laid t_dead] 1.2e-7 0]]
if {[dict keys $laid] ne {a1 a3 fc vsat rout lout t_dead}} {
    lappend problems "names in the order [dict keys $laid]"
}
tally::record card_overlay $problems

# a part's own vsat stands, and a part without a1 scales nothing
puts "case card_overlay_vsat"
set laid [fit::card_overlay $card [dict create a1 12 vsat 0.7]]
set kept [fit::card_overlay $card [dict create t_wake 6e-8]]
tally::record card_overlay_vsat [concat \
    [near vsat [dict get $laid vsat] 0.7 0] \
    [near a3 [dict get $laid a3] 480 1e-9] \
    [near kept_a3 [dict get $kept a3] 400 0]]

# a card with no a1, or none left, cannot take a part's a1
puts "case card_overlay_no_a1"
tally::record card_overlay_no_a1 [must_fail {fit::card_overlay [dict create a3 400] [dict create a1 12]}]
puts "case card_overlay_zero_a1"
tally::record card_overlay_zero_a1 [must_fail {fit::card_overlay [dict create a1 0 a3 400] [dict create a1 12]}]

# library from a run folder of both benches
# Only tt ran the strong tones, so the other corners take its vsat.
puts "case model_cards"
set run [file join $root build tests model_cards]
file delete -force $run
foreach corner {tt slow_cold slow_hot fast_hot fast_cold} {
    foreach bench {model fidelity} {
        file mkdir [file join $run spec $bench $corner]
    }
    set handle [open [file join $run spec model $corner velqa_lna.card] w]
    puts $handle ".model velqa velqa_lna a1=10 a3=400 fc=2.44e9 q=1.5\n+ vsat=5 rout=0.01 lout=0 cout=0"
    close $handle
    set handle [open [file join $run spec fidelity $corner velqa_lna_fidelity.card] w]
    puts $handle ".model velqa velqa_lna a1=11 fc=2.43e9 q=1.4 rout=51 lout=8.5e-11\n+ cout=0 t_dead=1.2e-7 t_wake=6e-8[expr {$corner eq {tt} ? { vsat=0.75} : {}}]"
    close $handle
}
set library [file join $run velqa_lna.lib]
lassign [tally::run [file join $root scripts model_cards.tcl] $run $library] code values output
set problems {}
if {$code ne "0"} {
    lappend problems "exit $code: $output"
} else {
    set handle [open $library]
    set text [read $handle]
    close $handle
    set sections [regexp -all -inline -line {^\.lib (\S+)$} $text]
    if {[llength $sections] != 10} {
        lappend problems "[expr {[llength $sections]/2}] sections, not 5"
    }
    if {[regexp -all -line {^\* vsat from tt$} $text] != 4} {
        lappend problems "vsat from tt is not marked in four sections"
    }
    regexp {\.lib slow_cold\n(.*?)\.endl slow_cold} $text -> section
    if {[catch {fit::card_parse $section} card]} {
        lappend problems $card
    } else {
        lappend problems {*}[concat [near a3 [dict get $card a3] 440 1e-9] [near vsat [dict get $card vsat] 0.75 0] \
            [near rout [dict get $card rout] 51 0] [near t_wake [dict get $card t_wake] 6e-8 0]]
    }
}
tally::record model_cards $problems

# a corner without its fidelity part writes no library
puts "case model_cards_missing_part"
file delete [file join $run spec fidelity fast_cold velqa_lna_fidelity.card]
file delete $library
lassign [tally::run [file join $root scripts model_cards.tcl] $run $library] code values output
set problems {}
if {$code eq "0"} {
    lappend problems "exited 0 without the fast_cold part"
}
if {[file exists $library]} {
    lappend problems "wrote $library without the fast_cold part"
}
tally::record model_cards_missing_part $problems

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

puts "case fidelity_without_corner"
lassign [tally::run [file join $root benches fidelity.tcl]] code values output
set problems {}
if {$code eq "0"} {
    lappend problems "the bench exited 0 with no corner"
}
if {[dict size $values] > 0} {
    lappend problems "the bench printed figures with no corner: $values"
}
tally::record fidelity_without_corner $problems

tally::finish
