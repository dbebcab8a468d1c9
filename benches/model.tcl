# Velqa model bench

set root [pwd]
source [file join $root scripts model_fit.tcl]

set band {2.4e9 2.4835e9}
set band_points 23
set sweep_dbm {-35 -32 -29 -26 -23 -20}
set strong_dbm {-10 -5}
set compare_dbm {-10 -5}
set wide {0.5e9 6e9}
set wide_points 111
set band_weight 1000
set parallel_runs 4
set queued {}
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
set small_signal [expr {[info exists env(VELQA_FIT_SMALL_SIGNAL)] && $env(VELQA_FIT_SMALL_SIGNAL) eq "1"}]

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

# Queue a deck for run_queue
proc queue {name text} {
    global dir queued
    set handle [open [file join $dir $name.sp] w]
    puts $handle $text
    close $handle
    lappend queued $name
}

# Run the queued decks side by side, at most parallel_runs at once
# Each log is checked afterwards by whoever reads its figures.
proc run_queue {} {
    global dir queued running parallel_runs
    set waiting $queued
    set queued {}
    set running 0
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel_runs && [llength $waiting] > 0} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set deck [file join $dir $name.sp]
            set log [file join $dir $name.log]
            file delete $log
            say "running $name"
            set channel [open [list | ngspice -b -o $log $deck 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list run_ended $channel $name]
            incr running
        }
        vwait running
    }
}

