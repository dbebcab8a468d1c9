#!/usr/bin/env tclsh
# RF finger merge of an extracted netlist
#
# Magic extracts a multi-finger RF transistor as one sg13_lv_nmos a finger.
# The kit's RF model puts a gate resistance term on every instance, so 32
# single-finger instances in parallel keep only 1/32 of it and the noise
# figure reads low. Each group of fingers is written back as the schematic's
# device, with its name, terminal order, total width and finger count. The
# junction areas and perimeters of the fingers are summed onto the schematic's
# drain and source, since the kit's formulas assume sources at both ends.
#
# With -plain, every multi-finger MOS of the schematic is merged the same
# way without rfmode. A block of plain devices then simulates as one device
# a finger group rather than one a finger, which its transient benches need.
#
# usage: tclsh scripts/merge_fingers.tcl [-plain] EXTRACTED SCHEMATIC OUTPUT

proc fail {message} {
    puts stderr "merge_fingers: $message"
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
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        fail "cannot read the value $text"
    }
    if {![string is double -strict $number]} { fail "cannot read the value $text" }
    if {$suffix eq ""} { return $number }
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

# Transistor key: model, gate, bulk and the unordered pair of channel nets
proc key {model drain gate source bulk} {
    return [list $model $gate $bulk {*}[lsort [list $drain $source]]]
}

set plain 0
if {[lindex $argv 0] eq "-plain"} {
    set plain 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/merge_fingers.tcl \[-plain\] EXTRACTED SCHEMATIC OUTPUT"
}
lassign $argv extracted_path schematic_path output_path
set models [expr {$plain ? {sg13_lv_nmos sg13_lv_pmos} : {sg13_lv_nmos}}]
set kind [expr {$plain ? "multi-finger" : "RF"}]
set merged_what [expr {$plain ? "the fingers of multi-finger devices" : "RF fingers"}]

# Finger groups that the merge takes
proc taken {setting} {
    global plain
    if {$plain} {
        return [expr {[dict exists $setting ng] && [dict get $setting ng] > 1}]
    }
    return [expr {[dict exists $setting rfmode] && [dict get $setting rfmode] == 1}]
}

# Collect the schematic's transistors to merge
puts "reading $schematic_path"
set schematic [dict create]
foreach line [read_lines $schematic_path] {
    set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
    if {[llength $words] < 6 || [string index [lindex $words 0] 0] ni {X x}} continue
    set model [lindex $words 5]
    if {$model ni $models} continue
    set setting [parameters [lrange $words 6 end]]
    if {![taken $setting]} continue
    foreach name {w l ng} {
        if {![dict exists $setting $name]} { fail "[lindex $words 0] has no $name" }
    }
    set device_key [key $model {*}[lrange $words 1 4]]
    if {[dict exists $schematic $device_key]} {
        fail "two $kind devices of the schematic share the nets $device_key"
    }
    dict set schematic $device_key [list [lindex $words 0] [lrange $words 1 4] $setting]
}
if {[dict size $schematic] == 0} { fail "$schematic_path has no $kind transistor" }
puts "found [dict size $schematic] $kind transistors in the schematic"

# Group the extracted fingers by their nets
puts "reading $extracted_path"
set kept {}
set fingers [dict create]
set subcircuit_seen 0
foreach line [read_lines $extracted_path] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt"} { set subcircuit_seen 1 }
    if {[llength $words] >= 6 && [lindex $words 5] in $models} {
        set setting [parameters [lrange $words 6 end]]
        set device_key [key [lindex $words 5] {*}[lrange $words 1 4]]
        if {$plain ? [dict exists $schematic $device_key] : [taken $setting]} {
            if {![dict exists $schematic $device_key]} {
                fail "the RF finger [lindex $words 0] on $device_key has no device in the schematic"
            }
            if {![dict exists $fingers $device_key]} {
                lappend kept [list device $device_key]
            }
            dict set setting drain [lindex $words 1]
            dict lappend fingers $device_key $setting
            continue
        }
    }
    lappend kept [list line $line]
}
if {!$subcircuit_seen} { fail "$extracted_path holds no subcircuit" }

# Check each group against its schematic device
set merged [dict create]
dict for {device_key entry} $schematic {
    lassign $entry name nets setting
    if {![dict exists $fingers $device_key]} { fail "no extracted finger of $name" }
    set group [dict get $fingers $device_key]
    set width 0.0
    set length ""
    array set junction {as 0.0 ad 0.0 ps 0.0 pd 0.0}
    foreach finger $group {
        foreach area {as ad ps pd} {
            if {![dict exists $finger $area]} { fail "a finger of $name has no $area" }
        }

        # take the areas by net, since half the fingers face the other way
        if {[dict get $finger drain] eq [lindex $nets 0]} {
            set order {ad as pd ps}
        } else {
            set order {as ad ps pd}
        }
        foreach target {ad as pd ps} source $order {
            set junction($target) [expr {$junction($target) + [value [dict get $finger $source]]}]
        }
        set width [expr {$width + [value [dict get $finger w]]}]
        set finger_length [value [dict get $finger l]]
        if {$length eq ""} { set length $finger_length }
        if {abs($finger_length - $length) > 1e-12} { fail "$name has fingers of unequal length" }
    }
    set count [llength $group]
    set schematic_width [value [dict get $setting w]]
    set schematic_count [dict get $setting ng]
    if {$count != $schematic_count} {
        fail "$name has $count fingers in the layout and $schematic_count in the schematic"
    }
    if {abs($width - $schematic_width) > 0.01 * $schematic_width} {
        fail "$name is [format %.4g [expr {$width * 1e6}]] um wide in the layout and [format %.4g [expr {$schematic_width * 1e6}]] um in the schematic"
    }
    if {abs($length - [value [dict get $setting l]]) > 1e-12} { fail "$name has another length in the layout" }
    set line [format "%s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
        $name [join $nets] [lindex $device_key 0] [expr {$width * 1e6}] [expr {$length * 1e6}] $count \
        [expr {$junction(ad) * 1e12}] [expr {$junction(as) * 1e12}] [expr {$junction(pd) * 1e6}] [expr {$junction(ps) * 1e6}]]
    if {!$plain} { append line " rfmode=1" }
    dict set merged $device_key $line
    puts "merged $count fingers into $name"
}

# Write the netlist with one line a device
set handle [open $output_path w]
puts $handle "* Generated by scripts/merge_fingers.tcl from $extracted_path: $merged_what merged into the schematic's devices"
foreach item $kept {
    lassign $item kind content
    if {$kind eq "device"} {
        puts $handle [dict get $merged $content]
    } else {
        puts $handle $content
    }
}
close $handle
puts "wrote $output_path"
