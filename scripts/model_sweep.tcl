#!/usr/bin/env tclsh
# Model compression and intercept sweeps

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source_ohms 50.0
    variable supply 1.2
    variable settle 10e-9
    variable shortest_window 20e-9

    # Keep the steps at 1 ps, because 4 ps puts 0.06 dB of error on the
    # third-order products at -40 dBm.
    variable longest_step 1e-12

    variable compression_frequencies {2.400e9 2.44e9 2.4835e9}
    variable compression_powers {}
    for {set power -40} {$power <= 0} {incr power} { lappend compression_powers $power }

    variable spacing 20e6
    variable lower_tones {2.400e9 2.42e9 2.44e9 2.4635e9}
    variable tone_powers {-40 -35 -30 -25 -20 -15}
}

# Print a line at once, so that a record shows how far a run came
proc sweep::report {message} {
    puts $message
    flush stdout
}

# Accept a plain decimal number only, never nan or inf
proc sweep::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc sweep::read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Arithmetic

# Amplitude from the cos and sin integrals over a whole-cycle window
proc sweep::amplitude {cos_part sin_part window} {
    return [expr {2.0 * hypot($cos_part, $sin_part) / $window}]
}

# Level of an amplitude in dB
proc sweep::to_db {amplitude} {
    if {$amplitude <= 0} { error "amplitude $amplitude has no level in dB" }
    return [expr {20.0 * log10($amplitude)}]
}

# Input power where the gain has fallen 1 dB below its first row, or empty
proc sweep::p1db {table} {
    if {[llength $table] < 2} { error "a gain table needs two rows at least, found [llength $table]" }
    set previous ""
    foreach row $table {
        if {[llength $row] != 2 || ![is_number [lindex $row 0]] || ![is_number [lindex $row 1]]} {
            error "gain table row '$row' is not an input power and a gain"
        }
        if {$previous ne "" && [lindex $row 0] <= [lindex $previous 0]} {
            error "gain table input powers do not rise at '$row'"
        }
        set previous $row
    }

    # Interpolate the gain as a voltage ratio against the input power in mW,
    # in which the gain of a cubic falls on a straight line.
    set reference [lindex $table 0 1]
    set target [expr {pow(10.0, -1.0 / 20.0)}]
    set previous [lindex $table 0]
    foreach row [lrange $table 1 end] {
        lassign $previous power_before gain_before
        lassign $row power gain
        if {$gain <= $reference - 1.0} {
            set ratio_before [expr {pow(10.0, ($gain_before - $reference) / 20.0)}]
            set ratio [expr {pow(10.0, ($gain - $reference) / 20.0)}]
            set mw_before [expr {pow(10.0, $power_before / 10.0)}]
            set mw [expr {pow(10.0, $power / 10.0)}]
            set mw_point [expr {$mw_before + ($target - $ratio_before) * ($mw - $mw_before) / ($ratio - $ratio_before)}]
            return [expr {10.0 * log10($mw_point)}]
        }
        set previous $row
    }
    return ""
}

# Shortest window of whole cycles of every frequency, repeated up to the minimum
# The tones are integers in Hz, so their greatest common divisor gives the window.
proc sweep::window {frequencies minimum} {
    set divisor 0
    foreach frequency $frequencies {
        set hertz [expr {round($frequency)}]
        if {$hertz <= 0 || abs($frequency - $hertz) > 1e-3} { error "frequency $frequency is not a whole number of Hz" }
        set other $divisor
        set divisor $hertz
        while {$other != 0} { lassign [list $other [expr {$divisor % $other}]] divisor other }
    }
    set base [expr {1.0 / $divisor}]
    return [expr {ceil($minimum / $base - 1e-9) * $base}]
}

# Model card

