#!/usr/bin/env tclsh
# Model sweep plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gnuplot_head.tcl]
cd $root
set data [file join build model_sweeps]
file mkdir [file join doc img]

proc give_up {message} {
    puts "model_plots: error: $message"
    exit 1
}

proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ghz {text} {
    return [regsub {0$} [format %.4f $text] ""]
}

# Read a sweep file into its corner, its run, its marks and the labels of its blocks
proc read_sweep {kind} {
    global data
    set path [file join $data $kind.txt]
    if {![file isfile $path]} { give_up "$path is missing, so run make $kind first" }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    if {![regexp "^# $kind (\\w+)\$" [lindex $lines 0] -> corner]} { give_up "$path does not begin with its sweep and corner" }
    if {![regexp {^# run (.+)$} [lindex $lines 1] -> command]} { give_up "$path does not name its run" }
    set marks {}
    set blocks {}
    set rows 0
    foreach line [lrange $lines 2 end] {
        if {$line eq ""} continue
        if {[regexp {^# p1db (\S+) (\S+)(?: (\S+))?$} $line -> frequency power gain]} {
            lappend marks [list $frequency $power $gain]
        } elseif {[regexp {^# (.+):} $line -> label]} {
            if {[llength $blocks] > 0 && $rows == 0} { give_up "$path has an empty block before '$line'" }
            lappend blocks $label
            set rows 0
        } elseif {[llength $blocks] > 0 && [llength $line] >= 2 && [is_number [lindex $line 0]] && [is_number [lindex $line 1]]} {
            incr rows
        } else {
            give_up "cannot read the line '$line' of $path"
        }
    }
    if {[llength $blocks] == 0 || $rows == 0} { give_up "$path holds no data" }
    return [list $path $corner $command $marks $blocks]
}

# Write a gnuplot script and run it
proc plot {name title xlabel ylabel key parts {extra {}}} {
    global data
    set script [file join $data $name.gp]
    set handle [open $script w]
    gnuplot_head $handle $name $title $xlabel $ylabel $key
    puts -nonewline $handle $extra
    puts $handle "plot [join $parts ", \\\n    "]"
    close $handle
    puts "plotting doc/img/$name.png"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete doc/img/$name.png
        give_up "gnuplot failed on $script: $message"
    }
}

# Plot the gain against input power, one line a frequency, with P1dB marked
lassign [read_sweep compression] path corner command marks blocks
if {[llength $marks] != [llength $blocks]} { give_up "$path has [llength $marks] P1dB lines for [llength $blocks] frequencies" }
set parts {}
set points ""
set index 0
foreach mark $marks {
    lassign $mark frequency power gain
    if {[is_number $power]} {
        set caption [format "%s GHz, P1dB %.2f dBm" [ghz $frequency] $power]
        append points "$power $gain\n"
    } else {
        set caption "[ghz $frequency] GHz, no P1dB"
    }
    lappend parts "'$path' index $index using 1:2 with linespoints pointtype 7 pointsize 0.4 title '$caption'"
    incr index
}
set extra ""
if {$points ne ""} {
    set extra "\$marks << EOD\n${points}EOD\n"
    lappend parts "\$marks using 1:2 with points pointtype 6 pointsize 2 linecolor 'black' title 'P1dB'"
}
plot compression "Gain against input power (model, $corner card, $command)" \
    "available input power (dBm)" "gain over half the source EMF (dB)" "bottom left" $parts $extra

# Plot the intercept against tone power, one line a tone pair
lassign [read_sweep iip3] path corner command marks blocks
set parts {}
set index 0
foreach label $blocks {
    if {![regexp {^pair (\S+) (\S+) GHz} $label -> lower upper]} { give_up "cannot read the tone pair '$label' of $path" }
    lappend parts "'$path' index $index using 1:2 with linespoints pointtype 7 pointsize 0.6 title '[ghz $lower] and [ghz $upper] GHz'"
    incr index
}
plot iip3 "Two-tone IIP3 against tone power (model, $corner card, $command)" \
    "available power of each tone (dBm)" "IIP3, lower of the two sides (dBm)" "bottom left" $parts
puts "model plots done"
