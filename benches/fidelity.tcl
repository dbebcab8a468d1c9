# Velqa model fidelity bench

set root [pwd]
set model_bench_library 1
source [file join $root benches model.tcl]

proc say {text} {
    puts "fidelity bench $::corner: $text"
    flush stdout
}

# Corners that run the sweep, the strong tones and the blockers
# These transients take minutes each, so they run at tt alone. The other
# corners fit the card without a cubic, which the second load and the
# wake-up at -40 dBm do not reach.
set strong_corners {tt}
set strong_dbm {-10 -5}

set zout_hz 2.44e9
set wake_hz 2.44e9
set wake_dbm -40
set wake_release 20e-9
set wake_stop 920e-9
set wake_span 100e-9
set wake_cycles 4

set wanted_hz 2.44e9
set wanted_dbm -40
set blockers {0.9e9 5.5e9}
set blocker_dbm -10
set window_settle 10e-9
set window_length 50e-9

# Second switch pair on each output, with its current sensed
set second_load "Vloadp outp outp_load 0
Vloadn outn outn_load 0
Xmixp_load outp_load lohi lolo 0 mixer_pair
Xmixn_load outn_load lohi lolo 0 mixer_pair"

# Gain with the second load and the current into it, over half the source EMF
proc loaded_ac_lines {file} {
    global band band_points control_head second_load
    lassign $band low high
    return "$second_load
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Vpd pdd 0 0
$control_head
ac lin $band_points $low $high
let gain = (v(outp) - v(outn))/(v(emf)/2)
let load = (i(Vloadp) - i(Vloadn))/(v(emf)/2)
let gain_re = real(gain)
let gain_im = imag(gain)
let load_re = real(load)
let load_im = imag(load)
wrdata $file gain_re gain_im load_re load_im
.endc
.end"
}

# Small tone through release from power-down, sampled ten times a cycle
proc wake_lines {file} {
    global wake_hz wake_dbm wake_release wake_stop control_head
    set emf [fit::dbm_to_emf $wake_dbm]
    set step [expr {1.0/(10*$wake_hz)}]
    set high_until [expr {$wake_release - 0.1e-9}]
    set low_from [expr {$wake_release + 0.1e-9}]
    return "Vemf emf 0 SIN(0 $emf $wake_hz)
Rs emf rfin 50
Vpd pdd 0 PWL(0 {vdd} $high_until {vdd} $low_from 0)
.tran $step $wake_stop 0 $step
$control_head
run
let vdm = v(outp) - v(outn)
linearize vdm
wrdata $file vdm
.endc
.end"
}

# Envelope of the differential output in a wake-up table
proc wake_envelope {file} {
    global wake_hz wake_cycles
    fit::envelope [fit::read_table $file 2] $wake_hz $wake_cycles
}

# Output impedance and open-output gain from the two loads
# Returns the open-output gain of each band point as {f gain} beside the
# fitted rout, lout and cout and the impedance they give at zout_hz.
proc zout_fit {transistor loaded} {
    global zout_hz
    set open {}
    set points {}
    foreach point $transistor other $loaded {
        lassign $point f gain
        lassign $other f_loaded gain_loaded load
        if {abs($f - $f_loaded) > 1} {
            error "second-load band point $f_loaded is not $f"
        }
        lassign [fit::thevenin $gain $gain_loaded $load] zout open_gain
        lappend points $f $zout
        lappend open [list $f $open_gain]
    }
    lassign [fit::output_network $points] rout lout cout
    lassign [fit::output_impedance $rout $lout $cout $zout_hz] zout_re zout_im
    dict create open $open rout $rout lout $lout cout $cout zout_re $zout_re zout_im $zout_im
}

# Saturation from the strong transistor tones, against the sweep's linear gain
proc fit_saturation {a1 a3 cubic strong_gains} {
    global strong_dbm
    set amplitudes {}
    set ratios {}
    foreach dbm $strong_dbm {
        lappend amplitudes [expr {[fit::dbm_to_emf $dbm]/2}]
        lappend ratios [expr {[fit::cabs [dict get $strong_gains $dbm]]/[fit::cabs [dict get $cubic g0]]}]
    }
    fit::saturation $a1 $a3 $amplitudes $ratios
}

