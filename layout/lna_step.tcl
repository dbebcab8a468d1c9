# Velqa gain-step switch layout

drc off
units microns
load lna_step

# Shared helpers: snap, rect, stack, pin, probe, place, place_corner, mos_gates, mos_bar
source [file join [file dirname [file normalize [info script]]] common.tcl]

set pad_half 0.16
set track_half 0.16
set riser_half 0.16


# Draw a ring of tap strips on the centre lines x1, y1, x2, y2
proc ring {kind x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        tap $kind [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    }
    foreach x [list $x1 $x2] {
        tap $kind [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }
}

# Put one cut between metal LOW and the metal above it, centred on x, y
# Magic fits a cut only 5 nm inside the painted via, so the via is 0.2 um.
proc pad {low x y} {
    stack $low [expr {$low + 1}] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Record a landing of NET at x on its track in a channel
proc land {channel net x} {
    global landings
    lappend landings($channel,$net) $x
}

# Find the track of NET in a channel
proc track_y {channel net} {
    global channel_slots
    foreach {y nets} $channel_slots($channel) {
        if {[lsearch -exact $nets $net] >= 0} {
            return $y
        }
    }
    error "no track for $net in $channel"
}

# Run a metal2 stub from y_from to the track of NET and land it
proc stub {channel net x y_from} {
    set y [track_y $channel $net]
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y
    pad 2 $x $y
    land $channel $net $x
}

# Run a metal2 stub from y_from onto a ring strip at y and tie it there
proc tie {x y_from y} {
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y
    pad 1 $x $y
}

if {[catch {

# Set the outline, the rows and the channels, from south to north
# The switches sit on the north edge under the core's segment ports, the
# logic below them, and the control pins on the south edge. Chold lies over
# all of it, and the tabs of its top plate stand north of it.
set edge_west -15.6
set edge_east 15.6
set edge_south 0.0
set edge_north 33.9

# Channel C lies under the NMOS row, B between the rows and A above the
# PMOS row. Each track line lists the nets that share it.
array set channel_slots {
    C {1.4 {pdb} 2.2 {drain_n dump_n} 3.0 {drain_off lgb lgi dump_off}}
    B {9.2 {lgb} 10.0 {pdb} 10.8 {low_gain pd lgi}}
    A {17.8 {pdb} 18.6 {lgb lgi} 19.4 {drain_off dump_off}}
}
set n_ring {-10.3 4.0 10.3 8.2}
set n_top 7.45
set p_ring {-8.8 11.8 8.8 16.08}
set p_bottom 12.65
set p_height 2.68
set switch_y 24.5
set pass_x 3.0
set hold_x 9.0
set pass_ring {-5.3 21.0 5.3 28.0}
set hold_ring_y {21.5 27.5}
set hold_ring_half 1.3
set hold_riser_x 11.8
set hold_riser_half 0.8
set cap_top 31.2
set tab_y 32.7

# Place the logic as columns of one PMOS over one NMOS with a shared gate
# Each column lists x, the PMOS and its stripe nets from west to east, the
# NMOS with its width and stripe nets, and the gate net. The two NAND
# gates sit at the ends and mirror each other.
set columns {
    {-6.6 XMdrain_p1 {drain_off vdd} XMdrain_n1 2 {drain_off drain_n} lgb}
    {-4.4 XMdrain_p2 {drain_off vdd} XMdrain_n2 2 {drain_n vss} pdb}
    {-2.2 XMlg1p {lgb vdd} XMlg1n 1 {lgb vss} low_gain}
    {0.0 XMpdp {pdb vdd} XMpdn 1 {pdb vss} pd}
    {2.2 XMlg2p {vdd lgi} XMlg2n 1 {vss lgi} lgb}
    {4.4 XMdump_p2 {vdd dump_off} XMdump_n2 2 {vss dump_n} pdb}
    {6.6 XMdump_p1 {vdd dump_off} XMdump_n1 2 {dump_n dump_off} lgi}
}
# The offsets below are the generator's, for a gate contacted on one side.
puts "lna_step: placing the logic"
set p_stripe_top [expr {$p_bottom + $p_height - 0.445}]
set p_gate_top [expr {$p_bottom + 0.295}]
set n_gate_bottom [expr {$n_top - 0.295}]
set vdd_tie [lindex $p_ring 3]
set vss_tie [lindex $n_ring 1]
foreach column $columns {
    lassign $column x pmos p_nets nmos n_width n_nets gate
    place_corner $pmos sg13_lv_pmos [expr {$x - 0.715}] $p_bottom w 2 l 0.13 nf 1 topc 0 botc 1
    set n_bottom [expr {$n_top - $n_width - 0.55}]
    place_corner $nmos sg13_lv_nmos [expr {$x - 0.405}] $n_bottom w $n_width l 0.13 nf 1 topc 1 botc 0

    # run the PMOS stripes north and the NMOS stripes south
    foreach net $p_nets dx {-0.255 0.255} {
        if {$net eq "vdd"} {
            tie [expr {$x + $dx}] [expr {$p_stripe_top - 0.1}] $vdd_tie
        } else {
            stub A $net [expr {$x + $dx}] [expr {$p_stripe_top - 0.1}]
        }
    }
    set n_stripe_bottom [expr {$n_bottom + 0.315}]
    foreach net $n_nets dx {-0.255 0.255} {
        if {$net eq "vss"} {
            tie [expr {$x + $dx}] [expr {$n_stripe_bottom + 0.1}] $vss_tie
        } else {
            stub C $net [expr {$x + $dx}] [expr {$n_stripe_bottom + 0.1}]
        }
    }

    # join the two gate pads and land the strap on its track
    rect metal2 [expr {$x - 0.1}] $n_gate_bottom [expr {$x + 0.1}] $p_gate_top
    pad 2 $x [track_y B $gate]
    land B $gate $x
}

# Put the rings around the logic rows, ptap on the NMOS and ntap on the PMOS
puts "lna_step: drawing the rings"
ring p {*}$n_ring
ring n {*}$p_ring
lassign $p_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]

# Place the pass and hold devices of each segment net
# The drain side is west of the axis and the dump side its mirror image.
# The pass PMOS carries seg on its even stripes and vcas on its odd ones,
# strapped by metal3 bars over the upper and lower halves. Each hold NMOS
# has seg on its inner stripe and hold on its outer one, both with vias
# along the whole stripe, and its gate pads join the pass device's gate rail.
puts "lna_step: placing the switches"
set cy $switch_y
foreach side {-1 1} seg {seg_drain seg_dump} gate {drain_off dump_off} name {drain dump} {
    set cx [expr {$side * $pass_x}]
    set hx [expr {$side * $hold_x}]
    place XMpass_$name sg13_lv_pmos $cx $cy w 5 l 0.13 nf 4
    place XMhold_$name sg13_lv_nmos $hx $cy w 4 l 0.13 nf 1
    mos_gates $cx $cy 4 5 $side

    # strap seg from the hold's inner stripe across the pass drains
    set inner [expr {$hx - $side * 0.255}]
    mos_bar $cx $cy 4 5 drain [expr {$inner + $side * 0.1}] [expr {$cx + $side * 1.12}]
    rect via2 [expr {$inner - 0.1}] [expr {$cy - 1.8}] [expr {$inner + 0.1}] [expr {$cy + 1.8}]
    rect metal3 [expr {$inner + $side * 0.1}] [expr {$cy - 1.865}] [expr {$inner - $side * 1.85}] [expr {$cy + 0.2}]

    # strap vcas from the pass sources to the axis
    mos_bar $cx $cy 4 5 source [expr {$cx + $side * 0.61}] 0

    # take hold from the outer stripe across the ring to its riser
    set outer [expr {$hx + $side * 0.255}]
    set riser [expr {$side * $hold_riser_x}]
    set riser_out [expr {$riser + $side * $hold_riser_half}]
    rect via2 [expr {$outer - 0.1}] [expr {$cy - 1.8}] [expr {$outer + 0.1}] [expr {$cy + 1.8}]
    rect metal3 [expr {$outer - $side * 0.1}] [expr {$cy - 1.865}] $riser_out [expr {$cy + 1.865}]
    rect via3 [expr {$riser - 0.65}] [expr {$cy - 1.8}] [expr {$riser + 0.65}] [expr {$cy + 1.8}]
    ring p [expr {$hx - $hold_ring_half}] [lindex $hold_ring_y 0] [expr {$hx + $hold_ring_half}] [lindex $hold_ring_y 1]

    # run the hold riser up to a tab of Chold's top plate north of the cap
    rect metal4 [expr {$riser - $hold_riser_half}] [expr {$cy - 1.9}] [expr {$riser + $hold_riser_half}] [expr {$tab_y + 0.8}]
    stack 4 6 [expr {$riser - 0.74}] [expr {$tab_y - 0.74}] [expr {$riser + 0.74}] [expr {$tab_y + 0.74}]
    rect metal6 [expr {$riser - 1.2}] [expr {$cap_top - 1.8}] [expr {$riser + 1.2}] [expr {$tab_y + 1.19}]

    # join the hold's gate pads to the pass device's gate rail
    set rail_near [expr {$cx + $side * ([mos_ring_x 4] + 0.5)}]
    foreach sign {-1 1} {
        set y [expr {$cy + $sign * 2.22}]
        rect metal2 [expr {$hx - $side * 0.1}] [expr {$y - 0.145}] $rail_near [expr {$y + 0.145}]
    }

    # drop the gate rail to its track in channel A
    set rail_x [expr {$rail_near + $side * 0.25}]
    rect metal2 [expr {$rail_x - 0.15}] [track_y A $gate] [expr {$rail_x + 0.15}] [expr {$cy - 2.7}]
    pad 2 $rail_x [track_y A $gate]
    land A $gate $rail_x

    # lift seg from its bar to metal4 and take it to the north edge
    rect via3 [expr {$cx - 1.0}] [expr {$cy + 0.3}] [expr {$cx + 1.0}] [expr {$cy + 2.2}]
    rect metal4 [expr {$cx - 1.1}] [expr {$cy + 0.2}] [expr {$cx + 1.1}] $edge_north
    pin $seg metal4 [expr {$cx - 1.1}] [expr {$edge_north - 1.0}] [expr {$cx + 1.1}] $edge_north
}

# Lift vcas from the joined source bars on the axis to the north edge
rect via3 -0.5 [expr {$cy - 2.2}] 0.5 [expr {$cy - 0.3}]
rect metal4 -0.8 [expr {$cy - 2.3}] 0.8 $edge_north
pin vcas metal4 -0.8 [expr {$edge_north - 1.0}] 0.8 $edge_north

# Put an ntap ring and a well of its own around both pass devices
# The well is on vcas, so the ring climbs to the source bars on the axis.
ring n {*}$pass_ring
lassign $pass_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
rect metal1 -1.0 [expr {$y1 - 0.25}] 1.0 [expr {$y1 + 0.65}]
stack 1 3 -0.9 [expr {$y1 - 0.15}] 0.9 [expr {$y1 + 0.46}]
rect metal3 -0.96 [expr {$y1 + 0.4}] 0.96 [expr {$cy - 2.2}]

# Place the hold follower XMhold_ref east of the dump side in its own ring
# Its gate contact is at the south end only, and the generator draws no vias
# on it, so the stripes and the gate run on metal1 to pads that hold four
# cuts a level. A tap strip joins the ring to the dump side's hold ring.
puts "lna_step: placing the hold level"
set ref_x 13.2
set ref_y 27.9
place_corner XMhold_ref sg13_lv_nmos $ref_x $ref_y w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
ring p 12.2 [expr {$ref_y - 1.35}] 15.0 [expr {$ref_y + 2.65}]
tap p [expr {$hold_x + $hold_ring_half}] 26.9 12.2 27.5

# join the gate to vcas, brought from the axis on metal3
set gate_x [expr {$ref_x + 0.405}]
set vcas_low [expr {$ref_y - 0.75}]
set vcas_high [expr {$ref_y - 0.02}]
rect metal1 [expr {$ref_x + 0.19}] [expr {$vcas_high - 0.1}] [expr {$ref_x + 0.62}] [expr {$ref_y + 0.255}]
stack 1 3 [expr {$gate_x - 0.305}] [expr {$vcas_low + 0.06}] [expr {$gate_x + 0.305}] [expr {$vcas_high - 0.06}]
rect metal3 -0.71 $vcas_low [expr {$gate_x + 0.365}] $vcas_high
rect via3 -0.65 [expr {$vcas_low + 0.06}] 0.65 [expr {$vcas_high - 0.06}]

# run the source stripe north to hold and the drain stripe north to vdd
set pad_low [expr {$ref_y + 1.45}]
set pad_high [expr {$ref_y + 2.06}]
foreach dx {0 0.51} {
    rect metal1 [expr {$ref_x + $dx}] [expr {$ref_y + 0.44}] [expr {$ref_x + $dx + 0.3}] [expr {$pad_low + 0.05}]
}
rect metal1 [expr {$ref_x - 0.51}] [expr {$pad_low - 0.06}] [expr {$ref_x + 0.3}] [expr {$pad_high + 0.06}]
stack 1 3 [expr {$ref_x - 0.45}] $pad_low [expr {$ref_x + 0.16}] $pad_high
stack 1 4 [expr {$ref_x + 0.64}] $pad_low [expr {$ref_x + 1.25}] $pad_high
set riser [expr {$hold_riser_x - $hold_riser_half}]
rect metal3 $riser [expr {$pad_low - 0.06}] [expr {$ref_x + 0.22}] [expr {$pad_high + 0.06}]
rect via3 [expr {$hold_riser_x - 0.65}] $pad_low [expr {$hold_riser_x + 0.65}] $pad_high
probe hold metal4 $riser 30.0 [expr {$hold_riser_x + $hold_riser_half}] 31.0

# Place XRhold west of the drain side, from the vss rail up to the hold riser
set res_x -13.5
set res_bottom 1.0
place_corner XRhold rppd [expr {$res_x - 0.25}] $res_bottom w 0.5 l 28 bar 0 guard 0 vias 0
set res_top [expr {$res_bottom + 28.86}]
rect metal1 [expr {$res_x - 0.23}] [expr {$edge_south + 0.04}] [expr {$res_x + 0.23}] [expr {$res_bottom + 0.23}]
stack 1 3 [expr {$res_x - 0.8}] [expr {$edge_south + 0.1}] [expr {$res_x + 0.8}] [expr {$edge_south + 0.5}]
set riser [expr {-$hold_riser_x}]
rect metal1 [expr {$res_x - 0.23}] [expr {$res_top - 0.23}] [expr {$riser + 0.36}] [expr {$res_top + 0.71}]
stack 1 4 [expr {$riser - 0.31}] [expr {$res_top + 0.04}] [expr {$riser + 0.3}] [expr {$res_top + 0.65}]

# Place Chold over the block with its bottom plate on the vss rail
# Its top plate is hold and meets the risers through the tabs.
place_corner XChold cap_cmim $edge_west $edge_south w 30 l 30 wmax 75 lmax 75
foreach x {-8.0 8.0} {
    stack 3 5 [expr {$x - 1.0}] [expr {$edge_south + 0.1}] [expr {$x + 1.0}] [expr {$edge_south + 0.5}]
}

# Join the logic nets across the channels with metal4 risers
# low_gain and pd run on to their pins on the south edge.
puts "lna_step: routing the logic"
set risers {drain_off -5.5 lgb -3.3 low_gain -1.1 pd 1.1 lgi 3.3 dump_off 5.5 pdb 7.7}
foreach {net x} $risers {
    set ys {}
    foreach channel {C B A} {
        if {[catch {track_y $channel $net} y]} continue
        pad 3 $x $y
        land $channel $net $x
        lappend ys $y
    }
    if {$net in {low_gain pd}} {
        lappend ys $edge_south
        pin $net metal4 [expr {$x - 0.3}] $edge_south [expr {$x + 0.3}] [expr {$edge_south + 0.6}]
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - $riser_half}] [lindex $ys 0] [expr {$x + $riser_half}] [lindex $ys end]
}

# Draw the tracks, checking that nets sharing a track keep apart
foreach channel {A B C} {
    foreach {y nets} $channel_slots($channel) {
        set spans {}
        foreach net $nets {
            if {![info exists landings($channel,$net)]} {
                error "$net has no landing in channel $channel"
            }
            set xs [lsort -real $landings($channel,$net)]
            set low [expr {[lindex $xs 0] - $pad_half}]
            set high [expr {[lindex $xs end] + $pad_half}]
            rect metal3 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
            lappend spans [list $low $high $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.3} {
                error "tracks of [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] meet in channel $channel"
            }
        }
    }
}

# Tie vss from the rings to the rail on the south edge
# Metal2 straps on both sides join the logic ring, the hold rings and the
# rail. vdd leaves the logic's ntap ring on metal3 for a riser east of the
# dump side, which feeds XMhold_ref and ends in the pin.
puts "lna_step: tying the supplies"
lassign $n_ring n_west n_low n_east n_high
foreach x [list $n_west $n_east] {
    rect metal2 [expr {$x - 0.3}] $edge_south [expr {$x + 0.3}] [expr {$cy - 0.6}]
    foreach y [list $n_low [expr {($n_low + $n_high) / 2.0}] $n_high [lindex $hold_ring_y 0]] {
        pad 1 $x $y
    }
    stack 2 3 [expr {$x - 0.2}] [expr {$edge_south + 0.1}] [expr {$x + 0.2}] [expr {$edge_south + 0.5}]
}
rect metal3 $edge_west $edge_south $edge_east [expr {$edge_south + 0.6}]
pin vss metal3 -9.0 $edge_south -7.0 [expr {$edge_south + 0.6}]

# take vdd from the logic's ring to its riser and pin
lassign $p_ring p_west p_low p_east p_high
set vdd_x 14.1
stack 1 3 [expr {$p_east - 0.19}] [expr {$p_low + 0.7}] [expr {$p_east + 0.19}] [expr {$p_low + 2.7}]
rect metal3 [expr {$p_east - 0.25}] [expr {$p_low + 0.64}] [expr {$vdd_x + 0.5}] [expr {$p_low + 2.76}]
rect via3 [expr {$vdd_x - 0.4}] [expr {$p_low + 0.7}] [expr {$vdd_x + 0.4}] [expr {$p_low + 2.7}]
rect metal4 [expr {$vdd_x - 0.5}] [expr {$p_low + 0.64}] [expr {$vdd_x + 0.5}] $edge_north
pin vdd metal4 [expr {$vdd_x - 0.5}] [expr {$edge_north - 1.0}] [expr {$vdd_x + 0.5}] $edge_north
puts "lna_step: block [format %.1f [expr {$edge_east - $edge_west}]] um by [format %.1f [expr {$edge_north - $edge_south}]] um"

} problem]} {
    puts stderr "lna_step: $problem"
    exit 1
}

# Write the switch block and a flattened copy for the rule measurement
if {[catch {write_cell lna_step} problem]} {
    puts stderr "lna_step: $problem"
    exit 1
}
quit -noprompt