# Check that the library holds a closed section for the corner with the model card
proc sweep::check_card {library corner} {
    set sections {}
    set open ""
    set has_card 0
    set number 0
    foreach line [split [read_text $library] \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .lib {
                if {[llength $words] != 2} continue
                if {$open ne ""} { error "$library line $number opens [lindex $words 1] inside section $open" }
                set open [lindex $words 1]
                set has_card 0
            }
            .endl {
                if {$open eq ""} { error "$library line $number closes a section that is not open" }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    error "$library line $number closes [lindex $words 1] inside section $open"
                }
                if {$open eq [string tolower $corner]} {
                    if {!$has_card} { error "section $corner of $library holds no .model velqa velqa_lna card" }
                    return
                }
                lappend sections $open
                set open ""
            }
            .model {
                if {$open ne "" && [lrange $words 1 2] eq {velqa velqa_lna}} { set has_card 1 }
            }
        }
    }
    if {$open ne ""} { error "section $open of $library is not closed" }
    if {[llength $sections] == 0} { error "$library holds no sections" }
    error "$library has no section $corner (sections: [join $sections {, }])"
}

# ngspice

# Read the named measurements, each with its window, from ngspice's output
# A failed meas leaves no line or a window of nan, and a later print of the same
# name would show an old value, so only the meas lines themselves are read.
proc sweep::read_measures {output names from to} {
    if {[string trim $output] eq ""} { error "ngspice printed nothing" }
    set found [dict create]
    foreach line [split $output \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^error|^warning from checkvalid|failed!$|fatal|aborted} $trimmed]} {
            error "ngspice: $trimmed"
        }
        set name [lindex [split $trimmed " ="] 0]
        if {$name ni $names} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)$} $trimmed -> name value start end]} {
            error "cannot read the ngspice line '$trimmed'"
        }
        if {[dict exists $found $name]} { error "ngspice printed $name twice" }
        foreach number [list $value $start $end] {
            if {![is_number $number]} { error "cannot read the number $number in '$trimmed'" }
        }
        if {abs($start - $from) > 1e-5 * abs($from) + 1e-15 || abs($end - $to) > 1e-5 * abs($to) + 1e-15} {
            error "$name was measured from $start to $end, not from $from to $to"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "ngspice printed no $name" }
    }
    return $found
}

# Run one deck and give its measurements
proc sweep::simulate {deck names from to} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {$status != 0} {
        set last [lrange [split [string trim $output] \n] end-4 end]
        error "ngspice failed on $deck: [join $last { / }] (log in $log)"
    }
    if {[catch {read_measures $output $names $from $to} measured]} {
        error "$measured (deck $deck, log in $log)"
    }
    return $measured
}

# Check that the measured source fundamental is the one that was set
proc sweep::check_source {measured wanted} {
    if {$measured <= 0} { error "the source fundamental measured $measured" }
    set offset [expr {20.0 * log10($measured / $wanted)}]
    if {abs($offset) > 0.01} {
        error [format "the source fundamental is %.3f dB off its setting, so the window is not whole cycles" $offset]
    }
}

# Decks

# Name parts for a frequency and a power, as in 2483p5mhz and m40dbm
proc sweep::label {frequency} {
    return "[string map {. p} [format %g [expr {$frequency / 1e6}]]]mhz"
}

proc sweep::power_label {dbm} {
    return [expr {$dbm < 0 ? "m[expr {-$dbm}]" : $dbm}]
}

# Circuit around the model, driven from the given source lines
proc sweep::circuit {title corner sources} {
    variable root
    variable source_ohms
    variable supply
    set library [file join $root model velqa_lna.lib]
    set osdi [file join $root build model velqa_lna.osdi]
    return [string cat "$title\n" \
        ".lib $library $corner\n\n" \
        "* source\n" $sources "rsource emf rfin $source_ohms\n\n" \
        "* model with supply and reference, powered up\n" \
        "n1 rfin outp outn pd iref vdd 0 velqa\n" \
        "vdd vdd 0 $supply\n" \
        "vpd pd 0 0\n" \
        "iref 0 iref 50u\n\n" \
        ".control\nset num_threads=1\npre_osdi $osdi\n.endc\n\n"]
}

# Lines that integrate a signal against cos and sin of one frequency
proc sweep::fundamental {signal frequency prefix from to} {
    set w [format %.12g [expr {2.0 * acos(-1) * $frequency}]]
    return [string cat \
        "let part_cos = $signal*cos($w*time)\n" \
        "let part_sin = $signal*sin($w*time)\n" \
        "meas tran ${prefix}_c integ part_cos from=$from to=$to\n" \
        "meas tran ${prefix}_s integ part_sin from=$from to=$to\n"]
}

