#!/usr/bin/env tclsh
# Noise split by device

namespace eval split {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable source_ohms 50.0
    variable frequency 2.44e9

    # Core nets that keep their names in the extracted netlist, besides the ports
    variable core_labels {g0 x0 x1 dump0 dump1}

    # Core transistors by gate, then drain and source in either order
    variable core_transistors {
        m0 g0 {x0 s0}
        m2 vcas {d0 x0}
        m2 seg_drain {d0 x0}
        m2 seg_dump {dump0 x0}
        m1 g1 {x1 s1}
        m3 vcas {d1 x1}
        m3 seg_drain {d1 x1}
        m3 seg_dump {dump1 x1}
    }

    # resistor chains by the labelled nets at their ends
    variable core_resistors {
        rd0 {d0 vdd}
        rd1 {d1 vdd}
        rdump0 {dump0 vdd}
        rdump1 {dump1 vdd}
        rb0 {g0 nbias}
        rb1 {nbias vb1}
    }

    # Inductor instances of lna by their terminal nets
    variable inductors {
        lg {in rfin}
        lg1 {g1 vb1}
        ls0 {s0 vss}
        ls1 {s1 vss}
        ld0 {d0 vdd}
        ld1 {d1 vdd}
    }

    # Sources that the kit's PSP model reports for each transistor
    variable psp_parts {
        idid channel
        ididedge channel
        igig induced_gate
        rgate gate_resistance
        rbulk substrate
        rwell substrate
        rjund substrate
        rjuns substrate
    }

    variable groups {m0 m1 m2 m3 rd0_rd1 rdump rb0 rb1 cin core_other lg lg1 ls0 ls1 ld0 ld1
        followers bias step rest}
    variable m0_parts {channel induced_gate gate_resistance substrate other}

    # Groups that must be found in the netlist and must make noise
    variable required {m0 m1 m2 m3 rd0 rd1 rb0 rb1 cin lg lg1 ls0 ls1 ld0 ld1 followers bias}
}

# Progress goes to stderr, which signoff also reads for figures, so no message
# may hold an equals sign.
proc split::report {message} {
    puts stderr "noise_split: [string map {= :} $message]"
}

proc split::give_up {message} {
    puts stderr "noise_split: error: [string map {= :} $message]"
    exit 1
}

proc split::starts_with {prefix text} {
    return [string equal -length [string length $prefix] $prefix $text]
}

