# Velqa model bench

set root [pwd]
source [file join $root scripts model_fit.tcl]

set band {2.4e9 2.4835e9}
set band_points 23
set sweep_dbm {-35 -32 -29 -26 -23 -20}
set wide {0.5e9 6e9}
set wide_points 111
set band_weight 1000
set parallel_runs 4
set queued {}
set sweep_hz 2.44e9
set sweep_settle 8e-9
set sweep_cycles 49

# Tone step
# 2 ps gives the cubic within 0.003 dB of intercept of a 1 ps step at tt,
# slow_cold and fast_hot, in half the time that the faults check reruns.
set sweep_step 2e-12
set tone_dbm -30

# Output of the card fitted here
# With one load the output impedance is not seen, so the card drives that load
# from a near-ideal source, and a1 is the gain into it.
set bench_rout 0.01

# Saturation of the card fitted here
# The sweep holds no saturation, so vsat is set high enough to move the
# two-tone products by this share alone, and the two tones stay cubic.
set cubic_share 1e-3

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

# Check the compiled model and write the cells without their includes
proc bench_files {} {
    global root dir osdi
    if {![file readable $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]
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
# ngspice -o lets go of its output pipe as soon as it starts, so each run goes
# through sh, whose own end of the pipe stays open until ngspice has ended.
# Each log is checked afterwards by whoever reads its figures.
proc run_queue {} {
    global dir queued running parallel_runs started
    set waiting $queued
    set queued {}
    set running 0
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel_runs && [llength $waiting] > 0} {
            set waiting [lassign $waiting name]
            set deck [file join $dir $name.sp]
            set log [file join $dir $name.log]
            file delete $log
            say "running $name"
            set started($name) [clock milliseconds]
            set channel [open [list | sh -c {ngspice -b -o "$1" "$2"; echo "exit $?"} sh $log $deck 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list run_ended $channel $name]
            incr running
        }
        vwait running
    }
}

# Count a run as ended once its shell closes the pipe
proc run_ended {channel name} {
    global dir running started printed
    append printed($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - $started($name))/1000.0}]
    if {![regexp {exit (\d+)\s*$} $printed($name) -> code]} {
        set code "unknown"
    }
    unset printed($name)
    if {![file exists [file join $dir $name.log]]} {
        say "$name: ngspice wrote no log"
    } elseif {$code ne "0"} {
        say [format "%s ended after %.0f s, ngspice exit %s" $name $seconds $code]
    } else {
        say [format "%s ended after %.0f s" $name $seconds]
    }
    incr running -1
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

# Complex values of each frequency from a wrdata table
# wrdata writes the frequency ahead of every vector, and each complex value
# is a real vector and an imaginary one. Returns rows of {f {re im} ...}.
proc complex_table {file points values} {
    set rows [fit::read_table $file [expr {4*$values}]]
    if {[llength $rows] != $points} {
        error "$file holds [llength $rows] frequencies, not $points"
    }
    set result {}
    foreach row $rows {
        set point [list [lindex $row 0]]
        for {set k 0} {$k < $values} {incr k} {
            lappend point [list [lindex $row [expr {4*$k + 1}]] [lindex $row [expr {4*$k + 3}]]]
        }
        lappend result $point
    }
    return $result
}

# Largest gain difference in dB over two tables of the same frequencies
proc gain_error {reference other} {
    set worst 0.0
    foreach point $reference compared $other {
        lassign $point f gain
        lassign $compared f_other gain_other
        if {abs($f - $f_other) > 1} {
            error "compared frequency $f_other is not $f"
        }
        set worst [expr {max($worst, abs(20*log10([fit::cabs $gain_other]/[fit::cabs $gain])))}]
    }
    return $worst
}

# Fit the input network to the transistors' S11
proc fit_input {} {
    global dir wide_points
    set points {}
    foreach point [complex_table [file join $dir transistor_wide.txt] $wide_points 2] {
        lassign $point f - s11
        lappend points [list $f $s11]
    }
    fit::input_network $points
}