# Transient lines for a window after settling, with whole steps in the window
proc sweep::timing {window} {
    variable settle
    variable longest_step
    set steps [expr {int(ceil($window / $longest_step - 1e-9))}]
    set step [format %.12g [expr {$window / $steps}]]
    set from [format %.12g $settle]
    set to [format %.12g [expr {$settle + $window}]]
    return [list "tran $step $to 0 $step\n" $from $to]
}

# Write a deck or a data file
proc sweep::write_deck {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Sweeps

# Clear the previous run's decks and data, so that no stale data is left for the plots
proc sweep::prepare {kind} {
    set work [file join build model_sweeps]
    file delete -force [file join $work $kind] [file join $work $kind.txt]
    file mkdir [file join $work $kind]

    # Keep a user's start-up file out of the runs
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set ::env(SPICE_USERINIT_DIR) [file normalize $work]
    return $work
}

# Command that makes a run, for the records and the plot titles
proc sweep::make_command {kind corner} {
    return [expr {$corner eq "tt" ? "make $kind" : "make $kind CORNER=$corner"}]
}

# Gain against input power at each frequency, then P1dB
proc sweep::compression {corner} {
    variable shortest_window
    variable compression_frequencies
    variable compression_powers
    set work [prepare compression]

    report "Compression of the Velqa model, $corner card"
    report [format "%-16s %-12s %s" "frequency (GHz)" "input (dBm)" "gain (dB)"]
    set tables [dict create]
    foreach frequency $compression_frequencies {
        set window [window [list $frequency] $shortest_window]
        lassign [timing $window] tran from to
        set table {}
        foreach dbm $compression_powers {
            set emf [fit::dbm_to_emf $dbm]
            set deck [file join $work compression "[label $frequency]_[power_label $dbm]dbm.sp"]
            set sources [format "vsource emf 0 sin(0 %.12g %.12g)\n" $emf $frequency]
            write_deck $deck [string cat \
                [circuit "Velqa model compression, [format %.4f [expr {$frequency / 1e9}]] GHz at $dbm dBm, $corner card" $corner $sources] \
                ".control\n" $tran \
                "let vdm = v(outp) - v(outn)\n" \
                [fundamental vdm $frequency out $from $to] \
                [fundamental v(emf) $frequency emf $from $to] \
                ".endc\n.end\n"]
            set measured [simulate $deck {out_c out_s emf_c emf_s} $from $to]
            dict with measured {
                set out [amplitude $out_c $out_s $window]
                set source [amplitude $emf_c $emf_s $window]
            }
            check_source $source $emf
            set gain [expr {[to_db $out] - [to_db [expr {$source / 2.0}]]}]
            lappend table [list $dbm $gain]
            report [format "%-16.4f %-12d %.3f" [expr {$frequency / 1e9}] $dbm $gain]
        }
        dict set tables $frequency $table
    }

    # Find P1dB at each frequency
    report "Input P1dB, dBm"
    set missing 0
    set lines [list "# compression $corner" "# run [make_command compression $corner]"]
    foreach frequency $compression_frequencies {
        set table [dict get $tables $frequency]
        set point [p1db $table]
        set ghz [format %.4f [expr {$frequency / 1e9}]]
        if {$point eq ""} {
            set fall [expr {[lindex $table 0 1] - [lindex $table end 1]}]
            report [format "P1dB at %s GHz: none, the gain falls %.3f dB up to %d dBm" $ghz $fall [lindex $table end 0]]
            lappend lines "# p1db $ghz none"
            set missing 1
        } else {
            report [format "p1db_%s = %.2f" [label $frequency] $point]
            lappend lines [format "# p1db %s %.4f %.4f" $ghz $point [expr {[lindex $table 0 1] - 1.0}]]
        }
    }

    # Write one block a frequency for gnuplot
    foreach frequency $compression_frequencies {
        lappend lines "" "" [format "# %.4f GHz: input dBm, gain dB" [expr {$frequency / 1e9}]]
        foreach row [dict get $tables $frequency] {
            lappend lines [format "%d %.4f" {*}$row]
        }
    }
    write_deck [file join $work compression.txt] "[join $lines \n]\n"
    report "data in [file join $work compression.txt]"
    return [expr {$missing ? 1 : 0}]
}

# Intercept of each tone pair at each tone power
proc sweep::iip3 {corner} {
    variable shortest_window
    variable spacing
    variable lower_tones
    variable tone_powers
    set work [prepare iip3]

    report "Two-tone intercept of the Velqa model, $corner card, tones [format %g [expr {$spacing / 1e6}]] MHz apart"
    report [format "%-14s %-11s %-10s %-12s %-13s %-9s %-10s %s" "lower (GHz)" "tone (dBm)" "fund (dB)" "im3 low (dB)" "im3 high (dB)" "low (dBm)" "high (dBm)" "iip3 (dBm)"]
    set figures {}
    set lines [list "# iip3 $corner" "# run [make_command iip3 $corner]"]
    foreach lower $lower_tones {
        set upper [expr {$lower + $spacing}]
        set frequencies [list [expr {$lower - $spacing}] $lower $upper [expr {$upper + $spacing}]]
        set window [window $frequencies $shortest_window]
        lassign [timing $window] tran from to
        lappend lines "" "" [format "# pair %.4f %.4f GHz: tone dBm, iip3 dBm, low side dBm, high side dBm" [expr {$lower / 1e9}] [expr {$upper / 1e9}]]
        foreach dbm $tone_powers {
            set emf [fit::dbm_to_emf $dbm]
            set deck [file join $work iip3 "[label $lower]_[power_label $dbm]dbm.sp"]
            set sources [string cat \
                [format "vlower emf middle sin(0 %.12g %.12g)\n" $emf $lower] \
                [format "vupper middle 0 sin(0 %.12g %.12g)\n" $emf $upper]]
            set measure ""
            set names {emf_c emf_s}
            foreach frequency $frequencies index {0 1 2 3} {
                append measure [fundamental vdm $frequency out$index $from $to]
                lappend names out${index}_c out${index}_s
            }
            write_deck $deck [string cat \
                [circuit "Velqa model two tones, [format %.4f [expr {$lower / 1e9}]] and [format %.4f [expr {$upper / 1e9}]] GHz at $dbm dBm each, $corner card" $corner $sources] \
                ".control\n" $tran \
                "let vdm = v(outp) - v(outn)\n" \
                $measure \
                [fundamental v(emf) $lower emf $from $to] \
                ".endc\n.end\n"]
            set measured [simulate $deck $names $from $to]
            set levels {}
            foreach index {0 1 2 3} {
                set out [amplitude [dict get $measured out${index}_c] [dict get $measured out${index}_s] $window]
                lappend levels [to_db $out]
            }
            set source [amplitude [dict get $measured emf_c] [dict get $measured emf_s] $window]
            check_source $source $emf
            set tone_dbm [fit::emf_to_dbm $source]
            lassign $levels im3_low fund_low fund_high im3_high
            set result [fit::two_tone_intercept $tone_dbm $fund_low $im3_low $fund_high $im3_high]
            dict with result {}
            report [format "%-14.4f %-11d %-10.3f %-12.3f %-13.3f %-9.2f %-10.2f %.2f" \
                [expr {$lower / 1e9}] $dbm $fund_low $im3_low $im3_high $low $high $iip3]
            lappend figures [format "iip3_%s_%sdbm = %.2f" [label $lower] [power_label $dbm] $iip3]
            lappend lines [format "%d %.4f %.4f %.4f" $dbm $iip3 $low $high]
        }
    }
    foreach figure $figures { report $figure }
    write_deck [file join $work iip3.txt] "[join $lines \n]\n"
    report "data in [file join $work iip3.txt]"
    return 0
}

# Check the card and the compiled model, then sweep from the top of the project
proc sweep::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || [lindex $arguments 0] ni {compression iip3}} {
        error "usage: tclsh scripts/model_sweep.tcl compression|iip3 ?CORNER?"
    }
    lassign $arguments kind corner
    if {$corner eq ""} { set corner tt }
    if {![regexp {^\w+$} $corner]} { error "corner '$corner' is not a section name" }

    cd $root
    check_card [file join model velqa_lna.lib] $corner
    set osdi [file join build model velqa_lna.osdi]
    if {![file isfile $osdi]} { error "$osdi is missing, so run make model first" }
    return [$kind $corner]
}

# Sweep only when run as a script, so that the tests can source the procs
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sweep::main $argv} result]} {
        puts "model_sweep: error: $result"
        exit 1
    }
    exit $result
}
