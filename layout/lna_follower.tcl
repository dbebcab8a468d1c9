# Velqa follower layout

drc off
units microns
load lna_follower

# Shared helpers: snap, rect, stack, pin, place, place_corner, shift, mos_bar
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Place a generated device turned a quarter turn, lower left corner on x, y
proc place_turned {inst device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    rotate 90
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    shift $inst [snap [expr {$x - $x1}]] [snap [expr {$y - $y1}]]
}

# Draw a ptap guard ring on the centre line x1, y1, x2, y2
# The ring is drawn apart from the generator's, whose metal1 runs 0.185 um
# from the gate bar and adds about 8 fF from gf to vss.
proc ptap_ring {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        rect metal1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
        rect psc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
        rect psd [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.08}] [expr {$y1 - 0.08}] [expr {$x + 0.08}] [expr {$y2 + 0.08}]
        rect psc [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
        rect psd [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
}

# Run a bar on metal3 and metal4 with a via3 array along it
proc double_bar {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {min($x1, $x2) + 0.06}] [expr {min($y1, $y2) + 0.06}] [expr {max($x1, $x2) - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

if {[catch {

# Set the outline
# The core sits above (in, vdd on the top edge), the mixer below (out and
# vss on the bottom edge) and the bias block to the right (vfg, vbf).
set edge_right 109.5
set edge_top 39.5

# Set the rows: follower Mf above the sink row Ms, both centred on mf_x
set mf_x 49.2
set mf_y 12.1
set mf_width 5
set mf_fingers 48
set ms_y 3.2
set ms_fingers 62
set ms_pitch 0.88
set ms_half_row [expr {$ms_fingers * $ms_pitch / 2.0}]

# Set the bars and the channels beside Mf where they leave
set out_low 0.5
set out_high 1.7
set vss_low 4.7
set vss_high 7.1
set vdd_low [expr {$mf_y + 5.0}]
set vdd_high [expr {$mf_y + 6.5}]
set left_channel [list [expr {$mf_x - 16.8}] [expr {$mf_x - 14.6}]]
set right_channel [list [expr {$mf_x + 14.6}] [expr {$mf_x + 16.8}]]

# Place the follower
# Drain vias cover the upper half of each stripe and source vias the lower
# half, which keeps the drain-source capacitance between stripes low.
puts "lna_follower: placing the follower and the sink"
place XMf sg13_lv_nmos $mf_x $mf_y w $mf_width l 0.13 nf $mf_fingers guard 0 viadrn -45 viasrc +45
set mf_ring_x 13.4
set mf_ring_y 3.9
ptap_ring [expr {$mf_x - $mf_ring_x}] [expr {$mf_y - $mf_ring_y}] [expr {$mf_x + $mf_ring_x}] [expr {$mf_y + $mf_ring_y}]

# Strap the follower gates at both ends and lift both rails on the Cc side
# Cut rows along the rails, or lifts at the far end too, add 9 to 16 fF from
# gf to vdd and vss, which costs more gain than the rail resistance does.
# The rails are joined at the far end instead.
set gate_y [expr {$mf_width / 2.0 + 0.22}]
set first_gate [expr {$mf_x - $mf_fingers * 0.255 + 0.255}]
set last_gate [expr {$mf_x + $mf_fingers * 0.255 - 0.255}]
set lift_inner 12.55
set lift_outer 14.25
set join_inner 12.6
set join_outer 12.9
foreach side {-1 1} {
    set y [expr {$mf_y + $side * $gate_y}]
    rect metal1 [expr {$first_gate - 0.215}] [expr {$y - 0.105}] [expr {$last_gate + 0.215}] [expr {$y + 0.105}]
    rect metal2 [expr {$mf_x - $lift_outer}] [expr {$y - 0.145}] [expr {$mf_x + $join_outer}] [expr {$y + 0.145}]
    rect metal2 [expr {$mf_x - $lift_outer - 0.06}] $y [expr {$mf_x - $lift_inner + 0.06}] [expr {$mf_y + $side * 3.0}]
    stack 2 6 [expr {$mf_x - $lift_inner}] [expr {$mf_y + $side * 3.0}] [expr {$mf_x - $lift_outer}] [expr {$mf_y + $side * 4.6}]
}
rect metal2 [expr {$mf_x + $join_inner}] [expr {$mf_y - $gate_y - 0.145}] [expr {$mf_x + $join_outer}] [expr {$mf_y + $gate_y + 0.145}]

# Join the lifts to the top plate of Cc on TopMetal1
rect metal6 30.0 [expr {$mf_y - 5.05}] [expr {$mf_x - $lift_inner + 0.45}] [expr {$mf_y + 5.05}]

# Strap the drains (vdd) and sources (out) with bars doubled on metal4
# The bars stand 0.8 um apart, which lowers the out to vdd coupling, and
# run out into the channels at either end of the row.
set bar_left [lindex $left_channel 0]
set bar_right [lindex $right_channel 1]
set bar_gap 0.4
set bar_half [expr {$mf_width / 2.0 - 0.185}]
set inner_from [expr {$mf_x - 12.0}]
set inner_to [expr {$mf_x + 12.0}]
foreach sign {1 -1} start {0 1} {
    set low [expr {$mf_y + $sign * $bar_gap}]
    set high [expr {$mf_y + $sign * $bar_half}]
    double_bar $bar_left $low $bar_right $high
    for {set k $start} {$k <= $mf_fingers} {incr k 2} {
        set x [expr {$mf_x + [mos_stripe_x $mf_fingers $k]}]
        rect via2 [expr {$x - 0.1}] [expr {$mf_y + $sign * ($bar_gap + 0.06)}] [expr {$x + 0.1}] [expr {$mf_y + $sign * 2.2}]
    }
}

# Raise vdd from both ends of the drain bar to the bus above the row
foreach channel [list $left_channel $right_channel] {
    lassign $channel x1 x2
    double_bar $x1 [expr {$mf_y + $bar_gap}] $x2 $vdd_high
}
double_bar $bar_left $vdd_low $bar_right $vdd_high
rect metal4 [expr {$mf_x - 3.0}] $vdd_high [expr {$mf_x + 3.0}] $edge_top
pin vdd metal4 [expr {$mf_x - 3.0}] [expr {$edge_top - 1.0}] [expr {$mf_x + 3.0}] $edge_top

# Drop out from both ends of the source bar to the sink's drain bar
# The drops cross the sink's vss bar, so below Mf they are metal4 only.
foreach channel [list $left_channel $right_channel] {
    lassign $channel x1 x2
    rect metal3 $x1 [expr {$vss_high + 0.6}] $x2 [expr {$mf_y - $bar_gap}]
    rect metal4 $x1 $out_low $x2 [expr {$mf_y - $bar_gap}]
    rect via3 [expr {$x1 + 0.06}] [expr {$vss_high + 0.66}] [expr {$x2 - 0.06}] [expr {$mf_y - $bar_gap - 0.06}]
}

# Place the sink row with a dummy finger at each end
# Stripes 0 and 62 join the vss sources, so the end fingers are shorted
# dummies. Metal2 covers only the middle 70% of each stripe, to keep the
# gate rail clear of it. The gates are contacted on the top only, so the
# drains reach the out bar without crossing vbf. The generator's own ring
# comes too close to the gates without the bottom contacts (pSD.j), so the
# ring is drawn here, and the cell is placed by its top edge.
set ms_x $mf_x
place XMs sg13_lv_nmos $ms_x $ms_y w 1 l 0.5 nf $ms_fingers guard 0 viasrc 70 viadrn 70 botc 0
select cell XMs
lassign [box values] x1 y1 x2 y2
shift XMs 0 [snap [expr {$ms_y + 0.87 - $y2}]]
set ms_ring [expr {$ms_half_row + 0.51}]
ptap_ring [expr {$ms_x - $ms_ring}] [expr {$ms_y - 1.09}] [expr {$ms_x + $ms_ring}] [expr {$ms_y + 1.09}]

# Strap the sink gates and run the rail out beyond the ring
# The rail is widened outward over the ring, since it feeds 62 gates from one end.
set ms_gate_y 0.72
set ms_first [expr {$ms_x - $ms_half_row + $ms_pitch / 2.0}]
set ms_last [expr {$ms_x + $ms_half_row - $ms_pitch / 2.0}]
set join_x [expr {$ms_x + $ms_ring + 0.35}]
set y [expr {$ms_y + $ms_gate_y}]
rect metal1 [expr {$ms_first - 0.215}] [expr {$y - 0.105}] [expr {$ms_last + 0.215}] [expr {$y + 0.105}]
rect metal2 [expr {$ms_first - 0.14}] [expr {$y - 0.145}] [expr {$join_x + 0.5}] [expr {$ms_y + 1.5}]

# Run the sink drains down to the out bar and the sources up to the vss bar
# Each stripe's metal2 is widened to the minimum metal2 area.
for {set k 0} {$k <= $ms_fingers} {incr k} {
    set x [expr {$ms_x - $ms_half_row + $ms_pitch * $k}]
    rect metal2 [expr {$x - 0.12}] [expr {$ms_y - 0.345}] [expr {$x + 0.12}] [expr {$ms_y + 0.345}]
    rect via2 [expr {$x - 0.1}] [expr {$ms_y - 0.25}] [expr {$x + 0.1}] [expr {$ms_y + 0.25}]
    if {$k % 2 == 0 && $k > 0 && $k < $ms_fingers} {
        rect metal3 [expr {$x - 0.15}] [expr {$out_high - 0.1}] [expr {$x + 0.15}] [expr {$ms_y + 0.31}]
    } else {
        rect metal3 [expr {$x - 0.15}] [expr {$ms_y - 0.31}] [expr {$x + 0.15}] [expr {$vss_low + 0.1}]
    }
}
set drain_first [expr {$ms_x - $ms_half_row + 2 * $ms_pitch}]
set drain_last [expr {$ms_x + $ms_half_row - 2 * $ms_pitch}]
double_bar [expr {$drain_first - 0.3}] $out_low [expr {$drain_last + 0.3}] $out_high
pin out metal4 [expr {$ms_x - 2.0}] 0.0 [expr {$ms_x + 2.0}] $out_high

# Run the vss bar over the sink, doubled on metal5 from the left drop into Cb
set vss_left [expr {$ms_x - $ms_ring - 0.9}]
set vss_right [expr {$ms_x + $ms_half_row + 0.15}]
rect metal3 $vss_left $vss_low $vss_right $vss_high
rect metal5 [expr {[lindex $left_channel 1] + 1.3}] $vss_low [expr {[lindex $right_channel 1] + 1.5}] $vss_high
foreach {x1 x2} [list [expr {[lindex $left_channel 1] + 1.6}] [expr {[lindex $right_channel 0] - 0.5}] \
                      [expr {[lindex $right_channel 1] + 0.6}] [expr {$vss_right - 0.35}]] {
    stack 3 5 $x1 [expr {$vss_low + 0.3}] $x2 [expr {$vss_high - 0.3}]
}

# Tie the guard rings to the vss bar
# The straps leave from the ring sides, away from the sink's gate bar (M1.e).
foreach side {-1 1} {
    set x [expr {$mf_x + $side * $mf_ring_x}]
    rect metal1 [expr {$x - 0.08}] [expr {$vss_low + 0.2}] [expr {$x + 0.08}] [expr {$mf_y - $mf_ring_y}]
    stack 1 3 [expr {$x - $side * 0.08}] [expr {$vss_low + 0.35}] [expr {$x + $side * 0.7}] [expr {$vss_high - 0.35}]
}
set ring_x [expr {$ms_x - $ms_ring}]
rect metal1 [expr {$ring_x - 0.9}] [expr {$ms_y - 0.5}] [expr {$ring_x + 0.08}] [expr {$vss_high - 0.2}]
stack 1 3 [expr {$ring_x - 0.8}] [expr {$vss_low + 0.35}] [expr {$ring_x - 0.02}] [expr {$vss_high - 0.35}]

# Place the capacitors beside the follower
# Every cap_cmim gets wmax and lmax of 75 um, since the generator's 30 um
# clamp is not a kit rule.
puts "lna_follower: placing the capacitors"
set cap_bottom 5.0
place_corner XCc cap_cmim 0.5 $cap_bottom w 30 l 30 wmax 75 lmax 75
place_corner XCb cap_cmim 66.6 $cap_bottom w 30 l 30 wmax 75 lmax 75
set cap_top [expr {$cap_bottom + 31.2}]

# Lift vbf from the sink gates to the top plate of Cb
set vbf_x [expr {$join_x + 1.0}]
rect metal2 $join_x [expr {$ms_y - 0.9}] [expr {$vbf_x + 2.0}] [expr {$ms_y + 0.9}]
stack 2 6 [expr {$vbf_x + 0.05}] [expr {$ms_y - 0.85}] [expr {$vbf_x + 1.95}] [expr {$ms_y + 0.85}]
rect metal6 [expr {$vbf_x - 0.4}] [expr {$ms_y - 1.3}] [expr {$vbf_x + 2.4}] [expr {$cap_bottom + 2.0}]
rect metal6 94.0 18.0 $edge_right 21.0
pin vbf metal6 [expr {$edge_right - 2.0}] 18.0 $edge_right 21.0

# Run vss from the bottom plate of Cb to the bottom edge
rect metal5 84.0 0.0 94.0 [expr {$cap_bottom + 0.5}]
pin vss metal5 84.0 0.0 94.0 1.0

# Run in from the bottom plate of Cc to the top edge
rect metal5 8.0 [expr {$cap_top - 1.0}] 24.0 $edge_top
pin in metal5 8.0 [expr {$edge_top - 1.0}] 24.0 $edge_top

# Place the gate feed Rg along the top edge, gf end on the left
# The generator draws one contact at each end of the poly, and the vias
# above it are drawn here.
puts "lna_follower: placing the gate feed"
set rg_y 38.2
set rg_left 2.0
place_turned XRg rsil $rg_left [expr {$rg_y - 0.25}] w 0.5 l 105 bar 0 guard 0 vias 0
set rg_right [expr {$rg_left + 105.7}]

# Tie the gf end to the top plate of Cc on TopMetal1
rect metal1 0.3 [expr {$rg_y - 0.8}] [expr {$rg_left + 0.3}] [expr {$rg_y + 0.8}]
stack 1 2 0.5 [expr {$rg_y - 0.7}] [expr {$rg_left + 0.1}] [expr {$rg_y + 0.7}]
stack 2 6 0.5 [expr {$rg_y - 0.7}] [expr {$rg_left + 2.4}] [expr {$rg_y + 0.7}]
rect metal6 0.05 [expr {$cap_top - 1.2}] [expr {$rg_left + 2.85}] [expr {$rg_y + 1.15}]

# Tie the vfg end to its pin on the right edge
rect metal1 [expr {$rg_right - 0.3}] [expr {$rg_y - 0.8}] [expr {$edge_right - 0.1}] [expr {$rg_y + 0.8}]
stack 1 3 [expr {$rg_right - 0.1}] [expr {$rg_y - 0.7}] [expr {$edge_right - 0.3}] [expr {$rg_y + 0.7}]
pin vfg metal3 [expr {$edge_right - 1.0}] [expr {$rg_y - 0.7}] $edge_right [expr {$rg_y + 0.7}]

} problem]} {
    puts stderr "lna_follower: $problem"
    exit 1
}

# Write the follower and a flattened copy for the rule measurement
if {[catch {write_cell lna_follower} problem]} {
    puts stderr "lna_follower: $problem"
    exit 1
}
quit -noprompt
