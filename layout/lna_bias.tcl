# Velqa LNA bias layout

drc off
units microns
load lna_bias

# Shared helpers: snap, rect, stack, pin, place_corner, write_cell
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Ports: nbias, vcas and fc on the east edge toward the core, vfg and vbf
# on the north edge toward the followers, iref and pd on the west edge,
# vdd along the north edge and vss along the south edge.

# Every row has its gates contacted on one side and its source and drain
# stripes run out on metal1 to pads on the other. Metal2 stubs drop from
# the pads to metal3 tracks in the channel between two rows, and metal4
# risers join the tracks of a net in different channels.

set track_pitch 1.05
set track_width 0.36
set stub_width 0.3
set pad_cut 0.64
set pad_half [expr {$pad_cut / 2.0 + 0.06}]
set riser_width 0.36

# Draw a pad of four cuts between two adjacent metals
proc pad {low x y} {
    global pad_cut
    set half [expr {$pad_cut / 2.0}]
    stack $low [expr {$low + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Measure the generator's MOS with its gate contact on one side
proc mos_pitch {l} {
    return [expr {$l + 0.38}]
}

proc mos_first {kind} {
    return [expr {$kind eq "p" ? 0.46 : 0.15}]
}

proc mos_height {kind w} {
    return [expr {$w + ($kind eq "p" ? 0.68 : 0.55)}]
}

proc mos_width {kind l nf} {
    return [expr {$nf * [mos_pitch $l] + ($kind eq "p" ? 0.92 : 0.3)}]
}

# Group adjacent stripes on one net and find their pad positions
# Returns a list of {net first last pad_x depth}, x relative to the device.
proc mos_pads {kind l nf stripes} {
    set pitch [mos_pitch $l]
    set first [mos_first $kind]
    set groups {}
    set start 0
    for {set k 1} {$k <= $nf + 1} {incr k} {
        if {$k > $nf || [lindex $stripes $k] ne [lindex $stripes $start]} {
            set center [expr {$first + $pitch * ($start + $k - 1) / 2.0}]
            lappend groups [list [lindex $stripes $start] $start [expr {$k - 1}] $center 0]
            set start $k
        }
    }
    set closest 1e9
    for {set i 1} {$i < [llength $groups]} {incr i} {
        set gap [expr {[lindex $groups $i 3] - [lindex $groups [expr {$i - 1}] 3]}]
        set closest [expr {min($closest, $gap)}]
    }
    if {$closest < 1.05} {
        if {[llength $groups] == 2 && $nf == 1} {
            # push the two pads of a single finger apart
            set push [expr {(1.05 - $closest) / 2.0}]
            lset groups 0 3 [expr {[lindex $groups 0 3] - $push}]
            lset groups 1 3 [expr {[lindex $groups 1 3] + $push}]
        } else {
            # stagger the pads of close stripes in two depths
            for {set i 1} {$i < [llength $groups]} {incr i 2} {
                lset groups $i 4 1
            }
        }
    }
    return $groups
}

# Record a connection of NET on one track at x, which the track must reach
proc reach {channel index x} {
    global track_span
    set key $channel,$index
    if {[info exists track_span($key)]} {
        lassign $track_span($key) low high
        set track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}

# Find the track of NET in a channel
# A channel lists its tracks from south to north in three groups split by
# bars: tracks for the row below, tracks that both rows reach, and tracks
# for the row above. Stubs from the two rows then overlap only on shared
# tracks, where the stubs keep apart in x. A net in the first and the last
# group has two tracks, linked at the west end of the channel.
proc channel_groups {channel} {
    global channel_tracks
    set tracks {}
    set bars {}
    foreach name $channel_tracks($channel) {
        if {$name eq "|"} {
            lappend bars [llength $tracks]
        } else {
            lappend tracks $name
        }
    }
    if {[llength $bars] == 1} {
        lappend bars [lindex $bars 0]
    }
    return [list $tracks {*}$bars]
}

proc track_index {channel net part} {
    lassign [channel_groups $channel] tracks shared_start shared_end
    set index -1
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {[lindex $tracks $k] ne $net} continue
        if {$part eq "low" && $k >= $shared_end} continue
        if {$part eq "high" && $k < $shared_start} continue
        set index $k
        if {$part ne "high" || $k < $shared_end} break
    }
    if {$index < 0} {
        error "no $part track for $net in $channel"
    }
    return $index
}

proc track_y {channel index} {
    global channel_base track_pitch
    return [expr {$channel_base($channel) + $index * $track_pitch}]
}

# Drop a metal2 stub from y_from to the track of NET and land it with a pad
set stubs {}
proc stub {channel net part x y_from} {
    global stub_width stubs
    set index [track_index $channel $net $part]
    set y [track_y $channel $index]
    set half [expr {$stub_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y_from [expr {$x + $half}] $y
    pad 2 $x $y
    reach $channel $index $x
    lappend stubs [list $net $x [expr {min($y, $y_from)}] [expr {max($y, $y_from)}]]
}

# Place one MOS and wire its stripes and gate to the channels
# A row of orientation "up" has its gates on top and its pads below; a row
# "down" is the mirror image. Returns the right edge of the device.
proc device {row inst kind w l nf gate stripes x} {
    global row_base row_side row_sd row_gate pad_half
    set side $row_side($row)
    set height [mos_height $kind $w]
    set contacts [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {$side eq "up"} {
        set y0 $row_base($row)
        set edge $y0
        set sign -1
        set stripe_end [expr {$y0 + ($kind eq "p" ? 0.38 : 0.25)}]
        set gate_edge [expr {$y0 + $height - 0.15}]
    } else {
        set y0 [expr {$row_base($row) - $height}]
        set edge $row_base($row)
        set sign 1
        set stripe_end [expr {$y0 + $w + 0.3}]
        set gate_edge [expr {$y0 + 0.15}]
    }
    set device sg13_lv_[expr {$kind eq "p" ? "pmos" : "nmos"}]
    place_corner $inst $device $x $y0 w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 {*}$contacts

    # run the stripes out to their pads
    set pitch [mos_pitch $l]
    set first [mos_first $kind]
    set bar_near [expr {$edge + $sign * 0.05}]
    set bar_far [expr {$edge + $sign * 0.3}]
    foreach group [mos_pads $kind $l $nf $stripes] {
        lassign $group net from to pad_x depth
        set pad_y [expr {$edge + $sign * ($depth ? 1.78 : 0.68)}]
        set px [expr {$x + $pad_x}]
        for {set k $from} {$k <= $to} {incr k} {
            set sx [expr {$x + $first + $pitch * $k}]
            rect metal1 [expr {$sx - 0.13}] $stripe_end [expr {$sx + 0.13}] $bar_far
        }
        set bar_left [expr {min($x + $first + $pitch * $from, $px) - 0.13}]
        set bar_right [expr {max($x + $first + $pitch * $to, $px) + 0.13}]
        rect metal1 $bar_left $bar_near $bar_right $bar_far
        rect metal1 [expr {$px - 0.13}] $bar_near [expr {$px + 0.13}] $pad_y
        pad 1 $px $pad_y
        stub $row_sd($row) $net [expr {$side eq "up" ? "high" : "low"}] $px [expr {$pad_y - $sign * $pad_half}]
    }

    # take the gate to the other channel
    set gx [expr {$x + $first + $pitch * ($nf / 2 + 0.5)}]
    stub $row_gate($row) $gate [expr {$side eq "up" ? "low" : "high"}] $gx $gate_edge
    return [expr {$x + [mos_width $kind $l $nf]}]
}

# Place a row of devices from x, with neighbouring pads and stripes apart
proc row {name x devices} {
    global row_right
    set metal_right -1e9
    foreach entry $devices {
        lassign $entry inst kind w l nf gate stripes
        set groups [mos_pads $kind $l $nf $stripes]
        set first [mos_first $kind]
        set left [expr {min($first - 0.13, [lindex $groups 0 3] - 0.38)}]
        set x [expr {max($x, $metal_right + 0.3 - $left)}]
        set right [device $name $inst $kind $w $l $nf $gate $stripes $x]
        set metal_right [expr {$x + max($first + [mos_pitch $l] * $nf + 0.13, [lindex $groups end 3] + 0.38)}]
        set x [expr {$right + 0.6}]
    }
    set row_right($name) [expr {max($right, $metal_right)}]
}

if {[catch {

# Rows and channels, from south to north
# The first track of a channel sits clear of the pads or gate contacts of
# the row below, the last one clear of the row above.
set channel_order {C0 C1 C2 C3 C4 C5 C6}
array set channel_tracks {
    C0 {| pdb tch vdd}
    C1 {fc fcn | vss nref0 nsink_p nsink_c | iref pg pc}
    C2 {vss iref | pd pdb pdi tc tcb vbf cs1 vfg}
    C3 {vss nbias vbf vcas vfg cs1 fg1 | pdb pdi tc tcb tch | vdd pg pc fc os1}
    C4 {pd pdb tch tcb tc pg | pc | vdd}
    C5 {pg nbias vbf vdd pref1 nb1 bf1 | bf1 nb1 pref1 vdd vcas vfg}
    C6 {pg |}
}
set row_order {N2 N1 N3 P1 P2 P3}
array set row_side {N2 down N1 up N3 down P1 up P2 down P3 up}
array set row_height {N2 10.55 N1 1.55 N3 4.55 P1 2.68 P2 5.68 P3 5.68}
array set row_sd {N2 C1 N1 C1 N3 C3 P1 C3 P2 C5 P3 C5}
array set row_gate {N2 C0 N1 C2 N3 C2 P1 C4 P2 C4 P3 C6}
set sd_margin 2.9
set gate_margin 1.0
set edge_margin 2.2
set link_x -2.0

set y 0.0
set below edge
foreach channel $channel_order row [concat $row_order {{}}] {
    set above [expr {$row eq "" ? "edge" : ($row_side($row) eq "up" ? "sd" : "gate")}]
    set margin_low [expr {$below eq "sd" ? $sd_margin : ($below eq "gate" ? $gate_margin : $edge_margin)}]
    set margin_high [expr {$above eq "sd" ? $sd_margin : ($above eq "gate" ? $gate_margin : $edge_margin)}]
    set channel_low($channel) $y
    set channel_base($channel) [expr {$y + $margin_low}]
    set y [expr {$channel_base($channel) + ([llength [lindex [channel_groups $channel] 0]] - 1) * $track_pitch + $margin_high}]
    set channel_high($channel) $y
    if {$row eq ""} break
    if {$row_side($row) eq "up"} {
        set row_base($row) $y
    } else {
        set row_base($row) [expr {$y + $row_height($row)}]
    }
    set row_low($row) $y
    set y [expr {$y + $row_height($row)}]
    set below [expr {$row_side($row) eq "up" ? "gate" : "sd"}]
}
set top_y $y
foreach row $row_order {
    puts "lna_bias: row $row from [format %.2f $row_low($row)] um"
}

# Place the source switches and the fc driver, gates down
puts "lna_bias: placing the NMOS rows"
set device_x 0.0
row N2 [expr {$device_x + 10.0}] {
    {XMref_sw n 10 0.13 1 vdd {nref0 vss}}
    {XMsink_p_sw n 4 0.13 1 pdb {nsink_p vss}}
    {XMsink_c_sw n 2 0.13 1 pdb {nsink_c vss}}
    {XMfc_n1 n 2 0.13 1 pdb {fc fcn}}
    {XMfc_n2 n 2 0.13 1 tch {fcn vss}}
}

# Place the reference diode and its sinks as 1 um fingers, dummies at the ends
row N1 $device_x {
    {XDN1a n 1 1 1 vss {vss vss}}
    {XMref n 1 1 5 iref {iref nref0 iref nref0 iref nref0}}
    {XMsink_p n 1 1 2 iref {nsink_p pg nsink_p}}
    {XMsink_c n 1 1 1 iref {pc nsink_c}}
    {XDN1b n 1 1 1 vss {vss vss}}
}

# Place the pull-downs, the pd buffers, the detector and the replicas, gates down
# XMbf_d and XMcs_d are the middle fingers of three, with dummy fingers
# beside them as the follower sink and MB have.
row N3 $device_x {
    {XMpd1n n 1 0.13 1 pd {pdb vss}}
    {XMpd2n n 1 0.13 1 pdb {pdi vss}}
    {XMnb_dn n 1 0.13 1 pdi {nbias vss}}
    {XMbf_dn n 1 0.13 1 pdi {vbf vss}}
    {XMcs_dn n 1 0.13 1 pdi {vcas vss}}
    {XMfg_dn n 1 0.13 1 pdi {vfg vss}}
    {XMos_rst n 1 0.13 1 pdi {tc vss}}
    {XMtn n 0.3 2 1 tc {tcb vss}}
    {XMtbn n 0.5 0.13 1 tcb {tch vss}}
    {XMbf_d n 1 0.5 3 vbf {vss vss vbf vbf}}
    {XMcs_d n 0.6 0.13 3 cs1 {vss vss cs1 cs1}}
    {XMfg_r n 0.5 1.4 1 vfg {fg1 vss}}
    {XMfg_d n 4 0.13 1 vfg {vfg fg1}}
}

puts "lna_bias: placing the PMOS rows"
row P1 $device_x {
    {XMpd1p p 2 0.13 1 pd {pdb vdd}}
    {XMpd2p p 2 0.13 1 pdb {pdi vdd}}
    {XMpg_up p 1 0.13 1 pdb {pg vdd}}
    {XMpc_up p 1 0.13 1 pdb {pc vdd}}
    {XMfc_p1 p 2 0.13 1 pdb {fc vdd}}
    {XMfc_p2 p 2 0.13 1 tch {fc vdd}}
    {XMtbp p 1 0.13 1 tcb {tch vdd}}
    {XMtp p 0.9 2 1 tc {tcb vdd}}
    {XMos p 1 1 1 pg {os1 vdd}}
    {XMos_c p 1 1 1 pc {tc os1}}
    {XMpcas p 1.5 1 1 pc {pc vdd}}
}

# Place the cascodes, gates down, with dummies at the ends
row P2 $device_x {
    {XDP2a p 5 0.5 1 vdd {vdd vdd}}
    {XMpref_c p 5 0.5 2 pc {pg pref1 pg}}
    {XMnb_c p 5 0.5 10 pc {nbias nb1 nbias nb1 nbias nb1 nbias nb1 nbias nb1 nbias}}
    {XMbf_c p 5 0.5 2 pc {vbf bf1 vbf}}
    {XDP2b p 5 0.5 1 vdd {vdd vdd}}
}

# Place the reference and its copies as one row of 5 um fingers
# Two fingers make a unit, the reference sits in the middle, and the end
# fingers are dummies with drain and source on vdd.
set units {nb1 nb1 bf1 vcas pref1 vfg nb1 nb1 nb1}
set stripes {vdd vdd}
foreach unit $units {
    lappend stripes $unit vdd
}
lappend stripes vdd
row P3 $device_x [list [list XMmirror p 5 1 20 pg $stripes]]

# Report stubs of different nets that come too close
foreach one $stubs {
    lassign $one net_a x_a low_a high_a
    foreach two $stubs {
        lassign $two net_b x_b low_b high_b
        if {$net_a eq $net_b || $x_b < $x_a} continue
        if {$x_b - $x_a < 0.8 && $low_b < $high_a + 0.6 && $low_a < $high_b + 0.6} {
            puts "lna_bias: stub clash $net_a at $x_a and $net_b at $x_b"
        }
    }
}


# Put the rings around the NMOS and PMOS rows
# Tap strips cross every channel under its tracks, so no N+ or P+ area
# lies far from a tie. The nwell edge runs along the middle of C3.
puts "lna_bias: drawing the rings and ties"
set device_right 0.0
foreach row $row_order {
    set device_right [expr {max($device_right, $row_right($row))}]
}
set links 0
foreach channel $channel_order {
    lassign [channel_groups $channel] tracks shared_start shared_end
    set count 0
    foreach net [lrange $tracks 0 [expr {$shared_start - 1}]] {
        if {[lsearch -exact -start $shared_end $tracks $net] >= 0} {
            incr count
        }
    }
    set links [expr {max($links, $count)}]
}
set ring_west [expr {$link_x - $links * 1.05 - 1.1}]
set ring_east [expr {$device_right + 1.5}]
set nwell_y [expr {($channel_low(C3) + $channel_high(C3)) / 2.0}]
set ptap_strips [list [expr {$channel_low(C0) + 0.8}] \
    [expr {($channel_low(C1) + $channel_high(C1)) / 2.0}] \
    [expr {($channel_low(C2) + $channel_high(C2)) / 2.0}] \
    [expr {$channel_low(C3) + 4.0}]]
set ntap_strips [list [expr {$channel_high(C3) - 4.0}] \
    [expr {($channel_low(C4) + $channel_high(C4)) / 2.0}] \
    [expr {($channel_low(C5) + $channel_high(C5)) / 2.0}] \
    [expr {$channel_high(C6) - 0.8}]]
foreach {kind strips} [list p $ptap_strips n $ntap_strips] {
    foreach y $strips {
        tap $kind $ring_west [expr {$y - 0.3}] $ring_east [expr {$y + 0.3}]
    }
    foreach x [list $ring_west $ring_east] {
        tap $kind [expr {$x - 0.3}] [expr {[lindex $strips 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $strips end] + 0.3}]
    }
}
rect nwell [expr {$ring_west - 1.3}] $nwell_y [expr {$ring_east + 1.3}] [expr {[lindex $ntap_strips end] + 1.3}]

# Tie the supply tracks to the rings on the east side
foreach channel $channel_order {
    foreach supply {vss vdd} {
        set tracks [lindex [channel_groups $channel] 0]
        for {set track 0} {$track < [llength $tracks]} {incr track} {
            if {[lindex $tracks $track] ne $supply} continue
            set y [track_y $channel $track]
            if {($supply eq "vss") != ($y < $nwell_y)} continue
            stack 1 3 [expr {$ring_east - 0.32}] [expr {$y - 0.32}] [expr {$ring_east + 0.32}] [expr {$y + 0.32}]
            reach $channel $track $ring_east
        }
    }
}

# Link the two tracks of a net that serves both rows of a channel
# The links stand in a column each west of the rows.
foreach channel $channel_order {
    lassign [channel_groups $channel] tracks shared_start shared_end
    set column 0
    for {set low 0} {$low < $shared_start} {incr low} {
        set net [lindex $tracks $low]
        set high [lsearch -exact -start $shared_end $tracks $net]
        if {$high < 0} continue
        set x [expr {$link_x - $column * 1.05}]
        rect metal2 [expr {$x - $stub_width / 2.0}] [track_y $channel $low] [expr {$x + $stub_width / 2.0}] [track_y $channel $high]
        foreach index [list $low $high] {
            pad 2 $x [track_y $channel $index]
            reach $channel $index $x
        }
        incr column
    }
}

# Give each riser its column
set west_risers {pg pc iref pdb pdi tc tcb tch vbf vfg cs1 pd vdd}
set east_risers {nbias vcas fc}
set column 0
foreach net $west_risers {
    set riser_x($net) [expr {$ring_west - 2.6 - $column * 1.1}]
    incr column
}
set column 0
foreach net $east_risers {
    set riser_x($net) [expr {$ring_east + 1.6 + $column * 1.1}]
    incr column
}

# Tie a capacitor's top plate to a metal5 island beside it
# The TopMetal1 tab leaves the plate at y and ends over the island, where
# a TopVia1 pair drops to metal5.
proc plate_tab {x_plate x_island y} {
    set half 1.2
    rect metal6 $x_plate [expr {$y - $half}] $x_island [expr {$y + $half}]
    set x1 [expr {$x_island - 0.75}]
    set x2 [expr {$x_island + 0.75}]
    stack 5 6 $x1 [expr {$y - 0.75}] $x2 [expr {$y + 0.75}]
}

# Place the capacitors over the rows
# Their bottom plates on vss and vdd shield the rows from the top plates.
# Each bottom plate drops to the ring's west side at a row, where no track
# crosses the ring, and each top plate leaves on TopMetal1 to its riser.
puts "lna_bias: placing the capacitors and the resistor"
set cap_west [expr {$ring_west - 0.1}]
set cap_y 1.0
foreach {inst size top} {XCt 30 tc XCfg 36 vfg XCpc 20 pc XCpg 20 pg} {
    set span [expr {$size + 1.2}]
    place_corner $inst cap_cmim $cap_west $cap_y w $size l $size wmax 75 lmax 75

    # drop the bottom plate to the ring beside a row under the plate
    set tie_y ""
    foreach row $row_order {
        set y [expr {$row_low($row) + $row_height($row) / 2.0}]
        if {$y > $cap_y + 1.0 && $y < $cap_y + $span - 1.0} {
            set tie_y $y
            break
        }
    }
    if {$tie_y eq ""} {
        error "$inst has no row under its bottom plate"
    }

    # take the top plate out at its middle, or beside the tie if that is near
    set middle [expr {$cap_y + $span / 2.0}]
    if {abs($middle - $tie_y) < 3.0} {
        set middle [expr {$tie_y + ($tie_y < $middle ? 4.0 : -4.0)}]
    }
    plate_tab [expr {$cap_west + 1.0}] $riser_x($top) $middle
    pad 4 $riser_x($top) $middle
    lappend riser_extra($top) $middle
    stack 1 5 [expr {$ring_west - 0.32}] [expr {$tie_y - 0.32}] [expr {$ring_west + 0.32}] [expr {$tie_y + 0.32}]
    puts "lna_bias: $inst from [format %.2f $cap_y] um, tie at [format %.2f $tie_y] um"
    set cap_y [expr {$cap_y + $span + 1.0}]
}
if {$cap_y > $top_y + 1.0} {
    error "the capacitors reach above the rows"
}
set block_west [expr {$riser_x([lindex $west_risers end]) - 2.0}]

# Draw the vcas drop resistor XRcs as 20 straight segments in series
# The kit's model takes l as one segment when b is set, so each segment
# is 51 um. The two free ends sit on top and climb to metal4 on the level
# of the vbf track of C3, which ends west of the rings, so no track crosses
# the climbs.
set rcs_pitch 0.8
set rcs_count 20
set rcs_length 51
set rcs_west [expr {$riser_x(fc) + 2.0}]
set lift [track_y C3 [track_index C3 vbf low]]
set rcs_top [expr {$lift - 0.9}]
set rcs_bottom [expr {$rcs_top - $rcs_length - 0.7}]
for {set i 0} {$i < $rcs_count} {incr i} {
    place_corner XRcs_$i rsil [expr {$rcs_west + $rcs_pitch * $i}] $rcs_bottom w 0.5 l $rcs_length bar 0 guard 0 vias 0
}
for {set i 0} {$i < $rcs_count - 1} {incr i} {
    set left [expr {$rcs_west + $rcs_pitch * $i}]
    set y [expr {$i % 2 == 0 ? $rcs_bottom + 0.15 : $rcs_top - 0.15}]
    rect metal1 [expr {$left + 0.02}] [expr {$y - 0.105}] [expr {$left + $rcs_pitch + 0.48}] [expr {$y + 0.105}]
}

# Lift the ends to vcas and cs1 on metal4
foreach net {vcas cs1} i [list 0 [expr {$rcs_count - 1}]] {
    set x [expr {$rcs_west + $rcs_pitch * $i + 0.25}]
    rect metal1 [expr {$x - 0.23}] [expr {$rcs_top - 0.255}] [expr {$x + 0.23}] $lift
    set x_stack [expr {$x + ($net eq "vcas" ? 0.13 : -0.13)}]
    rect metal1 [expr {$x_stack - 0.38}] [expr {$lift - 0.38}] [expr {$x_stack + 0.38}] [expr {$lift + 0.38}]
    stack 1 4 [expr {$x_stack - 0.32}] [expr {$lift - 0.32}] [expr {$x_stack + 0.32}] [expr {$lift + 0.32}]
    set index [track_index C3 $net low]
    set y [track_y C3 $index]
    rect metal4 [expr {$x_stack - $riser_width / 2.0}] $lift [expr {$x_stack + $riser_width / 2.0}] $y
    pad 3 $x_stack $y
    reach C3 $index $x_stack
}
set block_east [expr {$rcs_west + $rcs_pitch * ($rcs_count - 1) + 2.0}]
if {$rcs_bottom < $channel_low(C0) - 0.5} {
    error "XRcs reaches below the block"
}

# Take vfg and vbf to the north edge
set block_north [expr {$top_y + 0.5}]
foreach net {vfg vbf} {
    lappend riser_extra($net) $block_north
}

# Join the tracks of a net in different channels with a metal4 riser
# Risers stand in columns west of the rings, and east of them for the nets
# that leave toward the core. A riser may reach further for a port or a
# capacitor plate, given as extra y values.
proc riser {net x {extra {}}} {
    global channel_order channel_tracks riser_width
    set ys $extra
    foreach channel $channel_order {
        if {[lsearch -exact $channel_tracks($channel) $net] < 0} continue
        set index [track_index $channel $net any]
        set y [track_y $channel $index]
        pad 3 $x $y
        reach $channel $index $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - $riser_width / 2.0}] [lindex $ys 0] [expr {$x + $riser_width / 2.0}] [lindex $ys end]
}

foreach net [concat $west_risers $east_risers] {
    set extra [expr {[info exists riser_extra($net)] ? $riser_extra($net) : {}}]
    riser $net $riser_x($net) $extra
}

# Label the ports on the edges
puts "lna_bias: labelling the ports"
set block_south [expr {$channel_low(C0) - 0.5}]
foreach {net channel edge} [list iref C2 $block_west pd C2 $block_west nbias C3 $block_east vcas C3 $block_east fc C3 $block_east] {
    set index [track_index $channel $net any]
    set y [track_y $channel $index]
    reach $channel $index $edge
    set inward [expr {$edge < 0 ? 1.0 : -1.0}]
    pin $net metal3 $edge [expr {$y - $track_width / 2.0}] [expr {$edge + $inward}] [expr {$y + $track_width / 2.0}]
}
foreach net {vfg vbf} {
    set x $riser_x($net)
    pin $net metal4 [expr {$x - $riser_width / 2.0}] [expr {$block_north - 1.0}] [expr {$x + $riser_width / 2.0}] $block_north
}

# Strap the outer tap strips on metal3 for vdd and vss
foreach {net y} [list vdd [lindex $ntap_strips end] vss [lindex $ptap_strips 0]] {
    rect metal3 $ring_west [expr {$y - 0.38}] $ring_east [expr {$y + 0.38}]
    for {set x [expr {$ring_west + 0.5}]} {$x < $ring_east - 0.5} {set x [expr {$x + 5.0}]} {
        stack 1 3 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    }
    set middle [expr {($ring_west + $ring_east) / 2.0}]
    pin $net metal3 [expr {$middle - 2.0}] [expr {$y - 0.38}] [expr {$middle + 2.0}] [expr {$y + 0.38}]
}
puts "lna_bias: block [format %.1f [expr {$block_east - $block_west}]] um by [format %.1f [expr {$block_north - $block_south}]] um"

# Draw the tracks
foreach key [array names track_span] {
    lassign [split $key ,] channel index
    lassign $track_span($key) low high
    set y [track_y $channel $index]
    rect metal3 [expr {$low - $pad_half}] [expr {$y - $track_width / 2.0}] [expr {$high + $pad_half}] [expr {$y + $track_width / 2.0}]
}

} problem]} {
    puts stderr "lna_bias: $problem"
    exit 1
}

# Write the bias and a flattened copy for the rule measurement
if {[catch {write_cell lna_bias} problem]} {
    puts stderr "lna_bias: $problem"
    exit 1
}
quit -noprompt