# Wanted tone alone or under a blocker, fundamental over whole cycles
# The window holds whole cycles of the wanted tone and of both blockers.
proc tone_lines {dbm blocker_hz} {
    global wanted_hz blocker_dbm window_settle window_length control_head
    set wanted_emf [fit::dbm_to_emf $dbm]
    set start $window_settle
    set stop [expr {$window_settle + $window_length}]
    if {$blocker_hz > 0} {
        set blocker_emf [fit::dbm_to_emf $blocker_dbm]
        set sources "Vwanted emf mid SIN(0 $wanted_emf $wanted_hz)\nVblock mid 0 SIN(0 $blocker_emf $blocker_hz)"
    } else {
        set sources "Vwanted emf 0 SIN(0 $wanted_emf $wanted_hz)"
    }
    return "$sources
Rs emf rfin 50
Vpd pdd 0 0
.tran 1p $stop 0 1p
$control_head
run
let w = 2*pi*$wanted_hz
let vdm = v(outp) - v(outn)
let vdm_cos = vdm*cos(w*time)
let vdm_sin = vdm*sin(w*time)
meas tran vdm_c integ vdm_cos from=$start to=$stop
meas tran vdm_s integ vdm_sin from=$start to=$stop
let gain_db = db(2*sqrt(vdm_c^2 + vdm_s^2)/$window_length/($wanted_emf/2))
print gain_db
.endc
.end"
}

proc blocker_tag {hz} {
    string map {. p} [format %.1f [expr {$hz/1e9}]]
}

# Queue the wanted tone alone and under each blocker
# card is empty for the transistors.
proc queue_blockers {who card} {
    global wanted_dbm blockers
    set head [expr {$card eq "" ? [transistor_head "$who wanted tone"] : [model_head "$who wanted tone" $card]}]
    queue ${who}_alone $head\n[tone_lines $wanted_dbm 0]
    foreach hz $blockers {
        set tag [blocker_tag $hz]
        set title "$who blocker at $tag GHz"
        set head [expr {$card eq "" ? [transistor_head $title] : [model_head $title $card]}]
        queue ${who}_blocker$tag $head\n[tone_lines $wanted_dbm $hz]
    }
}

