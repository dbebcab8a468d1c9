# Velqa gain-step mode change

set root [pwd]
set model_bench_library 1
source [file join $root benches model.tcl]
source [file join $root scripts mode_settle.tcl]

proc say {text} {
    puts "mode bench $::corner: $text"
    flush stdout
}

set tone_hz 2.44e9
set tone_dbm -40
set edge_at 20e-9
set run_stop 320e-9
set final_span 100e-9
set window_cycles 4
set gain_band_db 1.0
set cm_band 0.01

# Tone through one low_gain edge, sampled ten times a cycle
# first is the logic level of low_gain before the edge. The supply and
# reference power is averaged before the edge and over the final span.
proc edge_lines {first table} {
    global tone_hz tone_dbm edge_at run_stop final_span control_head
    set emf [fit::dbm_to_emf $tone_dbm]
    set step [expr {1.0/(10*$tone_hz)}]
    set quiet_from [expr {0.1*$edge_at}]
    set quiet_to [expr {0.9*$edge_at}]
    set final_from [expr {$run_stop - $final_span}]
    return "Vemf emf 0 SIN(0 $emf $tone_hz)
Rs emf rfin 50
Vpd pdd 0 0
.param lg_first=$first lg_rise=$edge_at lg_fall=1
.tran $step $run_stop 0 $step
$control_head
run
let power = v(vsup)*(-i(Vsup) + 50u - v(iref)/1meg)
meas tran power_before avg power from=$quiet_from to=$quiet_to
meas tran power_after avg power from=$final_from to=$run_stop
print power_before power_after
let vdm = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
linearize vdm vcm
wrdata $table vdm vcm
.endc
.end"
}

# Gain and common-mode settling of one run
proc edge_settling {log table} {
    global tone_hz window_cycles edge_at final_span gain_band_db cm_band
    set power [fit::read_figures $log {power_before power_after}]
    set rows [fit::read_table $table 4]
    set tone {}
    set level {}
    foreach row $rows {
        lassign $row time vdm - vcm
        lappend tone [list $time $vdm]
        lappend level [list $time $vcm]
    }
    set gain [settle::gain [fit::envelope $tone $tone_hz $window_cycles] $edge_at $final_span $gain_band_db]
    set cm [settle::level [settle::window_means $level $tone_hz $window_cycles] $edge_at $final_span $cm_band]
    dict create gain_ns [expr {[dict get $gain settle]*1e9}] step_db [dict get $gain step_db] \
        cm_ns [expr {[dict get $cm settle]*1e9}] cm_shift_mv [expr {[dict get $cm shift]*1e3}] \
        power_before_mw [expr {[dict get $power power_before]*1e3}] \
        power_after_mw [expr {[dict get $power power_after]*1e3}]
}

# Run both edges side by side; any error ends the bench with no figures
proc mode_change {} {
    global root dir
    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]
    foreach {name first title} {to_low 0 "high to low gain" to_high 1 "low to high gain"} {
        queue $name "[transistor_head "transistor mode change, $title"]\n[edge_lines $first [file join $dir $name.txt]]"
    }
    run_queue
    set down [edge_settling [file join $dir to_low.log] [file join $dir to_low.txt]]
    set up [edge_settling [file join $dir to_high.log] [file join $dir to_high.txt]]

    puts [format "gain_settle_to_low_ns = %.1f" [dict get $down gain_ns]]
    puts [format "gain_settle_to_high_ns = %.1f" [dict get $up gain_ns]]
    puts [format "cm_settle_to_low_ns = %.1f" [dict get $down cm_ns]]
    puts [format "cm_settle_to_high_ns = %.1f" [dict get $up cm_ns]]
    puts [format "gain_settle_ns = %.1f" [expr {max([dict get $down gain_ns], [dict get $up gain_ns])}]]
    puts [format "cm_settle_ns = %.1f" [expr {max([dict get $down cm_ns], [dict get $up cm_ns])}]]
    puts [format "step_to_low_db = %.2f" [dict get $down step_db]]
    puts [format "step_to_high_db = %.2f" [expr {-[dict get $up step_db]}]]
    puts [format "cm_shift_to_low_mv = %.2f" [dict get $down cm_shift_mv]]
    puts [format "power_high_mw = %.4f" [dict get $down power_before_mw]]
    puts [format "power_low_mw = %.4f" [dict get $down power_after_mw]]
    puts [format "low_over_high_power = %.5f" [expr {[dict get $down power_after_mw]/[dict get $down power_before_mw]}]]
}

if {[catch mode_change message]} {
    puts stderr "mode bench $corner failed: [string map {= :} $message]"
    exit 1
}
