#!/usr/bin/env tclsh
# Path resistance of the merged RF devices
#
# usage: tclsh scripts/path_resistance.tcl RC_EXTRACTED MERGED OUTPUT

proc fail {message} {
    puts stderr "path_resistance: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { fail "$path is empty" }

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Value with an engineering suffix, in SI units
proc value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        return ""
    }
    if {![string is double -strict $number]} { return "" }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * $scale([string tolower $suffix])}]
}

# Parameters of a device line as a dict, names in lower case
proc parameters {words} {
    set found [dict create]
    foreach word $words {
        if {[regexp {^([^=]+)=(.+)$} $word -> name setting]} {
            dict set found [string tolower $name] $setting
        }
    }
    return $found
}

proc is_rf_device {words} {
    if {[llength $words] < 6 || [string index [lindex $words 0] 0] ni {X x}} { return 0 }
    if {[lindex $words 5] ne "sg13_lv_nmos"} { return 0 }
    set setting [parameters [lrange $words 6 end]]
    return [expr {[dict exists $setting rfmode] && [dict get $setting rfmode] == 1}]
}

# Net of an extracted node: the name before its first "__"
proc net_of {node} {
    set cut [string first __ $node]
    if {$cut < 0} { return $node }
    return [string range $node 0 [expr {$cut - 1}]]
}

# RF transistor key as merge_fingers.tcl forms it
proc key {drain gate source bulk} {
    return [list $gate $bulk {*}[lsort [list $drain $source]]]
}

# Node voltages of a net with its label grounded, for a dict of node currents
proc node_voltages {net resistors currents} {
    set label $net
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor name first second
        dict lappend neighbours $first $second
        dict lappend neighbours $second $first
    }
    if {![dict exists $neighbours $label]} {
        fail "the net $net has no label node $label in the rc netlist"
    }

    # keep the part of the network that reaches the label
    set reached [dict create $label 1]
    set queue [list $label]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    dict for {node current} $currents {
        if {![dict exists $reached $node]} {
            fail "the finger node $node is not connected to the label node $label"
        }
    }

    # number the unknowns, the label being ground
    set index [dict create]
    set count 0
    foreach node [dict keys $reached] {
        if {$node eq $label} continue
        dict set index $node $count
        incr count
    }

    # stamp the conductances and the currents
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    foreach resistor $resistors {
        lassign $resistor name first second resistance
        if {![dict exists $reached $first] || $first eq $second} continue
        set conductance [expr {1.0 / $resistance}]
        set a [expr {$first eq $label ? -1 : [dict get $index $first]}]
        set b [expr {$second eq $label ? -1 : [dict get $index $second]}]
        if {$a >= 0} { lset matrix $a $a [expr {[lindex $matrix $a $a] + $conductance}] }
        if {$b >= 0} { lset matrix $b $b [expr {[lindex $matrix $b $b] + $conductance}] }
        if {$a >= 0 && $b >= 0} {
            lset matrix $a $b [expr {[lindex $matrix $a $b] - $conductance}]
            lset matrix $b $a [expr {[lindex $matrix $b $a] - $conductance}]
        }
    }
    set right [lrepeat $count 0.0]
    dict for {node current} $currents {
        if {$node eq $label} continue
        set i [dict get $index $node]
        lset right $i [expr {[lindex $right $i] + $current}]
    }

    # Eliminate without pivoting. A grounded resistor network gives a
    # diagonally dominant matrix, so this is stable and keeps its zeros.
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set pivot_row [lindex $matrix $pivot]
        set diagonal [lindex $pivot_row $pivot]
        for {set i [expr {$pivot + 1}]} {$i < $count} {incr i} {
            set entry [lindex $matrix $i $pivot]
            if {$entry == 0.0} continue
            set factor [expr {$entry / $diagonal}]
            set current_row [lindex $matrix $i]
            for {set j $pivot} {$j < $count} {incr j} {
                set upper [lindex $pivot_row $j]
                if {$upper != 0.0} { lset current_row $j [expr {[lindex $current_row $j] - $factor * $upper}] }
            }
            lset matrix $i $current_row
            lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $pivot]}]
        }
    }

    # substitute back
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $matrix $i]
        set sum [lindex $right $i]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set entry [lindex $row $k]
            if {$entry != 0.0} { set sum [expr {$sum - $entry * [lindex $solution $k]}] }
        }
        lset solution $i [expr {$sum / [lindex $row $i]}]
    }

    set voltages [dict create]
    dict for {node current} $currents {
        dict set voltages $node [expr {$node eq $label ? 0.0 : [lindex $solution [dict get $index $node]]}]
    }
    return $voltages
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/path_resistance.tcl RC_EXTRACTED MERGED OUTPUT"
}
lassign $argv rc_path merged_path output_path
file delete -force $output_path

