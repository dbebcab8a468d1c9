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
    # resonance from the band edges and centre only
    set points {}
    foreach index $fit_points {
        lassign [lindex $transistor $index] f gain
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
}

# Run as a bench unless another bench only wants the procs
if {[info exists model_bench_library]} return

if {[catch bench message]} {
    puts stderr "model bench $corner failed: [string map {= :} $message]"
    exit 1
}