# Run the whole bench; any error ends it with no figures
proc fidelity {} {
    global dir corner strong_corners strong_dbm band_points blockers wake_release wake_span
    set strong [expr {$corner in $strong_corners}]

    # transistor runs, the longest first
    bench_files
    if {$strong} {
        queue_blockers transistor ""
    }
    queue transistor_wake "[transistor_head {transistor wake-up}]\n[wake_lines [file join $dir transistor_wake.txt]]"
    if {$strong} {
        foreach dbm $strong_dbm {
            queue transistor_tone[string map {- m} $dbm] "[transistor_head "transistor tone at $dbm dBm"]\n[sweep_lines $dbm]"
        }
    }
    queue transistor_ac_loaded "[transistor_head {transistor gain with a second load}]\n[loaded_ac_lines [file join $dir transistor_ac_loaded.txt]]"
    queue_transistor_fit $strong
    run_queue

    # card of the model bench
    set fitted [fit_card $strong]
    set transistor [dict get $fitted transistor]

    # output impedance and open-output gain from the two loads
    # The wide points carry one switch pair, so they are raised by the band
    # centre's open over loaded gain.
    fit::read_figures [file join $dir transistor_ac_loaded.log] {}
    set loaded [complex_table [file join $dir transistor_ac_loaded.txt] $band_points 2]
    set output [zout_fit $transistor $loaded]
    set centre [expr {$band_points/2}]
    set open_scale [expr {[fit::cabs [lindex [dict get $output open] $centre 1]]/[fit::cabs [lindex $transistor $centre 1]]}]
    lassign [fit_output [dict get $fitted network] [dict get $output open] $open_scale] a1 fc q

    # dead time and lag of the enable
    fit::read_figures [file join $dir transistor_wake.log] {}
    set wake [fit::wake [wake_envelope [file join $dir transistor_wake.txt]] $wake_release $wake_span]

    # this bench's part of the card
    set part [dict create]
    foreach {name form value} [list a1 %.6g $a1 fc %.6g $fc q %.6g $q \
        rout %.5g [dict get $output rout] lout %.5g [dict get $output lout] cout %.5g [dict get $output cout] \
        t_dead %.5g [dict get $wake dead] t_wake %.5g [dict get $wake lag]] {
        dict set part $name [format $form $value]
    }

    # saturation from the strong tones, with the cubic of the open-output a1
    if {$strong} {
        set strong_gains [dict create]
        foreach dbm $strong_dbm {
            dict set strong_gains $dbm [tone_gain [file join $dir transistor_tone[string map {- m} $dbm].log] 1]
        }
        set cubic [dict get $fitted cubic]
        set a3 [expr {$a1*[dict get $cubic a3]/[dict get $cubic a1]}]
        set saturation [fit_saturation $a1 $a3 $cubic $strong_gains]
        dict set part vsat [format %.5g [dict get $saturation vsat]]
    }

    # part and the whole card it is laid over
    set card [fit::card_overlay [dict get $fitted card] $part]
    write_card velqa_lna_fidelity.card $part
    write_card velqa_lna.card $card
    set text [fit::card_text $card]

    # model runs against the transistors
    queue model_ac_loaded "[model_head {model gain with a second load} $text]\n[loaded_ac_lines [file join $dir model_ac_loaded.txt]]"
    queue model_wake "[model_head {model wake-up} $text]\n[wake_lines [file join $dir model_wake.txt]]"
    if {$strong} {
        queue_blockers model $text
        foreach dbm $strong_dbm {
            queue model_tone[string map {- m} $dbm] "[model_head "model tone at $dbm dBm" $text]\n[sweep_lines $dbm 0]"
        }
        queue model_two_tone "[model_head {model two-tone} $text]\n[two_tone_lines]"
    }
    run_queue

    # gain with the second load
    fit::read_figures [file join $dir model_ac_loaded.log] {}
    set load_error_db [gain_error $loaded [complex_table [file join $dir model_ac_loaded.txt] $band_points 2]]

    # time to come within 1 dB, model against transistors
    fit::read_figures [file join $dir model_wake.log] {}
    set model_wake [fit::wake [wake_envelope [file join $dir model_wake.txt]] $wake_release $wake_span]
    set wake_error_ns [expr {abs([dict get $model_wake settle] - [dict get $wake settle])*1e9}]

    # figures
    puts [format "load_error_db = %.4f" $load_error_db]
    puts [format "zout_re_ohm = %.2f" [dict get $output zout_re]]
    puts [format "zout_im_ohm = %.2f" [dict get $output zout_im]]
    puts [format "open_gain_db = %.3f" [expr {20*log10($a1)}]]
    puts [format "open_fc_ghz = %.4f" [expr {$fc/1e9}]]
    puts [format "open_q = %.3f" $q]
    puts [format "dead_ns = %.1f" [expr {[dict get $wake dead]*1e9}]]
    puts [format "lag_ns = %.1f" [expr {[dict get $wake lag]*1e9}]]
    puts [format "wake_1db_ns = %.1f" [expr {[dict get $wake settle]*1e9}]]
    puts [format "wake_model_ns = %.1f" [expr {[dict get $model_wake settle]*1e9}]]
    puts [format "wake_error_ns = %.1f" $wake_error_ns]
    if {!$strong} {
        return
    }

    # gain at the strong tones, model against transistors
    set strong_error_db 0.0
    foreach dbm $strong_dbm {
        set gain [tone_gain [file join $dir model_tone[string map {- m} $dbm].log] 0]
        set step [expr {abs(20*log10([fit::cabs $gain]/[fit::cabs [dict get $strong_gains $dbm]]))}]
        set strong_error_db [expr {max($strong_error_db, $step)}]
    }
    puts [format "strong_error_db = %.3f" $strong_error_db]
    puts [format "saturation_fit_error_db = %.3f" [dict get $saturation error_db]]
    puts [format "vsat_v = %.4f" [dict get $saturation vsat]]
    puts [format "card_iip3_dbm = %.3f" [two_tone_iip3 [file join $dir model_two_tone.log]]]

    # gain lost under each blocker, model against transistors
    foreach who {transistor model} {
        set alone($who) [dict get [fit::read_figures [file join $dir ${who}_alone.log] gain_db] gain_db]
    }
    foreach hz $blockers {
        set tag [blocker_tag $hz]
        foreach who {transistor model} {
            set blocked [dict get [fit::read_figures [file join $dir ${who}_blocker$tag.log] gain_db] gain_db]
            set loss($who) [expr {$alone($who) - $blocked}]
        }
        puts [format "blocker_loss_transistor_${tag}ghz_db = %.3f" $loss(transistor)]
        puts [format "blocker_loss_model_${tag}ghz_db = %.3f" $loss(model)]
        puts [format "blocker_error_${tag}ghz_db = %.3f" [expr {abs($loss(model) - $loss(transistor))}]]
    }
}

if {[catch fidelity message]} {
    puts stderr "fidelity bench $corner failed: [string map {= :} $message]"
    exit 1
}