# Read the resistors and RF fingers of the rc extraction
puts "reading $rc_path"
set networks [dict create]
set groups [dict create]
set resistor_count 0
foreach line [read_lines $rc_path] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    set first [lindex $words 0]
    if {[string index $first 0] in {* .}} continue

    if {[string index $first 0] in {R r}} {
        if {[string match -nocase rfloat* $first] && [lindex $words 2] eq "0"} continue
        if {[llength $words] != 4} { fail "cannot read the resistor line '$line'" }
        lassign $words name node_a node_b text
        set resistance [value $text]
        if {$resistance eq "" || $resistance <= 0.0} { fail "cannot read the resistor line '$line'" }
        set net [net_of $node_a]
        if {[net_of $node_b] ne $net} { fail "the resistor $name joins the nets $net and [net_of $node_b]" }
        dict lappend networks $net [list $name $node_a $node_b $resistance]
        incr resistor_count
        continue
    }

    if {[is_rf_device $words]} {
        set nodes [lrange $words 1 4]
        set nets [lmap node $nodes { net_of $node }]
        dict lappend groups [key {*}$nets] [list [lindex $words 0] $nodes $nets]
    }
}
puts "found $resistor_count wiring resistors on [dict size $networks] nets and [dict size $groups] RF finger groups"

# Find the merged RF devices and their finger groups
puts "reading $merged_path"
set merged_lines [read_lines $merged_path]
set devices {}
set used_names [dict create]
foreach line $merged_lines {
    foreach word [regexp -all -inline {\S+} $line] { dict set used_names [string tolower $word] 1 }
    set words [regexp -all -inline {\S+} $line]
    if {![is_rf_device $words]} continue
    set name [lindex $words 0]
    set nets [lrange $words 1 4]
    set device_key [key {*}$nets]
    if {![dict exists $groups $device_key]} {
        fail "$name on $device_key has no RF fingers in $rc_path"
    }
    set setting [parameters [lrange $words 6 end]]
    set count [llength [dict get $groups $device_key]]
    if {[dict exists $setting ng] && [dict get $setting ng] != $count} {
        fail "$name has [dict get $setting ng] fingers in $merged_path and $count in $rc_path"
    }
    lappend devices [list $name $nets $device_key]
}
if {[llength $devices] == 0} { fail "$merged_path has no merged RF device" }
foreach device_key [dict keys $groups] {
    if {[lsearch -exact -index 2 $devices $device_key] < 0} {
        fail "the RF fingers on $device_key in $rc_path have no device in $merged_path"
    }
}

# Solve each terminal network for its path resistance
set table {}
set series [dict create]
foreach device $devices {
    lassign $device name nets device_key
    set fingers [dict get $groups $device_key]
    foreach terminal {drain gate source} position {0 1 2} {
        set net [lindex $nets $position]

        # collect the finger nodes on this net, whichever way a finger faces
        set nodes {}
        foreach finger $fingers {
            lassign $finger finger_name finger_nodes finger_nets
            if {$terminal eq "gate"} {
                lappend nodes [lindex $finger_nodes 1]
                continue
            }
            foreach channel {0 2} {
                if {[lindex $finger_nets $channel] eq $net} { lappend nodes [lindex $finger_nodes $channel] }
            }
        }
        if {![dict exists $networks $net]} {
            fail "the net $net of $name has no wiring resistor in $rc_path"
        }

        # share 1 A equally over the fingers and average their node voltages
        set share [expr {1.0 / [llength $nodes]}]
        set currents [dict create]
        foreach node $nodes {
            if {![dict exists $currents $node]} { dict set currents $node 0.0 }
            dict set currents $node [expr {[dict get $currents $node] + $share}]
        }
        set voltages [node_voltages $net [dict get $networks $net] $currents]
        set finger_voltages [lmap node $nodes { dict get $voltages $node }]
        set path [expr {[tcl::mathop::+ {*}$finger_voltages] / [llength $nodes]}]
        set finger_voltages [lsort -real $finger_voltages]

        # name the inner node, adding the terminal where two terminals share a net
        set inner "${net}_$name"
        if {[llength [lsearch -all -exact [lrange $nets 0 2] $net]] > 1} { append inner _$terminal }
        foreach word [list $inner "rpath_$inner"] {
            if {[dict exists $used_names [string tolower $word]]} { fail "the name $word is already used in $merged_path" }
        }
        dict set series $name $terminal [list $inner $path]
        lappend table [list $name $terminal $net [llength $nodes] $path [lindex $finger_voltages 0] [lindex $finger_voltages end]]
        puts "solved $name $terminal on $net over [dict size $currents] finger nodes"
    }
}

# Print the table
puts ""
puts [format "%-8s %-8s %-12s %7s %10s %10s %10s" device terminal net fingers path_ohm least_ohm most_ohm]
foreach row $table {
    lassign $row name terminal net count path least most
    puts [format "%-8s %-8s %-12s %7d %10.4f %10.4f %10.4f" $name $terminal $net $count $path $least $most]
}
puts ""

# Write the merged netlist with a series resistor on every terminal
set temporary $output_path.partial
set handle [open $temporary w]
puts $handle "* Generated by scripts/path_resistance.tcl from $merged_path and $rc_path: extracted path resistance in series with each merged RF terminal"
foreach line $merged_lines {
    set words [regexp -all -inline {\S+} $line]
    if {![is_rf_device $words] || ![dict exists $series [lindex $words 0]]} {
        puts $handle $line
        continue
    }
    set name [lindex $words 0]
    set added {}
    foreach terminal {drain gate source} position {1 2 3} {
        lassign [dict get $series $name $terminal] inner path
        lappend added [format "Rpath_%s %s %s %.6g" $inner [lindex $words $position] $inner $path]
        lset words $position $inner
    }
    puts $handle [join $words]
    foreach resistor $added { puts $handle $resistor }
}
close $handle
file rename -force $temporary $output_path
puts "wrote $output_path"
