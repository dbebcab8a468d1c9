# Velqa model fidelity bench

set root [pwd]
set model_bench_library 1
source [file join $root benches model.tcl]

proc say {text} {
    puts "fidelity bench $::corner: $text"
    flush stdout
}

set wanted_hz 2.44e9
set wanted_dbm -40
set blockers {0.9e9 5.5e9}
set blocker_dbm -10
set window_settle 10e-9
set window_length 50e-9

# Corners whose card needs the single-tone sweep
# The blocker transients take minutes each, so the rows run at tt only, and
# other corners fit the small-signal card alone.
set strong_corners {tt}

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

# Run the whole bench; any error ends it with no figures
proc fidelity {} {
    global root dir corner blockers wanted_dbm

    without_includes [file join $root cells lna.sp] [file join $dir lna_top.sp]
    without_includes [file join $root benches harness.sp] [file join $dir harness_body.sp]
    set card [fitted_card]

    # wanted tone alone and under each blocker, transistors and model side by side
    set decks {}
    foreach who {transistor model} {
        set head [expr {$who eq "transistor" ? "transistor_head" : "model_head"}]
        set extra [expr {$who eq "transistor" ? {} : [list $card]}]
        lappend decks ${who}_alone [$head "$who wanted tone" {*}$extra]\n[tone_lines $wanted_dbm 0]
        foreach hz $blockers {
            set tag [string map {. p} [format %.1f [expr {$hz/1e9}]]]
            lappend decks ${who}_blocker$tag [$head "$who blocker at $tag GHz" {*}$extra]\n[tone_lines $wanted_dbm $hz]
        }
    }
    foreach {name text} $decks {
        queue $name $text
    }
    run_queue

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
}

if {[catch fidelity message]} {
    puts stderr "fidelity bench $corner failed: [string map {= :} $message]"
    exit 1
}
