# Velqa model fidelity bench

set root [pwd]
set model_bench_library 1
source [file join $root benches model.tcl]

proc say {text} {
    puts "fidelity bench $::corner: $text"
    flush stdout
}

set s11_low 0.5e9
set s11_high 6e9
set s11_points 111
set wanted_hz 2.44e9
set wanted_dbm -40
set blockers {0.9e9 5.5e9}
set blocker_dbm -10
set strong_dbm {-10 -5}
set window_settle 10e-9
set window_length 50e-9
set wake_edge 100e-9
set wake_stop 1.3e-6
set wake_step 20e-12
set wake_cycles 10
set side_by_side 4

# Corners that run the strong-signal comparisons
# The blocker and -5 dBm transients take minutes each, so they run at tt only.
set strong_corners {tt}

# Run decks side by side, at most side_by_side at once, and return their logs
proc simulate_all {decks} {
    global dir side_by_side running
    set queue {}
    set logs {}
    foreach {name text} $decks {
        set deck [file join $dir $name.sp]
        set handle [open $deck w]
        puts $handle $text
        close $handle
        lappend queue $name
        lappend logs [file join $dir $name.log]
    }
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $side_by_side} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            say "running $name"
            set pipe [open "|ngspice -b -o [file join $dir $name.log] [file join $dir $name.sp] 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list finish $pipe $name]
            incr running
        }
        vwait running
    }
    foreach log $logs {
        if {![file exists $log]} {
            error "[file tail $log]: ngspice did not run"
        }
    }
    return $logs
}

# Collect one ngspice process once its output ends
proc finish {pipe name} {
    global running
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
}

# Fitted card of this corner from the model bench in its own folder
# Corners without strong-signal runs take the small-signal card.
proc fitted_card {} {
    global root dir corner strong_corners env
    set fit_dir [file join $dir fit]
    file mkdir $fit_dir
    set saved [array get env]
    set env(SIGNOFF_DIR) $fit_dir
    set env(VELQA_FIT_SMALL_SIGNAL) [expr {$corner in $strong_corners ? 0 : 1}]
    say "fitting the model card in [file tail $fit_dir]"
    set status [catch {exec tclsh [file join $root benches model.tcl] >& [file join $fit_dir command.log]} message]
    array unset env
    array set env $saved
    if {$status} {
        error "the model bench failed in $fit_dir (see command.log)"
    }
    set card_file [file join $fit_dir velqa_lna.card]
    if {![file readable $card_file]} {
        error "the model bench wrote no card in $fit_dir"
    }
    set handle [open $card_file]
    set card [string trim [read $handle]]
    close $handle
    return $card
}

# Input reflection and gain from 0.5 to 6 GHz, and the gain with a second load
proc ac_wide_lines {file extra} {
    global s11_low s11_high s11_points control_head
    return "Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Vpd pdd 0 0
$extra
$control_head
ac lin $s11_points $s11_low $s11_high
let s11 = 2*v(rfin)/v(emf) - 1
let s11_db = db(s11)
let gain_db = db((v(outp) - v(outn))/(v(emf)/2))
wrdata $file s11_db gain_db
.endc
.end"
}

# Two switch pairs more, one on each output
set second_load "Xmixp2 outp lohi lolo 0 mixer_pair\nXmixn2 outn lohi lolo 0 mixer_pair"

# Table of frequency and the columns after it, from wrdata
proc fidelity_table {file} {
    global s11_points
    set rows [fit::read_table $file 4]
    if {[llength $rows] != $s11_points} {
        error "$file holds [llength $rows] points, not $s11_points"
    }
    set result {}
    foreach row $rows {
        lassign $row f s11_db - gain_db
        lappend result [list $f $s11_db $gain_db]
    }
    return $result
}

