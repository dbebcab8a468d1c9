# Velqa model bench

set root [pwd]
source [file join $root scripts model_fit.tcl]

set band {2.4e9 2.4835e9}
set band_points 23
set fit_points {0 11 22}
set sweep_dbm {-35 -32 -29 -26 -23 -20}
set sweep_hz 2.44e9
set sweep_settle 8e-9
set sweep_cycles 49
set sweep_step 1e-12
set tone_dbm -30

set zout_hz 2.44e9
set wake_hz 2.44e9
set wake_dbm -40
set wake_release 20e-9
set wake_stop 920e-9
set wake_span 100e-9
set wake_cycles 4

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set, so there is no corner to run"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set osdi [file join $root build model velqa_lna.osdi]

proc say {text} {
    puts "model bench $::corner: $text"
    flush stdout
}

# Copy a file with its .include lines dropped
# The cells come from the sign-off netlist, so their own includes must go.
proc without_includes {from to} {
    set in [open $from]
    set out [open $to w]
    foreach line [split [read $in] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            puts $out $line
        }
    }
    close $in
    close $out
}

# Write a deck, run ngspice on it and return its log
proc simulate {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    say "running $name"
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        if {![file exists $log]} {
            error "$name: ngspice did not run ($message)"
        }
    }
    return $log
}

# Write decks, run ngspice on all of them at once and return their logs
proc simulate_side_by_side {runs} {
    global dir
    set started {}
    foreach {name text} $runs {
        set deck [file join $dir $name.sp]
        set log [file join $dir $name.log]
        set handle [open $deck w]
        puts $handle $text
        close $handle
        say "running $name"
        lappend started [open |[list ngspice -b -o $log $deck 2>@1]] $name $log
    }
    set logs {}
    foreach {channel name log} $started {
        read $channel
        if {[catch {close $channel} message] && ![file exists $log]} {
            error "$name: ngspice did not run ($message)"
        }
        lappend logs $log
    }
    return $logs
}