# Fit the output resonance to the transistors' gain over the input network
# The gain is taken at the gate, as the model's cubic sees it, and the band
# points outweigh the wide ones so that the band stays exact.
proc fit_output {network band_gains {wide_scale 1.0}} {
    global dir sweep_hz band_weight wide_points
    set reference [fit::cabs [fit::gate_transfer $network $sweep_hz]]
    set points {}
    foreach point [complex_table [file join $dir transistor_wide.txt] $wide_points 2] {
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
    global dir band wide_points
    lassign $band low high
    set s11_band 0.0
    set s11_wide 0.0
    set transistor [complex_table [file join $dir transistor_wide.txt] $wide_points 2]
    set model [complex_table [file join $dir model_wide.txt] $wide_points 2]
    foreach point $transistor other $model {
        lassign $point f - s11
        lassign $other - - s11_model
        set step [expr {abs(20*log10([fit::cabs $s11_model]/[fit::cabs $s11]))}]
        if {$f >= $low && $f <= $high} {
            set s11_band [expr {max($s11_band, $step)}]
        } else {
            set s11_wide [expr {max($s11_wide, $step)}]
        }
    }
    list $s11_band $s11_wide [gain_error $transistor $model]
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

# Two tones at 2.40 and 2.42 GHz, tone_dbm each
proc two_tone_lines {} {
    global root tone_dbm
    return ".param tone_dbm=$tone_dbm
.param tone_emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone1 emf mid SIN(0 {tone_emf} 2.40e9)
Vtone2 mid 0 SIN(0 {tone_emf} 2.42e9)
Rs emf rfin 50
Vpd pdd 0 0
.tran 1p 80n 28n 1p
.include [file join $root benches measure two_tone.sp]
.end"
}

# Intercept of a model two-tone log
proc two_tone_iip3 {log} {
    global tone_dbm
    set tones [fit::read_figures $log {fund_db im3_low_db im3_high_db}]
    dict with tones {
        return [dict get [fit::two_tone_intercept $tone_dbm $fund_db $im3_low_db $fund_db $im3_high_db] iip3]
    }
}

# Queue the transistor runs that the card is fitted from
# Without the sweep, one quiet run gives the supply current and common mode.
proc queue_transistor_fit {sweep} {
    global dir band band_points sweep_dbm control_head
    queue transistor_ac "[transistor_head {transistor gain}]\n[ac_lines [file join $dir transistor_ac.txt]]"
    queue transistor_wide "[transistor_head {transistor gain and S11, 0.5 to 6 GHz}]\n[wide_lines [file join $dir transistor_wide.txt]]"

    # noise figure, highest over the band
    lassign $band low high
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

    # power-down current, reference off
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

    foreach dbm [expr {$sweep ? $sweep_dbm : {quiet}}] {
        queue transistor_tone[string map {- m} $dbm] "[transistor_head "transistor tone at $dbm dBm"]\n[sweep_lines $dbm]"
    }
}

# Fit the card from the transistor runs
# Returns the card as a dict under card, beside the fits and figures behind it.
# Without the sweep the card has no cubic.
proc fit_card {sweep} {
    global dir band_points sweep_dbm sweep_hz sweep_cycles tone_dbm bench_rout cubic_share

    fit::read_figures [file join $dir transistor_ac.log] {}
    set transistor [complex_table [file join $dir transistor_ac.txt] $band_points 3]
    fit::read_figures [file join $dir transistor_wide.log] {}
    set nf_db [dict get [fit::read_figures [file join $dir transistor_noise.log] nf_max_db] nf_max_db]
    set idd_pd [dict get [fit::read_figures [file join $dir transistor_pd.log] idd_pd] idd_pd]

    # supply current and common mode from the first tone
    set tones [expr {$sweep ? $sweep_dbm : {quiet}}]
    set figures [fit::read_figures [file join $dir transistor_tone[string map {- m} [lindex $tones 0]].log] {idd_avg vcm_avg}]
    set idd_on [dict get $figures idd_avg]
    set vcm [dict get $figures vcm_avg]

    # input network, then the output resonance into the bench's load
    set network [fit_input]
    lassign [fit_output $network $transistor] a1 fc q
    lassign [lindex $transistor [expr {$band_points/2}]] f_imbalance - outp outn
    lassign [fit::imbalance $outp $outn] imbalance_db imbalance_deg
    set result [dict create transistor $transistor network $network a1 $a1 fc $fc q $q \
        nf_db $nf_db idd_on $idd_on idd_pd $idd_pd]

    # cubic from the sweep
    # The integrals over the window are the amplitudes times half its length.
    set a3 0
    if {$sweep} {
        set half_window [expr {$sweep_cycles/$sweep_hz/2}]
        set amplitudes {}
        set gains {}
        foreach dbm $sweep_dbm {
            set log [file join $dir transistor_tone[string map {- m} $dbm].log]
            set figures [fit::read_figures $log {emf_c emf_s vds_min}]
            lappend amplitudes [expr {hypot([dict get $figures emf_c], [dict get $figures emf_s])/$half_window/2}]
            lappend gains [tone_gain $log 1]
            dict set result vds_min [dict get $figures vds_min]
        }
        set cubic [fit::cubic $amplitudes $gains]
        set a3 [expr {$a1*[dict get $cubic a3]/[dict get $cubic a1]}]
        set vsat [fit::cubic_vsat $a1 [expr {[fit::dbm_to_emf $tone_dbm]/2}] $cubic_share]
        dict set result cubic $cubic
    }

    # card of this corner
    set card [dict create]
    foreach {name form value} [list \
        a1 %.6g $a1 a3 %.6g $a3 fc %.6g $fc q %.6g $q \
        imbalance_db %.4g $imbalance_db imbalance_deg %.4g $imbalance_deg \
        nf_db %.4g $nf_db idd_on %.6g $idd_on idd_pd %.4g $idd_pd vcm %.4g $vcm \
        rin %.5g [dict get $network rin] lin %.5g [dict get $network lin] \
        cin %.5g [dict get $network cin] cpin %.5g [dict get $network cpin] \
        f_tone %.6g $sweep_hz f_imbalance %.6g $f_imbalance] {
        dict set card $name [format $form $value]
    }
    if {$sweep} {
        dict set card vsat [format %.5g $vsat]
    }
    dict set card rout [format %.5g $bench_rout]
    dict set card lout 0
    dict set card cout 0
    dict set result card $card
    return $result
}

# Write a card into the run folder
proc write_card {name card} {
    global dir
    set handle [open [file join $dir $name] w]
    puts $handle [fit::card_text $card]
    close $handle
}

# Run the whole bench; any error ends it with no figures
proc bench {} {
    global dir band_points

    # transistor runs and the card
    bench_files
    queue_transistor_fit 1
    run_queue
    set fitted [fit_card 1]
    set card [dict get $fitted card]
    write_card velqa_lna.card $card
    set text [fit::card_text $card]

    # model runs in the same fixture
    set table [file join $dir model_ac.txt]
    queue model_ac "[model_head {model gain} $text]\n[ac_lines $table]"
    queue model_wide "[model_head {model gain and S11, 0.5 to 6 GHz} $text]\n[wide_lines [file join $dir model_wide.txt]]"
    queue model_two_tone "[model_head {model two-tone} $text]\n[two_tone_lines]"
    run_queue

    # model against the transistors
    fit::read_figures [file join $dir model_ac.log] {}
    set error_db [gain_error [dict get $fitted transistor] [complex_table $table $band_points 3]]
    fit::read_figures [file join $dir model_wide.log] {}
    lassign [wide_errors] s11_band_db s11_wide_db wide_error_db
    set iip3 [two_tone_iip3 [file join $dir model_two_tone.log]]

    # figures
    set cubic [dict get $fitted cubic]
    puts [format "gain_error_db = %.4f" $error_db]
    puts [format "iip3_dbm = %.3f" $iip3]
    puts [format "sweep_iip3_dbm = %.3f" [dict get $cubic iip3_dbm]]
    puts [format "cubic_residual_pct = %.3f" [dict get $cubic residual_pct]]
    puts [format "cubic_phase_deg = %.2f" [dict get $cubic phase_deg]]
    puts [format "m0_vds_min_v = %.4f" [dict get $fitted vds_min]]
    puts [format "s11_fit_max_db = %.3f" [expr {max($s11_band_db, $s11_wide_db)}]]
    puts [format "s11_band_error_db = %.3f" $s11_band_db]
    puts [format "s11_wide_error_db = %.3f" $s11_wide_db]
    puts [format "wide_gain_error_db = %.3f" $wide_error_db]
    puts [format "gain_db = %.3f" [expr {20*log10([dict get $fitted a1])}]]
    puts [format "fc_ghz = %.4f" [expr {[dict get $fitted fc]/1e9}]]
    puts [format "q = %.3f" [dict get $fitted q]]
    puts [format "nf_db = %.3f" [dict get $fitted nf_db]]
    puts [format "idd_ma = %.4f" [expr {[dict get $fitted idd_on]*1e3}]]
    puts [format "idd_pd_ua = %.4f" [expr {[dict get $fitted idd_pd]*1e6}]]
}

# Run as a bench unless another bench only wants the procs
if {[info exists model_bench_library]} return

if {[catch bench message]} {
    puts stderr "model bench $corner failed: [string map {= :} $message]"
    exit 1
}