proc split::read_text {path} {
    if {![file isfile $path]} { give_up "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { give_up "$path is empty" }
    return $text
}

# Netlist

# Join continuations, drop comments and control blocks, lower the case
proc split::statements {path} {
    set statements {}
    set in_control 0
    foreach line [split [read_text $path] \n] {
        set original [string trim $line]
        set line [string tolower $original]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string match .control* $line]} { set in_control 1; continue }
        if {[string match .endc* $line]} { set in_control 0; continue }
        if {$in_control} continue
        if {[regexp -nocase {^\.include\s+(.+)$} $original -> included]} {
            lappend statements [list .include [string trim $included {"'}]]
            continue
        }
        regsub {\s[$;].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} { give_up "$path begins with a continuation line" }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
        if {$line eq ".end"} break
    }
    return $statements
}

# The kit's model files hold no device of the design
proc split::in_kit {path} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
            && [starts_with [file normalize $::env(PDK_ROOT)]/ [file normalize $path]]} {
        return 1
    }
    return [string match */libs.tech/* $path]
}

# Split a statement into words, with expressions and params: taken out
proc split::words {statement} {
    regsub -all {\{[^{}]*\}} $statement {(e)} statement
    regsub -all {'[^']*'} $statement {(e)} statement
    regsub -all {\s*=\s*} $statement = statement
    set words {}
    foreach word [regexp -all -inline {\S+} $statement] {
        if {$word ne "params:"} { lappend words $word }
    }
    return $words
}

# Add the subcircuits and top-level elements of one file and what it includes
proc split::read_netlist {path} {
    variable subckts
    variable top
    variable files
    set path [file normalize $path]
    if {$path in $files} { give_up "$path is included twice" }
    lappend files $path
    set scope ""
    foreach statement [statements $path] {
        set words [words $statement]
        if {[lindex $words 0] eq ".include"} {
            set included [file join [file dirname $path] [lindex $words 1]]
            if {![in_kit $included]} {
                if {$scope ne ""} { give_up "$path includes $included inside subcircuit $scope" }
                read_netlist $included
            }
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$scope ne ""} { give_up "$path nests subcircuit [lindex $words 1] in $scope" }
            set scope [lindex $words 1]
            if {$scope eq "" || [dict exists $subckts $scope]} { give_up "$path defines subcircuit '$scope' again or without a name" }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} { lappend ports $word }
            }
            dict set subckts $scope [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$scope eq ""} { give_up "$path has .ends outside a subcircuit" }
            set scope ""
            continue
        }
        if {[string index $first 0] eq "."} continue
        if {![regexp {^[a-z]} $first]} { give_up "$path has an unreadable line: $statement" }

        # Nets and model of the element
        set plain {}
        foreach word $words {
            if {[string first = $word] < 0} { lappend plain $word }
        }
        if {[string index $first 0] eq "x"} {
            if {[llength $plain] < 3} { give_up "$path has an instance without nets: $statement" }
            set element [list $first [lrange $plain 1 end-1] [lindex $plain end]]
        } else {
            if {[llength $plain] < 3} { give_up "$path has an element without nets: $statement" }
            set element [list $first [lrange $plain 1 2] ""]
        }
        if {$scope eq ""} {
            lappend top $element
        } else {
            set elements [dict get $subckts $scope elements]
            lappend elements $element
            dict set subckts $scope elements $elements
        }
    }
    if {$scope ne ""} { give_up "$path ends inside subcircuit $scope" }
}

# Walk the hierarchy from the top, naming nets as ngspice does
proc split::flatten {path elements netmap ancestors} {
    variable subckts
    variable leaves
    variable instances
    variable primitives
    foreach element $elements {
        lassign $element name nets model
        set child [expr {$path eq "" ? $name : "$path.$name"}]
        set globals {}
        foreach net $nets {
            if {$net in {0 gnd}} {
                lappend globals 0
            } elseif {[dict exists $netmap $net]} {
                lappend globals [dict get $netmap $net]
            } else {
                lappend globals [expr {$path eq "" ? $net : "$path.$net"}]
            }
        }
        if {[string index $name 0] eq "x" && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $globals]} {
                give_up "$child has [llength $globals] nets where $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports global $globals { dict set inner $port $global }
            dict set instances $child subckt
            set level [dict create path $child subckt $model ports $ports globals $globals]
            flatten $child [dict get $subckts $model elements] $inner [linsert $ancestors end $level]
            continue
        }
        if {[string index $name 0] eq "x"} {
            dict set instances $child leaf
        } else {
            dict lappend primitives $path $name
        }
        dict set leaves $child [dict create name $name model $model globals $globals ancestors $ancestors]
    }
}

# A net as seen inside one instance: its port, or its local name
proc split::seen_in {level global} {
    foreach port [dict get $level ports] outer [dict get $level globals] {
        if {$outer eq $global} { return $port }
    }
    set prefix "[dict get $level path]."
    if {[starts_with $prefix $global]} {
        set local [string range $global [string length $prefix] end]
        regsub {__.*$} $local "" local
        return $local
    }
    return ""
}

proc split::find_level {ancestors subckt} {
    foreach level [lreverse $ancestors] {
        if {[dict get $level subckt] eq $subckt} { return $level }
    }
    return ""
}

# Grouping

proc split::same_nets {first second} {
    return [expr {[lsort $first] eq [lsort $second]}]
}

proc split::classify {} {
    variable leaves
    variable core_transistors
    variable core_resistors
    variable core_labels
    variable inductors
    variable member
    set member [dict create]
    set chains [dict create]
    set labelled {}

    foreach path [dict keys $leaves] {
        set leaf [dict get $leaves $path]
        set ancestors [dict get $leaf ancestors]
        set model [dict get $leaf model]
        set core [find_level $ancestors lna_core]

        # Core devices by their nets inside lna_core
        if {$core ne ""} {
            set labelled [concat [dict get $core ports] $core_labels]
            set nets {}
            foreach global [dict get $leaf globals] { lappend nets [seen_in $core $global] }
            set group core_other
            if {[regexp {nmos|pmos} $model] && [llength $nets] >= 3} {
                lassign $nets drain gate source
                foreach {name wanted_gate channel} $core_transistors {
                    if {$gate eq $wanted_gate && [same_nets [list $drain $source] $channel]} { set group $name }
                }
            } elseif {$model in {rsil rppd}} {
                dict set chains $path [lrange $nets 0 1]
                continue
            } elseif {$model eq "cap_cmim" && [same_nets [lrange $nets 0 1] {g0 in}]} {
                set group cin
            }
            dict set member $path $group
            continue
        }

        # Inductors by their nets inside lna
        set coil [find_level $ancestors inductor]
        set lna [find_level $ancestors lna]
        if {$coil ne "" && $lna ne ""} {
            set nets {}
            foreach global [dict get $coil globals] { lappend nets [seen_in $lna $global] }
            set group rest
            foreach {name wanted} $inductors {
                if {[same_nets $nets $wanted]} { set group $name }
            }
            dict set member $path $group
            continue
        }

        if {[find_level $ancestors lna_follower] ne ""} {
            dict set member $path followers
        } elseif {[find_level $ancestors lna_bias] ne ""} {
            dict set member $path bias
        } elseif {[find_level $ancestors lna_step] ne ""} {
            dict set member $path step
        } else {
            dict set member $path rest
        }
    }

    # Join resistor pieces that meet on unlabelled nets, then name each chain by its ends
    set owner [dict create]
    foreach path [dict keys $chains] { dict set owner $path $path }
    set by_net [dict create]
    dict for {path nets} $chains {
        foreach net $nets {
            if {$net ni $labelled} { dict lappend by_net $net $path }
        }
    }
    dict for {net paths} $by_net {
        set root [chain_root $owner [lindex $paths 0]]
        foreach path [lrange $paths 1 end] {
            dict set owner [chain_root $owner $path] $root
        }
    }
    set ends [dict create]
    dict for {path nets} $chains {
        set root [chain_root $owner $path]
        if {![dict exists $ends $root]} { dict set ends $root {} }
        foreach net $nets {
            if {$net in $labelled && $net ni [dict get $ends $root]} { dict lappend ends $root $net }
        }
    }
    dict for {path nets} $chains {
        set found [dict get $ends [chain_root $owner $path]]
        set group core_other
        foreach {name wanted} $core_resistors {
            if {[same_nets $found $wanted]} { set group $name }
        }
        dict set member $path $group
    }
}

proc split::chain_root {owner path} {
    while {[dict get $owner $path] ne $path} { set path [dict get $owner $path] }
    return $path
}

# Noise output

# Read an ASCII raw file of one real plot into its names and one row of values a point
proc split::read_raw {path} {
    set lines [split [read_text $path] \n]
    set header [dict create]
    set index 0
    while {$index < [llength $lines] && [lindex $lines $index] ne "Variables:"} {
        if {[regexp {^([^:]+):\s*(.*)$} [lindex $lines $index] -> key value]} {
            dict set header $key $value
        }
        incr index
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} { give_up "$path has no '$key' line, so it is not an ASCII raw file" }
    }
    if {[string trim [dict get $header Flags]] ne "real"} { give_up "$path holds [dict get $header Flags] data, not real noise densities" }
    set count [string trim [dict get $header {No. Variables}]]
    set points [string trim [dict get $header {No. Points}]]
    if {![string is integer -strict $count] || $count < 2 || ![string is integer -strict $points] || $points < 1} {
        give_up "$path gives $count variables and $points points"
    }

    # Names, tab separated because some hold spaces
    set names {}
    for {set variable 0} {$variable < $count} {incr variable} {
        set fields [split [lindex $lines [expr {$index + 1 + $variable}]] \t]
        if {[llength $fields] != 4 || [lindex $fields 1] ne $variable || [lindex $fields 2] eq ""} {
            give_up "$path has a garbled variable line [expr {$index + 2 + $variable}]"
        }
        lappend names [lindex $fields 2]
    }
    set index [expr {$index + 1 + $count}]
    if {[lindex $lines $index] ne "Values:"} { give_up "$path has no Values line after its $count variables" }

    # Each point is its index and then one value a variable
    set words [regexp -all -inline {\S+} [join [lrange $lines [expr {$index + 1}] end] " "]]
    if {[llength $words] != $points * ($count + 1)} {
        give_up "$path holds [llength $words] numbers where $points points of $count variables need [expr {$points * ($count + 1)}]"
    }
    set rows {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] ne $point} { give_up "$path has point [lindex $words $position] where $point belongs" }
        set row [lrange $words [expr {$position + 1}] [expr {$position + $count}]]
        foreach name $names value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value] || $value < 0} {
                give_up "$path has '$value' for $name at point $point"
            }
        }
        lappend rows $row
        set position [expr {$position + $count + 1}]
    }
    return [list $names $rows]
}

# Find the device of the netlist that a noise vector belongs to
proc split::owner_of {vector} {
    variable instances
    variable primitives
    set device [string range $vector [string length onoise_] end]
    set dot [string first . $device]
    if {$dot < 0} {
        set scope ""
        set rest $device
    } else {
        set parts [split [string range $device [expr {$dot + 1}] end] .]
        set scope ""
        set rest ""
        for {set at 0} {$at < [llength $parts]} {incr at} {
            set child [expr {$scope eq "" ? [lindex $parts $at] : "$scope.[lindex $parts $at]"}]
            if {![dict exists $instances $child]} {
                set rest [join [lrange $parts $at end] .]
                break
            }
            if {[dict get $instances $child] eq "leaf"} { return $child }
            set scope $child
        }
    }

    # A primitive of the scope, by the longest name that starts the rest
    set best ""
    if {[dict exists $primitives $scope]} {
        foreach name [dict get $primitives $scope] {
            if {($rest eq $name || [starts_with ${name}_ $rest]) && [string length $name] > [string length $best]} {
                set best $name
            }
        }
    }
    if {$best eq ""} { return "" }
    return [expr {$scope eq "" ? $best : "$scope.$best"}]
}

proc split::close_to {first second} {
    return [expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second)) + 1e-45}]
}

proc split::main {arguments} {
    variable subckts [dict create]
    variable top {}
    variable files {}
    variable leaves [dict create]
    variable instances [dict create]
    variable primitives [dict create]
    variable member
    variable groups
    variable m0_parts
    variable psp_parts
    variable required
    variable boltzmann
    variable reference_kelvin
    variable source_ohms
    variable frequency

    if {[llength $arguments] > 1} { give_up "usage: noise_split.tcl ?folder?" }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        give_up "no folder given and SIGNOFF_DIR not set"
    }

    # Read the assembled netlist and expand it
    read_netlist [file join $folder run.sp]
    set cells [file normalize [file join $folder cells.spice]]
    if {$cells ni $files} { give_up "run.sp does not include cells.spice" }
    flatten "" $top [dict create] {}
    classify
    report "read [dict size $leaves] devices from [join [lmap file $files {file tail $file}] {, }]"
    set counts {}
    foreach group {m0 m1 m2 m3 rd0 rd1 rb0 rb1 cin} {
        lappend counts "$group [llength [lsearch -all -exact [dict values $member] $group]]"
    }
    report "core devices found by their nets: [join $counts {, }]"

    # Read the noise densities at the band centre
    lassign [read_raw [file join $folder noise_split.raw]] names rows
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {[llength [lsearch -all -exact $names $name]] != 1} { give_up "noise_split.raw does not hold $name exactly once" }
    }
    set values ""
    foreach row $rows {
        if {abs([lindex $row [lsearch -exact $names frequency]] - $frequency) <= 1.0} { set values $row }
    }
    if {$values eq ""} { give_up "noise_split.raw has no point at [expr {$frequency / 1e9}] GHz" }
    set input [lindex $values [lsearch -exact $names inoise_spectrum]]
    set output [lindex $values [lsearch -exact $names onoise_spectrum]]
    if {$output <= 0} { give_up "the output noise is zero" }
    report "read [llength $names] noise vectors at [expr {$frequency / 1e9}] GHz"

    # Sort each vector to its device, as a device total or one of its sources
    set devices [dict create]
    foreach name $names {
        if {$name in {frequency inoise_spectrum onoise_spectrum}} continue
        if {![string match onoise_* $name]} { give_up "noise_split.raw holds '$name', which is no noise density" }
        set leaf [owner_of $name]
        if {$leaf eq ""} { give_up "no device of the netlist makes the noise '$name'" }
        dict lappend devices $leaf $name
    }
    foreach name $names { set power_of($name) 0.0 }
    foreach name $names value $values {
        set power_of($name) [expr {$power_of($name) + $value * $value}]
    }

    # A repeated name (PSP's flicker source) sums in power_of, so each device
    # takes its own names once.
    set contribution [dict create]
    set part_power [dict create]
    foreach part $m0_parts { dict set part_power $part 0.0 }
    set m0_named 1
    set m0_sources {}
    set device_sum 0.0
    dict for {leaf vectors} $devices {
        set vectors [lsort -unique $vectors]
        set group [dict get $member $leaf]
        set leaf_power 0.0
        foreach vector $vectors {
            set total ""
            foreach other $vectors {
                if {[starts_with ${other}_ $vector] && [string length $other] > [string length $total]} { set total $other }
            }
            if {$total ne ""} continue

            # Check the device total against its own sources
            set parts_sum 0.0
            set has_parts 0
            foreach other $vectors {
                if {[starts_with ${vector}_ $other]} {
                    set parts_sum [expr {$parts_sum + $power_of($other)}]
                    set has_parts 1
                    if {$group eq "m0"} {
                        set source [string range $other [expr {[string length $vector] + 1}] end]
                        if {$source ni $m0_sources} { lappend m0_sources $source }
                        set part other
                        if {[dict exists $psp_parts $source]} { set part [dict get $psp_parts $source] }
                        dict set part_power $part [expr {[dict get $part_power $part] + $power_of($other)}]
                    }
                }
            }
            if {$has_parts && ![close_to $parts_sum $power_of($vector)]} {
                give_up "the sources of $vector add up to $parts_sum V2/Hz against its total of $power_of($vector)"
            }
            if {$group eq "m0" && !$has_parts} { set m0_named 0 }
            set leaf_power [expr {$leaf_power + $power_of($vector)}]
        }
        dict set contribution $leaf $leaf_power
        set device_sum [expr {$device_sum + $leaf_power}]
    }
    if {![close_to $device_sum [expr {$output * $output}]]} {
        give_up "the devices add up to $device_sum V2/Hz at the output against $output squared"
    }

    # Refer each device to the source as a share of the noise factor
    set reference [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohms}]
    set total [expr {$input * $input / $reference}]
    set scale [expr {$total / ($output * $output)}]
    foreach group $groups { set figure($group) 0.0 }
    set found [dict create]
    dict for {leaf group} $member {
        dict set found $group 1
        if {![dict exists $contribution $leaf]} continue
        set share [expr {[dict get $contribution $leaf] * $scale}]
        dict set found $group,noise 1
        set name [expr {$group in {rd0 rd1} ? "rd0_rd1" : $group in {rdump0 rdump1} ? "rdump" : $group}]
        set figure($name) [expr {$figure($name) + $share}]
    }
    foreach group $required {
        if {![dict exists $found $group]} { give_up "no device of group $group is in the netlist" }
        if {![dict exists $found $group,noise]} { give_up "group $group is in the netlist but makes no noise" }
    }
    set sum 0.0
    foreach group $groups { set sum [expr {$sum + $figure($group)}] }
    if {![close_to $sum $total]} { give_up "the groups add up to $sum against a total of $total" }

    # Split M0 only where the model names its sources
    set split_m0 [expr {$m0_named && "idid" in $m0_sources && "rgate" in $m0_sources}]
    if {$split_m0} {
        report "M0 sources from the model: [join [lsort $m0_sources] {, }]"
    } else {
        report "M0 is not split, because the model does not name its channel and gate resistance"
    }

    # Print the figures
    puts [format "m0 = %.4f" $figure(m0)]
    if {$split_m0} {
        foreach part $m0_parts {
            puts [format "m0_%s = %.4f" $part [expr {[dict get $part_power $part] * $scale}]]
        }
    }
    foreach group [lrange $groups 1 end] {
        puts [format "%s = %.4f" $group $figure($group)]
    }
    puts [format "sum = %.4f" $sum]
    puts [format "total = %.4f" $total]
    puts [format "nf_db = %.4f" [expr {10.0 * log10(1.0 + $total)}]]
}

split::main $argv
