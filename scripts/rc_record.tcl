#!/usr/bin/env tclsh
# Record of the rc extraction against the capacitance-only one
#
# usage: tclsh scripts/rc_record.tcl PATH_LOG CAPACITANCE_LOG RC_LOG OUTPUT

proc fail {message} {
    puts stderr "rc_record: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures of the bench lines "BENCH CORNER: name=value, ..."
proc figures {path} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(\w+) (\w+): (\w+=.*)$} $line -> bench corner list]} continue
        foreach pair [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name figure]} {
                dict set found $bench $corner $name $figure
            }
        }
    }
    return $found
}

if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/rc_record.tcl PATH_LOG CAPACITANCE_LOG RC_LOG OUTPUT"
}
lassign $argv path_log capacitance_log rc_log output_path

# Take the table from the path resistance log
set table {}
set inside 0
foreach line [split [read_text $path_log] \n] {
    if {[string match "device *" $line]} { set inside 1 }
    if {$inside && [string trim $line] eq ""} break
    if {$inside} { lappend table $line }
}
if {[llength $table] < 2} { fail "$path_log holds no path resistance table" }

# Pair the figures of the two netlists
set capacitance [figures $capacitance_log]
set rc [figures $rc_log]
set rows {}
foreach {bench corner name} {noise slow_hot nf_max_db ac tt balance_max_db} {
    foreach source [list $capacitance $rc] log [list $capacitance_log $rc_log] {
        if {![dict exists $source $bench $corner $name]} { fail "$log has no $name of $bench at $corner" }
    }
    set before [dict get $capacitance $bench $corner $name]
    set after [dict get $rc $bench $corner $name]
    lappend rows [format "%-16s %-9s %16s %10s %+11.4f" $name $corner $before $after [expr {$after - $before}]]
}

# Write the record
set handle [open $output_path w]
puts $handle "Velqa core, capacitance-only extraction against wiring resistance"
puts $handle ""
puts $handle "The rc netlist is the merged capacitance-only netlist with one series resistor"
puts $handle "on the drain, gate and source of every merged RF device, so the RF model keeps"
puts $handle "its own gate resistance. Each resistor is the path resistance of that net in"
puts $handle "the rc extraction, with the label node grounded and 1 A shared equally by the"
puts $handle "device's finger nodes. It is the mean finger-node voltage (power-equivalent,"
puts $handle "R/3 for a uniform line). The least and most columns give the lowest and"
puts $handle "highest finger-node voltage of the same solve."
puts $handle ""
puts $handle "Path resistance"
puts $handle ""
foreach line $table { puts $handle $line }
puts $handle ""
puts $handle "Figures, noise at slow_hot and ac at tt, no mismatch samples"
puts $handle ""
puts $handle [format "%-16s %-9s %16s %10s %11s" figure corner capacitance_only rc difference]
foreach row $rows { puts $handle $row }
close $handle
puts "wrote $output_path"