# Wanted tone alone or under a blocker, fundamental over whole cycles
# The window holds whole cycles of the wanted tone and of both blockers.
proc tone_lines {dbm blocker_hz} {
    global wanted_hz wanted_dbm blocker_dbm window_settle window_length control_head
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

# Release from power-down with a small tone, output written at fixed steps
proc wake_lines {file} {
    global wanted_hz wanted_dbm wake_edge wake_stop wake_step control_head
    set emf [fit::dbm_to_emf $wanted_dbm]
    set rise [expr {$wake_edge + 0.2e-9}]
    return "Vemf emf 0 SIN(0 $emf $wanted_hz)
Rs emf rfin 50
Vpd pdd 0 PWL(0 {vdd} $wake_edge {vdd} $rise 0)
.tran $wake_step $wake_stop 0 $wake_step
$control_head
run
linearize
let vdm = v(outp) - v(outn)
wrdata $file vdm
.endc
.end"
}

# Time from release until the gain stays within 1 dB of its final value
# The gain of each window of whole cycles is its fundamental over the tone.
proc wake_time {file} {
    global wanted_hz wanted_dbm wake_edge wake_step wake_cycles
    set rows [fit::read_table $file 2]
    if {[llength $rows] < 1000} {
        error "$file holds only [llength $rows] time points"
    }
    set per_window [expr {round($wake_cycles/$wanted_hz/$wake_step)}]
    set emf [fit::dbm_to_emf $wanted_dbm]
    set w [expr {2*acos(-1)*$wanted_hz}]
    set windows {}
    for {set first 0} {$first + $per_window <= [llength $rows]} {incr first $per_window} {
        set sum_c 0.0
        set sum_s 0.0
        foreach row [lrange $rows $first [expr {$first + $per_window - 1}]] {
            lassign $row t v
            set sum_c [expr {$sum_c + $v*cos($w*$t)}]
            set sum_s [expr {$sum_s + $v*sin($w*$t)}]
        }
        set amplitude [expr {2*hypot($sum_c, $sum_s)/$per_window}]
        set gain_db [expr {$amplitude > 0 ? 20*log10($amplitude/($emf/2)) : -300.0}]
        lappend windows [list [lindex $rows [expr {$first + $per_window - 1}] 0] $gain_db]
    }
    set final [lindex $windows end 1]
    set settled [lindex $windows end 0]
    for {set index [expr {[llength $windows] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $windows $index] t gain_db
        if {abs($gain_db - $final) > 1.0} break
        set settled $t
    }
    if {$settled <= $wake_edge} {
        error "$file: the gain is within 1 dB of its final value before the release"
    }
    return [list [expr {($settled - $wake_edge)*1e9}] $final]
}

# Run the whole bench; any error ends it with no figures
proc fidelity {} {
    global root dir corner strong_corners second_load blockers strong_dbm wanted_dbm

    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]
    set card [fitted_card]

    # transistor and model runs of this corner, side by side
    set decks {}
    foreach who {transistor model} {
        set head [expr {$who eq "transistor" ? "transistor_head" : "model_head"}]
        set extra [expr {$who eq "transistor" ? {} : [list $card]}]
        lappend decks ${who}_wide [$head "$who S11 and gain" {*}$extra]\n[ac_wide_lines [file join $dir ${who}_wide.txt] {}]
        lappend decks ${who}_load [$head "$who gain, second load" {*}$extra]\n[ac_wide_lines [file join $dir ${who}_load.txt] $second_load]
        lappend decks ${who}_wake [$head "$who wake-up" {*}$extra]\n[wake_lines [file join $dir ${who}_wake.txt]]
        if {$corner in $strong_corners} {
            lappend decks ${who}_alone [$head "$who wanted tone" {*}$extra]\n[tone_lines $wanted_dbm 0]
            foreach hz $blockers {
                set tag [string map {. p} [format %.1f [expr {$hz/1e9}]]]
                lappend decks ${who}_blocker$tag [$head "$who blocker at $tag GHz" {*}$extra]\n[tone_lines $wanted_dbm $hz]
            }
            foreach dbm $strong_dbm {
                lappend decks ${who}_strong[string map {- m} $dbm] [$head "$who tone at $dbm dBm" {*}$extra]\n[tone_lines $dbm 0]
            }
        }
    }
    simulate_all $decks

    # S11 in and out of the band, and the gain with the second load
    set s11_in 0.0
    set s11_out 0.0
    set load_error 0.0
    foreach point [fidelity_table [file join $dir transistor_wide.txt]] other [fidelity_table [file join $dir model_wide.txt]] \
            loaded [fidelity_table [file join $dir transistor_load.txt]] model_loaded [fidelity_table [file join $dir model_load.txt]] {
        lassign $point f s11_db
        lassign $other - s11_model
        set step [expr {abs($s11_model - $s11_db)}]
        if {$f >= 2.4e9 && $f <= 2.4835e9} {
            set s11_in [expr {max($s11_in, $step)}]
        } else {
            set s11_out [expr {max($s11_out, $step)}]
        }
        if {$f >= 2.4e9 && $f <= 2.4835e9} {
            set load_error [expr {max($load_error, abs([lindex $model_loaded 2] - [lindex $loaded 2]))}]
        }
    }

    # wake-up time to within 1 dB of the final gain
    lassign [wake_time [file join $dir transistor_wake.txt]] wake_transistor
    lassign [wake_time [file join $dir model_wake.txt]] wake_model

    puts [format "load_error_db = %.4f" $load_error]
    puts [format "s11_inband_error_db = %.3f" $s11_in]
    puts [format "s11_outband_error_db = %.3f" $s11_out]
    puts [format "wake_transistor_ns = %.1f" $wake_transistor]
    puts [format "wake_model_ns = %.1f" $wake_model]
    puts [format "wake_error_ns = %.1f" [expr {abs($wake_model - $wake_transistor)}]]

    if {$corner ni $strong_corners} return

    # gain lost under each blocker, model against transistors
    foreach who {transistor model} {
        set alone($who) [dict get [fit::read_figures [file join $dir ${who}_alone.log] gain_db] gain_db]
    }
    foreach hz $blockers {
        set tag [string map {. p} [format %.1f [expr {$hz/1e9}]]]
        foreach who {transistor model} {
            set blocked [dict get [fit::read_figures [file join $dir ${who}_blocker$tag.log] gain_db] gain_db]
            set loss($who) [expr {$alone($who) - $blocked}]
        }
        puts [format "blocker_loss_transistor_${tag}ghz_db = %.3f" $loss(transistor)]
        puts [format "blocker_loss_model_${tag}ghz_db = %.3f" $loss(model)]
        puts [format "blocker_error_${tag}ghz_db = %.3f" [expr {abs($loss(model) - $loss(transistor))}]]
    }

    # gain at -10 and -5 dBm, model against transistors
    set strong_error 0.0
    foreach dbm $strong_dbm {
        set tag [string map {- m} $dbm]
        set transistor [dict get [fit::read_figures [file join $dir transistor_strong$tag.log] gain_db] gain_db]
        set model [dict get [fit::read_figures [file join $dir model_strong$tag.log] gain_db] gain_db]
        puts [format "strong_gain_transistor_${tag}dbm_db = %.3f" $transistor]
        puts [format "strong_gain_model_${tag}dbm_db = %.3f" $model]
        set strong_error [expr {max($strong_error, abs($model - $transistor))}]
    }
    puts [format "strong_error_db = %.3f" $strong_error]
}

if {[catch fidelity message]} {
    puts stderr "fidelity bench $corner failed: [string map {= :} $message]"
    exit 1
}
