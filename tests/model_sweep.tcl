#!/usr/bin/env tclsh
# Model sweep tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts model_sweep.tcl]
set cases [file join $here cases model_sweep]
set work [file join $root build tests model_sweep]

source [file join $here tally.tcl]
source $script

file delete -force $work
file mkdir $work

# Give ngspice one thread and no user start-up file
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
set env(SPICE_USERINIT_DIR) $work

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc close_to {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Set up a memoryless cubic a1 x - a3 x^3 with its intercept at 5 dBm
set a1 8.8
set iip3_dbm 5.0
set amplitude_ip3 [expr {[fit::dbm_to_emf $iip3_dbm] / 2.0}]
set a3 [expr {4.0 * $a1 / (3.0 * $amplitude_ip3 ** 2)}]
set p1db_exact [expr {$iip3_dbm + 10.0 * log10(1.0 - pow(10.0, -0.05))}]

# Find P1dB of the cubic from 1 dB steps
puts "case cubic_p1db"
set table {}
for {set dbm -40} {$dbm <= 0} {incr dbm} {
    set amplitude [expr {[fit::dbm_to_emf $dbm] / 2.0}]
    set fundamental [expr {$a1 * $amplitude - 0.75 * $a3 * $amplitude ** 3}]
    lappend table [list $dbm [expr {20.0 * log10($fundamental / $amplitude)}]]
}
set problems {}
set point [sweep::p1db $table]
if {![close_to $point $p1db_exact 0.005]} { lappend problems "P1dB $point dBm, expected [format %.3f $p1db_exact]" }
if {abs($p1db_exact - ($iip3_dbm - 9.64)) > 0.01} { lappend problems "closed form $p1db_exact is not IIP3 - 9.64 dB" }
tally::record cubic_p1db $problems

# Find the intercept of the cubic from its two-tone products at -40 dBm
puts "case cubic_intercept"
set emf [fit::dbm_to_emf -40]
set amplitude [expr {$emf / 2.0}]
set fundamental [expr {$a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3}]
set product [expr {0.75 * $a3 * $amplitude ** 3}]
set tone_dbm [fit::emf_to_dbm $emf]
set result [fit::two_tone_intercept $tone_dbm [sweep::to_db $fundamental] [sweep::to_db $product] \
    [sweep::to_db $fundamental] [sweep::to_db $product]]
set problems {}
if {![close_to $tone_dbm -40.0 1e-9]} { lappend problems "tone power $tone_dbm dBm, expected -40" }
if {![close_to [dict get $result iip3] $iip3_dbm 0.01]} { lappend problems "IIP3 [dict get $result iip3] dBm, expected $iip3_dbm" }
tally::record cubic_intercept $problems

# Take the lower side whichever it is
puts "case intercept_lower_side"
set problems {}
set upper_worse [fit::two_tone_intercept -30 -20 -80 -20 -70]
set lower_worse [fit::two_tone_intercept -30 -20 -70 -20 -80]
if {[dict get $upper_worse iip3] != -5.0} { lappend problems "upper side worse gives [dict get $upper_worse iip3], expected -5" }
if {[dict get $lower_worse iip3] != -5.0} { lappend problems "lower side worse gives [dict get $lower_worse iip3], expected -5" }
if {[dict get $upper_worse low] != 0.0} { lappend problems "lower side [dict get $upper_worse low], expected 0" }
tally::record intercept_lower_side $problems

# Report no P1dB for a table that falls less than 1 dB
puts "case no_compression"
set table {}
for {set dbm -40} {$dbm <= 0} {incr dbm} {
    lappend table [list $dbm [expr {18.9 - 0.9 * ($dbm + 40) / 40.0}]]
}
set problems {}
set point [sweep::p1db $table]
if {$point ne ""} { lappend problems "reported P1dB '$point'" }
tally::record no_compression $problems

# Refuse gain tables that cannot be read
foreach {name table} {
    table_one_row {{-40 18.9}}
    table_garbled {{-40 18.9} {-39 18,8} {-38 17.0}}
    table_falling_power {{-40 18.9} {-41 18.8} {-42 17.0}}
} {
    puts "case $name"
    set problems {}
    if {![catch {sweep::p1db $table} point]} { lappend problems "gave '$point' where it must fail" }
    tally::record $name $problems
}

# Take whole cycles of every tone and product
puts "case whole_windows"
set problems {}
foreach {frequencies minimum expected} {
    {2.4e9} 20e-9 20e-9
    {2.4835e9} 20e-9 2.01328769881e-08
    {2.38e9 2.40e9 2.42e9 2.44e9} 20e-9 50e-9
    {2.4435e9 2.4635e9 2.4835e9 2.5035e9} 20e-9 2e-6
} {
    set window [sweep::window $frequencies $minimum]
    if {abs($window - $expected) > 1e-6 * $expected} { lappend problems "$frequencies gives $window s, expected $expected s" }
}
if {![catch {sweep::window {2.4e9 2.4000000005e9} 20e-9}]} { lappend problems "took a tone that is not whole Hz" }
tally::record whole_windows $problems

# Find each corner's card and refuse the others
foreach {name library corner good} {
    card_tt cards.lib tt 1
    card_continued cards.lib slow_cold 1
    card_absent_section cards.lib slow_hot 0
    card_other_model cards.lib fast_hot 0
    card_open_section cards_open.lib tt 0
    card_missing_library no_such.lib tt 0
} {
    puts "case $name"
    set failed [catch {sweep::check_card [file join $cases $library] $corner} message]
    set problems {}
    if {$good && $failed} { lappend problems "refused: $message" }
    if {!$good && !$failed} { lappend problems "accepted where it must fail" }
    tally::record $name $problems
}

# Read the four integrals of a good ngspice output
puts "case measures_good"
set names {out_c out_s emf_c emf_s}
set problems {}
if {[catch {sweep::read_measures [read_case measures_good.log] $names 1e-08 3.00819672131e-08} found]} {
    lappend problems "refused: $found"
} elseif {![close_to [dict get $found out_s] 5.50309e-09 1e-15]} {
    lappend problems "out_s [dict get $found out_s], expected 5.50309e-09"
}
tally::record measures_good $problems

# Refuse missing, failed and garbled ngspice output
foreach {name file from to} {
    measures_failed measures_failed.log 1e-08 3.00819672131e-08
    measures_outside measures_outside.log 1e-08 3.00819672131e-08
    measures_garbled measures_garbled.log 1e-08 3.00819672131e-08
    measures_short measures_short.log 1e-08 3.00819672131e-08
    measures_no_section measures_no_section.log 1e-08 3.00819672131e-08
    measures_other_window measures_good.log 1e-08 5e-08
    measures_empty {} 1e-08 3.00819672131e-08
} {
    puts "case $name"
    set output [expr {$file eq "" ? "" : [read_case $file]}]
    set problems {}
    if {![catch {sweep::read_measures $output $names $from $to} found]} { lappend problems "read $found where it must fail" }
    tally::record $name $problems
}

# Measure a known sine in ngspice, then a window past the end of the run
foreach {name window_end good} {
    ngspice_sine {} 1
    ngspice_window_past_end 60e-9 0
} {
    puts "case $name"
    set frequency 2.4835e9
    set window [sweep::window [list $frequency] 20e-9]
    lassign [sweep::timing $window] tran from to
    if {$window_end ne ""} { set to $window_end }
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "Known sine into a divider"
    puts $handle "vsource emf 0 sin(0 1 $frequency)"
    puts $handle "rsource emf rfin 50"
    puts $handle "rload rfin 0 50"
    puts $handle ".control\nset num_threads=1\n$tran[sweep::fundamental v(rfin) $frequency out $from $to].endc\n.end"
    close $handle
    set problems {}
    if {[catch {sweep::simulate $deck {out_c out_s} $from $to} found]} {
        if {$good} { lappend problems "refused: $found" }
    } elseif {!$good} {
        lappend problems "read $found where it must fail"
    } else {
        set measured [sweep::amplitude [dict get $found out_c] [dict get $found out_s] $window]
        if {![close_to $measured 0.5 1e-4]} { lappend problems "amplitude $measured V, expected 0.5 V" }
    }
    tally::record $name $problems
}

# Stop the script on a corner that the library does not hold, printing no figure
foreach {name arguments} {
    script_unknown_corner {compression no_such_corner}
    script_unknown_sweep {sideways tt}
} {
    puts "case $name"
    lassign [tally::run $script {*}$arguments] code values output
    set problems {}
    if {![string is integer -strict $code]} {
        lappend problems "the script did not run: $code"
    } elseif {$code == 0} {
        lappend problems "exit 0 where it must fail"
    }
    if {[dict size $values] > 0} { lappend problems "printed [join [dict keys $values] {, }]" }
    tally::record $name $problems [split $output \n]
}

tally::finish