# Count a run as ended once ngspice closes its output
proc run_ended {channel name} {
    global dir running
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    if {![file exists [file join $dir $name.log]]} {
        say "$name: ngspice wrote no log"
    }
    incr running -1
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

# Gain and reflection from 0.5 to 6 GHz
proc wide_lines {file} {
    global wide wide_points control_head
    lassign $wide low high
    return "Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Vpd pdd 0 0
$control_head
ac lin $wide_points $low $high
let gain = (v(outp) - v(outn))/(v(emf)/2)
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11 = (zin - 50)/(zin + 50)
let gain_re = real(gain)
let gain_im = imag(gain)
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata $file gain_re gain_im s11_re s11_im
.endc
.end"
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

# Complex gain and S11 of each wide point from a wrdata table
proc wide_table {file} {
    global wide_points
    set rows [fit::read_table $file 8]
    if {[llength $rows] != $wide_points} {
        error "$file holds [llength $rows] wide points, not $wide_points"
    }
    set result {}
    foreach row $rows {
        lassign $row f gain_re - gain_im - s11_re - s11_im
        lappend result [list $f [list $gain_re $gain_im] [list $s11_re $s11_im]]
    }
    return $result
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

# Queue the transistor run from 0.5 to 6 GHz
proc queue_transistor_wide {} {
    global dir
    queue transistor_wide "[transistor_head {transistor gain and S11, 0.5 to 6 GHz}]\n[wide_lines [file join $dir transistor_wide.txt]]"
}

# Fit the input network to the transistors' S11
proc fit_input {} {
    global dir
    set points {}
    foreach point [wide_table [file join $dir transistor_wide.txt]] {
        lassign $point f - s11
        lappend points [list $f $s11]
    }
    fit::input_network $points
}

# Fit the output resonance to the transistors' gain over the input network
# The gain is taken at the gate, as the model's cubic sees it, and the band
# points outweigh the wide ones so that the band stays exact.
proc fit_output {network band_gains {wide_scale 1.0}} {
    global dir sweep_hz band_weight
    set reference [fit::cabs [fit::gate_transfer $network $sweep_hz]]
    set points {}
    foreach point [wide_table [file join $dir transistor_wide.txt]] {
        lassign $point f gain
        lappend points [list $f [expr {$wide_scale*[fit::cabs $gain]*$reference/[fit::cabs [fit::gate_transfer $network $f]]}] 1.0]
    }
    foreach point $band_gains {
        lassign $point f gain
        lappend points [list $f [expr {[fit::cabs $gain]*$reference/[fit::cabs [fit::gate_transfer $network $f]]}] $band_weight]
    }
    fit::resonance_weighted $points
}

# Largest S11 and gain differences in dB, model against transistors, 0.5 to 6 GHz
proc wide_errors {} {
    global dir band
    lassign $band low high
    set s11_band 0.0
    set s11_wide 0.0
    set gain_error 0.0
    foreach point [wide_table [file join $dir transistor_wide.txt]] other [wide_table [file join $dir model_wide.txt]] {
        lassign $point f gain s11
        lassign $other f_model gain_model s11_model
        if {abs($f - $f_model) > 1} {
            error "model wide point $f_model is not $f"
        }
        set step [expr {abs(20*log10([fit::cabs $s11_model]/[fit::cabs $s11]))}]
        if {$f >= $low && $f <= $high} {
            set s11_band [expr {max($s11_band, $step)}]
        } else {
            set s11_wide [expr {max($s11_wide, $step)}]
        }
        set gain_error [expr {max($gain_error, abs(20*log10([fit::cabs $gain_model]/[fit::cabs $gain])))}]
    }
    list $s11_band $s11_wide $gain_error
}

# Saturation from the strong transistor tones, against the sweep's linear gain
proc fit_saturation {a1 a3 cubic} {
    global strong_dbm strong_gains
    set amplitudes {}
    set ratios {}
    foreach dbm $strong_dbm {
        lappend amplitudes [expr {[fit::dbm_to_emf $dbm]/2}]
        lappend ratios [expr {[fit::cabs [dict get $strong_gains $dbm]]/[fit::cabs [dict get $cubic g0]]}]
    }
    fit::saturation $a1 $a3 $amplitudes $ratios
}

# Queue the model's single tones at the compared powers
proc queue_model_strong {card} {
    global compare_dbm
    foreach dbm $compare_dbm {
        queue model_tone[string map {- m} $dbm] "[model_head "model tone at $dbm dBm" $card]\n[sweep_lines $dbm 0]"
    }
}

# Largest gain difference at the compared powers, model against transistors
proc strong_error {} {
    global dir compare_dbm strong_gains
    set worst 0.0
    foreach dbm $compare_dbm {
        set gain [tone_gain [file join $dir model_tone[string map {- m} $dbm].log] 0]
        set step [expr {abs(20*log10([fit::cabs $gain]/[fit::cabs [dict get $strong_gains $dbm]]))}]
        set worst [expr {max($worst, $step)}]
    }
    return $worst
}

# Complex fundamental gain of a single-tone log over half the source EMF
proc tone_gain {log probe} {
    set names {vdm_c vdm_s emf_c emf_s}
    if {$probe} {
        lappend names idd_avg vcm_avg vds_min
    }
    set figures [fit::read_figures $log $names]
    dict with figures {
        set emf [list $emf_c [expr {-$emf_s}]]
        set vdm [list $vdm_c [expr {-$vdm_s}]]
    }
    fit::cdiv $vdm [fit::cscale $emf 0.5]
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

# Queue the transistor gain with the second load and the wake-up
proc queue_load_and_wake {} {
    global dir
    queue transistor_ac_loaded "[transistor_head {transistor gain with a second load}]\n[loaded_ac_lines [file join $dir transistor_ac_loaded.txt]]"
    queue transistor_wake "[transistor_head {transistor wake-up}]\n[wake_lines [file join $dir transistor_wake.txt]]"
}

# Read the second-load gains and the wake-up envelope
proc read_load_and_wake {} {
    global dir
    foreach name {transistor_ac_loaded transistor_wake} {
        fit::read_figures [file join $dir $name.log] {}
    }
    dict create loaded [loaded_gains [file join $dir transistor_ac_loaded.txt]] \
        wake [wake_envelope [file join $dir transistor_wake.txt]]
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
        wake_model_ns [expr {[dict get $model_wake settle]*1e9}] \
        wake_error_ns [expr {abs([dict get $model_wake settle] - [dict get $wake settle])*1e9}]
}

# Single tone with the complex fundamental over whole cycles
# probe adds the supply current, common mode and M0's vds of the transistors.
# A power of "quiet" drives no tone, for the supply current alone.
proc sweep_lines {dbm {probe 1}} {
    global sweep_hz sweep_settle sweep_cycles sweep_step control_head
    set emf [expr {$dbm eq "quiet" ? 0 : [fit::dbm_to_emf $dbm]}]
    set start $sweep_settle
    set stop [expr {$sweep_settle + $sweep_cycles/$sweep_hz}]
    set lines "Vemf emf 0 SIN(0 $emf $sweep_hz)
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
print vdm_c vdm_s emf_c emf_s
"
    if {$probe} {
        append lines "let idd = -i(Vsup)
let vcm = (v(outp) + v(outn))/2
let vds_m0 = v(xdut.xcore.x0) - v(xdut.s0)
meas tran idd_avg avg idd from=$start to=$stop
meas tran vcm_avg avg vcm from=$start to=$stop
meas tran vds_min min vds_m0 from=$start to=$stop
print idd_avg vcm_avg vds_min
"
    }
    append lines ".endc\n.end"
}

# Run the whole bench; any error ends it with no figures
proc bench {} {
    global root dir corner band_points sweep_dbm strong_dbm sweep_hz sweep_cycles tone_dbm osdi control_head
    global small_signal strong_gains wake_release wake_span

    if {![file readable $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]

    # transistor gain over the band
    set table [file join $dir transistor_ac.txt]
    queue transistor_ac "[transistor_head {transistor gain}]\n[ac_lines $table]"
    queue_transistor_wide

    # transistor gain with a second load, and wake-up
    queue_load_and_wake

    # transistor noise figure, highest over the band
    lassign $::band low high
    queue transistor_noise "[transistor_head {transistor noise}]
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
.end"

    # transistor power-down current, reference off
    queue transistor_pd "[transistor_head {transistor power-down current}]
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
.end"

    # transistor single tones, or one quiet run in small-signal mode
    set tones [expr {$small_signal ? {quiet} : [concat $sweep_dbm $strong_dbm]}]
    foreach dbm $tones {
        queue transistor_tone[string map {- m} $dbm] "[transistor_head "transistor tone at $dbm dBm"]\n[sweep_lines $dbm]"
    }
    run_queue

    fit::read_figures [file join $dir transistor_ac.log] {}
    set transistor [band_gains $table]
    fit::read_figures [file join $dir transistor_wide.log] {}
    set nf_db [dict get [fit::read_figures [file join $dir transistor_noise.log] nf_max_db] nf_max_db]
    set idd_pd [dict get [fit::read_figures [file join $dir transistor_pd.log] idd_pd] idd_pd]

    # supply current and common mode from the first tone
    set figures [fit::read_figures [file join $dir transistor_tone[string map {- m} [lindex $tones 0]].log] {idd_avg vcm_avg}]
    set idd_on [dict get $figures idd_avg]
    set vcm [dict get $figures vcm_avg]

    # single-tone sweep and strong tones
    # the integrals over the window are the amplitudes times half its length
    if {!$small_signal} {
        set half_window [expr {$sweep_cycles/$sweep_hz/2}]
        set amplitudes {}
        set gains {}
        foreach dbm $sweep_dbm {
            set log [file join $dir transistor_tone[string map {- m} $dbm].log]
            set figures [fit::read_figures $log {emf_c emf_s vds_min}]
            lappend amplitudes [expr {hypot([dict get $figures emf_c], [dict get $figures emf_s])/$half_window/2}]
            lappend gains [tone_gain $log 1]
            set vds_min [dict get $figures vds_min]
        }
        set strong_gains [dict create]
        foreach dbm $strong_dbm {
            dict set strong_gains $dbm [tone_gain [file join $dir transistor_tone[string map {- m} $dbm].log] 1]
        }
    }

    # output impedance and open-output gain from the two loads, and the enable
    set runs [read_load_and_wake]
    set output [zout_fit $transistor [dict get $runs loaded]]
    set wake [fit::wake [dict get $runs wake] $wake_release $wake_span]

    # input network, then the output resonance of the open-output gain behind it
    # The wide points carry one switch pair, so they are raised by the band
    # centre's open over loaded gain.
    set network [fit_input]
    set centre [expr {$band_points/2}]
    set open_scale [expr {[fit::cabs [lindex [dict get $output open] $centre 1]]/[fit::cabs [lindex $transistor $centre 1]]}]
    lassign [fit_output $network [dict get $output open] $open_scale] a1 fc q
    if {$small_signal} {
        set a3 0
    } else {
        set cubic [fit::cubic $amplitudes $gains]
        set a3 [expr {$a1*[dict get $cubic a3]/[dict get $cubic a1]}]
        set saturation [fit_saturation $a1 $a3 $cubic]
    }
    lassign [lindex $transistor [expr {$band_points/2}]] f_imbalance - outp outn
    lassign [fit::imbalance $outp $outn] imbalance_db imbalance_deg

    # model card of this corner
    set card [format ".model velqa velqa_lna a1=%.6g a3=%.6g fc=%.6g q=%.6g imbalance_db=%.4g imbalance_deg=%.4g\n+ nf_db=%.4g idd_on=%.6g idd_pd=%.4g vcm=%.4g" \
        $a1 $a3 $fc $q $imbalance_db $imbalance_deg $nf_db $idd_on $idd_pd $vcm]
    append card [format "\n+ rin=%.5g lin=%.5g cin=%.5g cpin=%.5g f_tone=%.6g f_imbalance=%.6g" \
        [dict get $network rin] [dict get $network lin] [dict get $network cin] [dict get $network cpin] $sweep_hz $f_imbalance]
    if {!$small_signal} {
        append card [format " vsat=%.5g" [dict get $saturation vsat]]
    }
    append card [format "\n+ rout=%.5g lout=%.5g cout=%.5g t_dead=%.5g t_wake=%.5g" \
        [dict get $output rout] [dict get $output lout] [dict get $output cout] [dict get $wake dead] [dict get $wake lag]]
    set handle [open [file join $dir velqa_lna.card] w]
    puts $handle $card
    close $handle

    # model runs in the same fixture
    set table [file join $dir model_ac.txt]
    queue model_ac "[model_head {model gain} $card]\n[ac_lines $table]"
    queue model_wide "[model_head {model gain and S11, 0.5 to 6 GHz} $card]\n[wide_lines [file join $dir model_wide.txt]]"
    if {!$small_signal} {
        queue model_two_tone "[model_head {model two-tone} $card]
.param tone_dbm=$tone_dbm
.param tone_emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone1 emf mid SIN(0 {tone_emf} 2.40e9)
Vtone2 mid 0 SIN(0 {tone_emf} 2.42e9)
Rs emf rfin 50
Vpd pdd 0 0
.tran 1p 80n 28n 1p
.include [file join $root benches measure two_tone.sp]
.end"
        queue_model_strong $card
    }
    run_queue

    # model gain against the transistors at every band point
    fit::read_figures [file join $dir model_ac.log] {}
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
    fit::read_figures [file join $dir model_wide.log] {}
    lassign [wide_errors] s11_band_db s11_wide_db wide_error_db

    # model with the second load and through wake-up
    set checks [load_and_wake_checks $card [dict get $runs loaded] $wake]

    # model two-tone intercept
    if {!$small_signal} {
        set tones [fit::read_figures [file join $dir model_two_tone.log] {fund_db im3_low_db im3_high_db}]
        dict with tones {
            set iip3 [dict get [fit::two_tone_intercept $tone_dbm $fund_db $im3_low_db $fund_db $im3_high_db] iip3]
        }
        set strong_error_db [strong_error]
    }

    # figures
    puts [format "gain_error_db = %.4f" $error_db]
    if {!$small_signal} {
        puts [format "iip3_dbm = %.3f" $iip3]
        puts [format "sweep_iip3_dbm = %.3f" [dict get $cubic iip3_dbm]]
        puts [format "cubic_residual_pct = %.3f" [dict get $cubic residual_pct]]
        puts [format "cubic_phase_deg = %.2f" [dict get $cubic phase_deg]]
        puts [format "m0_vds_min_v = %.4f" $vds_min]
        puts [format "strong_error_db = %.3f" $strong_error_db]
        puts [format "saturation_fit_error_db = %.3f" [dict get $saturation error_db]]
        puts [format "vsat_v = %.4f" [dict get $saturation vsat]]
    }
    puts [format "s11_fit_max_db = %.3f" [expr {max($s11_band_db, $s11_wide_db)}]]
    puts [format "s11_band_error_db = %.3f" $s11_band_db]
    puts [format "s11_wide_error_db = %.3f" $s11_wide_db]
    puts [format "wide_gain_error_db = %.3f" $wide_error_db]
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
    puts [format "wake_model_ns = %.1f" [dict get $checks wake_model_ns]]
    puts [format "wake_error_ns = %.1f" [dict get $checks wake_error_ns]]
}

# Run as a bench unless another bench only wants the procs
if {[info exists model_bench_library]} return

if {[catch bench message]} {
    puts stderr "model bench $corner failed: [string map {= :} $message]"
    exit 1
}