# Transistor deck head, the LNA in its harness with the mixer loads
proc transistor_head {title} {
    global root dir header netlist
    return [join [list \
        "Velqa model bench, $title" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root cells inductor.sp]" \
        ".include [file join $dir lna_top.sp]" \
        ".include [file join $root benches mixer_pair.sp]" \
        ".include [file join $dir harness_body.sp]" \
        ".param iref_start=50u iref_delay=0 lo_high={vdd}"] \n]
}

# Model deck head, the model in place of the LNA with the same loads
proc model_head {title card} {
    global root header osdi
    return [join [list \
        "Velqa model bench, $title" \
        ".include $header" \
        ".include [file join $root benches mixer_pair.sp]" \
        ".param iref_start=50u iref_delay=0 lo_high={vdd}" \
        "Vsup vsup 0 {vdd}" \
        "Rsup vsup vdd 1" \
        "Iref 0 iref {iref_start}" \
        "Rpd pdd pd 500" \
        "Ndut rfin outp outn pd iref vdd 0 velqa" \
        "Xmixp outp lohi lolo 0 mixer_pair" \
        "Xmixn outn lohi lolo 0 mixer_pair" \
        "Vlohi lohi 0 {lo_high}" \
        "Vlolo lolo 0 0" \
        $card \
        ".control" \
        "pre_osdi $osdi" \
        "set num_threads=1" \
        "set numdgt=12" \
        ".endc"] \n]
}

set control_head ".control\nset num_threads=1\nset numdgt=12"

# Differential gain over half the source EMF across the band
proc ac_lines {file} {
    global band band_points control_head
    lassign $band low high
    return "Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Vpd pdd 0 0
$control_head
ac lin $band_points $low $high
let gain = (v(outp) - v(outn))/(v(emf)/2)
let gain_re = real(gain)
let gain_im = imag(gain)
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let outn_re = real(v(outn))
let outn_im = imag(v(outn))
wrdata $file gain_re gain_im outp_re outp_im outn_re outn_im
.endc
.end"
}

# Complex gain of each band point from a wrdata table
proc band_gains {file} {
    global band_points
    set rows [fit::read_table $file 12]
    if {[llength $rows] != $band_points} {
        error "$file holds [llength $rows] band points, not $band_points"
    }
    set result {}
    foreach row $rows {
        lassign $row f gain_re - gain_im - outp_re - outp_im - outn_re - outn_im
        lappend result [list $f [list $gain_re $gain_im] [list $outp_re $outp_im] [list $outn_re $outn_im]]
    }
    return $result
}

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

# Complex gain and second-load current of each band point
proc loaded_gains {file} {
    global band_points
    set rows [fit::read_table $file 8]
    if {[llength $rows] != $band_points} {
        error "$file holds [llength $rows] band points, not $band_points"
    }
    set result {}
    foreach row $rows {
        lassign $row f gain_re - gain_im - load_re - load_im
        lappend result [list $f [list $gain_re $gain_im] [list $load_re $load_im]]
    }
    return $result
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

# Transistor gain with the second load and through wake-up, side by side
proc load_and_wake_runs {} {
    global dir
    set loaded [file join $dir transistor_ac_loaded.txt]
    set wake [file join $dir transistor_wake.txt]
    set logs [simulate_side_by_side [list \
        transistor_ac_loaded "[transistor_head {transistor gain with a second load}]\n[loaded_ac_lines $loaded]" \
        transistor_wake "[transistor_head {transistor wake-up}]\n[wake_lines $wake]"]]
    foreach log $logs {
        fit::read_figures $log {}
    }
    dict create loaded [loaded_gains $loaded] wake [wake_envelope $wake]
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

# Model gain with the second load and its wake-up against the transistors
proc load_and_wake_checks {card loaded wake} {
    global dir wake_release wake_span
    set table [file join $dir model_ac_loaded.txt]
    set wake_table [file join $dir model_wake.txt]
    set logs [simulate_side_by_side [list \
        model_ac_loaded "[model_head {model gain with a second load} $card]\n[loaded_ac_lines $table]" \
        model_wake "[model_head {model wake-up} $card]\n[wake_lines $wake_table]"]]
    foreach log $logs {
        fit::read_figures $log {}
    }

    # largest gain difference with the second load
    set error_db 0.0
    foreach point $loaded other [loaded_gains $table] {
        lassign $point f gain
        lassign $other f_model gain_model
        if {abs($f - $f_model) > 1} {
            error "model band point $f_model is not $f"
        }
        set step [expr {abs(20*log10([fit::cabs $gain_model]/[fit::cabs $gain]))}]
        set error_db [expr {max($error_db, $step)}]
    }

    # time to come within 1 dB, model minus transistors
    set model_wake [fit::wake [wake_envelope $wake_table] $wake_release $wake_span]
    dict create load_error_db $error_db \
        wake_error_ns [expr {([dict get $model_wake settle] - [dict get $wake settle])*1e9}]
}

# Single tone with the complex fundamental over whole cycles
proc sweep_lines {dbm} {
    global sweep_hz sweep_settle sweep_cycles sweep_step control_head
    set emf [fit::dbm_to_emf $dbm]
    set start $sweep_settle
    set stop [expr {$sweep_settle + $sweep_cycles/$sweep_hz}]
    return "Vemf emf 0 SIN(0 $emf $sweep_hz)
Rs emf rfin 50
Vpd pdd 0 0
.tran $sweep_step $stop 0 $sweep_step
$control_head
run
let w = 2*pi*$sweep_hz
let vdm = v(outp) - v(outn)
let vdm_cos = vdm*cos(w*time)
let vdm_sin = vdm*sin(w*time)
let emf_cos = v(emf)*cos(w*time)
let emf_sin = v(emf)*sin(w*time)
meas tran vdm_c integ vdm_cos from=$start to=$stop
meas tran vdm_s integ vdm_sin from=$start to=$stop
meas tran emf_c integ emf_cos from=$start to=$stop
meas tran emf_s integ emf_sin from=$start to=$stop
let idd = -i(Vsup)
let vcm = (v(outp) + v(outn))/2
let vds_m0 = v(xdut.xcore.x0) - v(xdut.s0)
meas tran idd_avg avg idd from=$start to=$stop
meas tran vcm_avg avg vcm from=$start to=$stop
meas tran vds_min min vds_m0 from=$start to=$stop
print vdm_c vdm_s emf_c emf_s idd_avg vcm_avg vds_min
.endc
.end"
}

# Run the whole bench; any error ends it with no figures
proc bench {} {
    global root dir corner band_points fit_points sweep_dbm sweep_hz sweep_cycles tone_dbm osdi control_head
    global wake_release wake_span

    if {![file readable $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]

    # transistor gain over the band
    set table [file join $dir transistor_ac.txt]
    set log [simulate transistor_ac "[transistor_head {transistor gain}]\n[ac_lines $table]"]
    fit::read_figures $log {}
    set transistor [band_gains $table]

    # transistor output impedance and wake-up
    set runs [load_and_wake_runs]
    set output [zout_fit $transistor [dict get $runs loaded]]
    set wake [fit::wake [dict get $runs wake] $wake_release $wake_span]

    # transistor noise figure, highest over the band
    lassign $::band low high
    set log [simulate transistor_noise "[transistor_head {transistor noise}]
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Vpd pdd 0 0
$control_head
noise v(outp,outn) Vemf lin $band_points $low $high
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_max_db = vecmax(10*log10(factor))
print nf_max_db
.endc
.end"]
    set nf_db [dict get [fit::read_figures $log nf_max_db] nf_max_db]

    # transistor power-down current, reference off
    set log [simulate transistor_pd "[transistor_head {transistor power-down current}]
.param iref_start=0 iref_delay=1
Vemf emf 0 0
Rs emf rfin 50
Vpd pdd 0 {vdd}
.tran 1n 2u
$control_head
run
let idd = -i(Vsup)
meas tran idd_pd avg idd from=1.9u to=2u
print idd_pd
.endc
.end"]
    set idd_pd [dict get [fit::read_figures $log idd_pd] idd_pd]

    # transistor single-tone sweep
    # the integrals over the window are the amplitudes times half its length
    set half_window [expr {$sweep_cycles/$sweep_hz/2}]
    set amplitudes {}
    set gains {}
    foreach dbm $sweep_dbm {
        set name transistor_tone[string map {- m} $dbm]
        set log [simulate $name "[transistor_head "transistor tone at $dbm dBm"]\n[sweep_lines $dbm]"]
        set figures [fit::read_figures $log {vdm_c vdm_s emf_c emf_s idd_avg vcm_avg vds_min}]
        dict with figures {
            set emf [list $emf_c [expr {-$emf_s}]]
            set vdm [list $vdm_c [expr {-$vdm_s}]]
        }
        lappend amplitudes [expr {[fit::cabs $emf]/$half_window/2}]
        lappend gains [fit::cdiv $vdm [fit::cscale $emf 0.5]]
        if {$dbm == [lindex $sweep_dbm 0]} {
            set idd_on [dict get $figures idd_avg]
            set vcm [dict get $figures vcm_avg]
        }
        set vds_min [dict get $figures vds_min]
    }
    # resonance of the open-output gain from the band edges and centre only
    set points {}
    foreach index $fit_points {
        lassign [lindex [dict get $output open] $index] f gain
        lappend points $f [fit::cabs $gain]
    }
    lassign [fit::resonance $points] a1 fc q
    set cubic [fit::cubic $amplitudes $gains]
    set a3 [expr {$a1*[dict get $cubic a3]/[dict get $cubic a1]}]
    lassign [lindex $transistor [expr {$band_points/2}]] - - outp outn
    lassign [fit::imbalance $outp $outn] imbalance_db imbalance_deg

    # model card of this corner
    set card [format ".model velqa velqa_lna a1=%.6g a3=%.6g fc=%.6g q=%.6g imbalance_db=%.4g imbalance_deg=%.4g\n+ nf_db=%.4g idd_on=%.6g idd_pd=%.4g vcm=%.4g" \
        $a1 $a3 $fc $q $imbalance_db $imbalance_deg $nf_db $idd_on $idd_pd $vcm]
    append card [format "\n+ rout=%.5g lout=%.5g cout=%.5g t_dead=%.5g t_wake=%.5g" \
        [dict get $output rout] [dict get $output lout] [dict get $output cout] [dict get $wake dead] [dict get $wake lag]]
    set handle [open [file join $dir velqa_lna.card] w]
    puts $handle $card
    close $handle

    # model gain against the transistors at every band point
    set table [file join $dir model_ac.txt]
    set log [simulate model_ac "[model_head {model gain} $card]\n[ac_lines $table]"]
    fit::read_figures $log {}
    set model [band_gains $table]
    set error_db 0.0
    foreach point $transistor other $model {
        lassign $point f gain
        lassign $other f_model gain_model
        if {abs($f - $f_model) > 1} {
            error "model band point $f_model is not $f"
        }
        set step [expr {abs(20*log10([fit::cabs $gain_model]/[fit::cabs $gain]))}]
        set error_db [expr {max($error_db, $step)}]
    }

    # model with the second load and through wake-up
    set checks [load_and_wake_checks $card [dict get $runs loaded] $wake]

    # model two-tone intercept
    set log [simulate model_two_tone "[model_head {model two-tone} $card]
.param tone_dbm=$tone_dbm
.param tone_emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone1 emf mid SIN(0 {tone_emf} 2.40e9)
Vtone2 mid 0 SIN(0 {tone_emf} 2.42e9)
Rs emf rfin 50
Vpd pdd 0 0
.tran 1p 80n 28n 1p
.include [file join $root benches measure two_tone.sp]
.end"]
    set tones [fit::read_figures $log {fund_db im3_low_db im3_high_db}]
    dict with tones {
        set iip3 [dict get [fit::two_tone_intercept $tone_dbm $fund_db $im3_low_db $fund_db $im3_high_db] iip3]
    }

    # figures
    puts [format "gain_error_db = %.4f" $error_db]
    puts [format "iip3_dbm = %.3f" $iip3]
    puts [format "sweep_iip3_dbm = %.3f" [dict get $cubic iip3_dbm]]
    puts [format "cubic_residual_pct = %.3f" [dict get $cubic residual_pct]]
    puts [format "cubic_phase_deg = %.2f" [dict get $cubic phase_deg]]
    puts [format "m0_vds_min_v = %.4f" $vds_min]
    puts [format "gain_db = %.3f" [expr {20*log10($a1)}]]
    puts [format "fc_ghz = %.4f" [expr {$fc/1e9}]]
    puts [format "q = %.3f" $q]
    puts [format "nf_db = %.3f" $nf_db]
    puts [format "idd_ma = %.4f" [expr {$idd_on*1e3}]]
    puts [format "idd_pd_ua = %.4f" [expr {$idd_pd*1e6}]]
    puts [format "load_error_db = %.4f" [dict get $checks load_error_db]]
    puts [format "zout_re_ohm = %.2f" [dict get $output zout_re]]
    puts [format "zout_im_ohm = %.2f" [dict get $output zout_im]]
    puts [format "dead_ns = %.1f" [expr {[dict get $wake dead]*1e9}]]
    puts [format "lag_ns = %.1f" [expr {[dict get $wake lag]*1e9}]]
    puts [format "wake_1db_ns = %.1f" [expr {[dict get $wake settle]*1e9}]]
    puts [format "wake_error_ns = %.1f" [dict get $checks wake_error_ns]]
}

if {[catch bench message]} {
    puts stderr "model bench $corner failed: [string map {= :} $message]"
    exit 1
}
