# Velqa LNA core layout

drc off
units microns
load lna_core

# Shared helpers: snap, rect, pair, stack, pin, probe, place, mos_gates, mos_bar
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Climb from a metal2 gate rail to metal5 with cut rows along it
# The rows stand 0.6 um outward of the rail, over the guard ring, to keep
# them clear of the drain and source bars, and stop one finger short of the
# inner end, where the bars leave.
set wall_offset 0.6
proc gate_wall {x1 x2 y outward} {
    global wall_offset
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    set wall [expr {$y + $outward * $wall_offset}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y - $outward * 0.145}] [expr {$x2 + 0.06}] [expr {$wall + $outward * 0.16}]
    foreach metal {metal3 metal4} cut {via2 via3} {
        rect $cut $x1 [expr {$wall - 0.1}] $x2 [expr {$wall + 0.1}]
        rect $metal [expr {$x1 - 0.06}] [expr {$wall - 0.16}] [expr {$x2 + 0.06}] [expr {$wall + 0.16}]
    }
    rect via4 $x1 [expr {$wall - 0.1}] $x2 [expr {$wall + 0.1}]
    rect metal5 [expr {$x1 - 0.06}] [expr {$wall - 0.36}] [expr {$x2 + 0.06}] [expr {$wall + 0.36}]
}

# Put a TopVia1 row on a gate wall, under a TopMetal1 plate drawn apart
proc gate_topvia {x1 x2 y} {
    rect via5 $x1 [expr {$y - 0.31}] $x2 [expr {$y + 0.31}]
}

# Double a bar on metal4, with a via3 row along it
proc bar_double {x1 y1 x2 y2 via_x1 via_x2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 $via_x1 [expr {min($y1, $y2) + 0.06}] $via_x2 [expr {max($y1, $y2) - 0.06}]
}

if {[catch {

# Set the outline and the RF rows
set edge_x 95.0
set edge_top 76.0
set edge_bottom -129.0
set rf_width 3
set rf_fingers 32
set rf_vias {viadrn -45 viasrc +45}
set rf_reach 1.15
set input_vias {viadrn -45 viasrc +45}
set source_reach $rf_reach
set branch_x 35.25
set row_gap 6.2
set rd_x 68.0
set ring_x [mos_ring_x $rf_fingers]
set rail_far [expr {$branch_x + $ring_x + 1.0}]
set rail_near [expr {$rail_far - 0.5}]
set bar_end [expr {-[mos_stripe_x $rf_fingers 0] + 0.1}]

# Place the input pair and the cascodes
# Drain and source vias cover only the half of each stripe that meets its
# bar, which lowers the drain-source capacitance between the stripes.
puts "lna_core: placing the RF devices"
place XM0 sg13_lv_nmos [expr {-$branch_x}] 0 w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$input_vias
place XM1 sg13_lv_nmos $branch_x 0 w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$input_vias
place XM2 sg13_lv_nmos [expr {-$branch_x}] $row_gap w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$rf_vias
place XM3 sg13_lv_nmos $branch_x $row_gap w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$rf_vias

# Strap the gates, joined on the outer side
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    mos_gates $cx 0 $rf_fingers $rf_width $sign
    mos_gates $cx $row_gap $rf_fingers $rf_width $sign
}

# Feed every gate rail along its length from metal5
# A rail fed from one end through a single stack puts ohms in series with
# 32 gates, so each rail climbs to metal5 through cut rows over the fingers.
set gate_y [expr {$rf_width / 2.0 + 0.22}]
set finger_span [expr {-[mos_stripe_x $rf_fingers 0] - 0.255}]
set plate_inner 27.45
set topvia_inner [expr {$plate_inner + 0.45}]
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    set outer [expr {$cx + $sign * $finger_span}]
    set inner [expr {$cx - $sign * ($finger_span - 0.51)}]
    foreach cy [list 0 $row_gap] {
        foreach rail {-1 1} {
            if {$cy != 0 && $rail < 0} continue
            gate_wall $outer $inner [expr {$cy + $rail * $gate_y}] $rail
        }
    }
    set wall_y [expr {$gate_y + $wall_offset}]
    foreach y [list [expr {-$wall_y}] $wall_y [expr {$row_gap + $wall_y}]] {
        gate_topvia $outer [expr {$sign * $topvia_inner}] $y
    }

    # join the cascode rails at both ends on metal5
    foreach end [list $outer $inner] inward [list [expr {-$sign}] $sign] {
        set x [expr {$end - $inward * 0.06}]
        rect metal5 $x [expr {$row_gap - $wall_y - 0.36}] [expr {$x + $inward * 0.6}] [expr {$row_gap + $wall_y + 0.36}]
    }
}

# Link the cascode nodes x0 and x1
# The drain bar of M0 (M1) and the source bar of M2 (M3) leave on the inner
# side and meet in a short metal3 link, which climbs to the plate of Cx (Cxd).
set link_far [expr {$branch_x - $ring_x - 1.1}]
set link_near [expr {$link_far - 1.5}]
set ring_edge [expr {$branch_x + $ring_x - 0.1}]
mos_bar [expr {-$branch_x}] 0 $rf_fingers $rf_width drain [expr {-$ring_edge}] [expr {-$link_near}] $rf_reach
mos_bar [expr {-$branch_x}] $row_gap $rf_fingers $rf_width source [expr {-$ring_edge}] [expr {-$link_near}] $rf_reach
mos_bar $branch_x 0 $rf_fingers $rf_width drain $ring_edge $link_near $rf_reach
mos_bar $branch_x $row_gap $rf_fingers $rf_width source $ring_edge $link_near $rf_reach
rect metal3 [expr {-$link_far}] 0.15 [expr {-$link_near}] [expr {$row_gap - 0.15}]
rect metal3 $link_far 0.15 $link_near [expr {$row_gap - 0.15}]
stack 3 5 [expr {-$link_far + 0.2}] 0.6 [expr {-$link_near - 0.2}] [expr {$row_gap - 0.6}]
stack 3 5 [expr {$link_far - 0.2}] 0.6 [expr {$link_near + 0.2}] [expr {$row_gap - 0.6}]

# Double the x0 and x1 bars on metal4 and link them on the outer side too
# Each bar then carries half its branch at either end.
set outer_near [expr {$rail_near - 0.2}]
set outer_far [expr {$rail_far + 0.78}]
set bar_half [expr {$rf_width / 2.0 - 0.185}]
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    bar_double [expr {$sign * $outer_far}] 0.15 [expr {$sign * $link_near}] $bar_half [expr {$cx - 8.2}] [expr {$cx + 8.2}]
    bar_double [expr {$sign * $outer_far}] [expr {$row_gap - $bar_half}] [expr {$sign * $link_near}] [expr {$row_gap - 0.15}] [expr {$cx - 8.2}] [expr {$cx + 8.2}]
    rect metal4 [expr {$sign * $outer_near}] 0.15 [expr {$sign * $outer_far}] [expr {$row_gap - 0.15}]
    rect metal4 [expr {$sign * $link_far}] 0.15 [expr {$sign * $link_near}] [expr {$row_gap - 0.15}]
}

# Place Cx and its dummy Cxd as mirror images with the bottom plate on x0, x1
# The cap_cmim generator clamps each side to 30 um unless wmax and lmax are
# given, which is not a kit rule, so every capacitor sets them to 75 um.
puts "lna_core: placing the capacitors"
set cx_size 20
set cx_gap 2.5
set cx_bottom -12
set plate_edge [expr {$cx_gap + $cx_size + 1.2}]
place_corner XCx cap_cmim [expr {-$plate_edge}] $cx_bottom w $cx_size l $cx_size wmax 75 lmax 75
place_corner XCxd cap_cmim $cx_gap $cx_bottom w $cx_size l $cx_size wmax 75 lmax 75
pair metal5 [expr {-$link_far}] 0.4 [expr {-$plate_edge + 0.3}] [expr {$row_gap - 0.4}]
probe x0 metal3 [expr {-$link_far}] 2.0 [expr {-$link_near}] 3.0
probe x1 metal3 $link_far 2.0 $link_near 3.0

# Strap the top plate of Cxd to x1
rect metal6 [expr {$plate_edge - 1.2}] 0.55 [expr {$link_far + 0.3}] [expr {$row_gap - 0.55}]
stack 5 6 [expr {$link_near + 0.1}] 1.0 [expr {$link_far - 0.2}] [expr {$row_gap - 1.0}]

# Route g1 from the top plate of Cx under Cxd and M1 to Cex1
set g1_low -17.0
set g1_high -15.0
rect metal6 -15.0 $g1_low -10.0 [expr {$cx_bottom + 1.0}]
rect metal6 -15.0 $g1_low 55.0 $g1_high
rect metal6 50.0 $g1_low 55.0 -12.0

# Place the gate-source capacitors beside the input pair
set cex_top 5.2
set cex_near 48.3
place_corner XCex0 cap_cmim [expr {-$cex_near - 15.2}] [expr {$cex_top - 15.2}] w 14 l 14 wmax 75 lmax 75
place_corner XCex1 cap_cmim $cex_near [expr {$cex_top - 19.2}] w 18 l 18 wmax 75 lmax 75

# Widen the sources s0 and s1 with metal4 along the device
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    set far [expr {$sign * ($cex_near + 0.7)}]
    set near [expr {$cx - $sign * $bar_end}]
    mos_bar $cx 0 $rf_fingers $rf_width source $far $near $source_reach
    rect metal4 $far [expr {-$rf_width / 2.0 + 0.185}] $near -0.15
    rect via3 [expr {$cx - 8.2}] [expr {-$rf_width / 2.0 + 0.25}] [expr {$cx + 8.2}] -0.21
}

# Drop the sources to the bottom plates of Cex0 and Cex1
pair metal3 [expr {-$cex_near - 0.7}] -4.5 [expr {-$rail_far - 0.3}] -0.15
pair metal4 [expr {-$cex_near - 0.7}] -4.5 [expr {-$rail_far - 0.3}] -0.15
pair_stack 3 5 [expr {-$cex_near - 0.4}] -4.2 [expr {-$rail_far - 0.6}] -0.5
pair metal5 [expr {-$cex_near - 0.7}] -8.5 [expr {-$rail_far - 0.3}] -0.4

# Take the sources out at the inner end too, back under the row on TopMetal1
# The return keeps 1.64 um from the gate plate above it and from Cex0.
set exit_near [expr {$branch_x - $bar_end + 0.06}]
set exit_far [expr {$exit_near - 1.1}]
set return_low -8.5
set return_high -4.7
set return_outer [expr {$cex_near - 0.85}]
set return_inner 25.4
pair metal3 [expr {-$exit_near}] -4.9 [expr {-$exit_far}] -0.15
pair metal4 [expr {-$exit_near}] -4.9 [expr {-$exit_far}] -0.15
pair via3 [expr {-$exit_near + 0.06}] -4.84 [expr {-$exit_far - 0.06}] -0.21
pair_stack 3 5 [expr {-$exit_near + 0.1}] -4.8 [expr {-$exit_far - 0.1}] -3.0
pair metal5 [expr {-$exit_near - 0.55}] $return_low [expr {-$return_inner}] -2.94
pair metal6 [expr {-$return_outer}] $return_low [expr {-$return_inner}] $return_high
pair via5 [expr {-$exit_near - 0.45}] [expr {$return_low + 0.45}] [expr {-$return_inner - 0.5}] [expr {$return_high - 0.45}]
pair via5 [expr {-$return_outer + 0.45}] [expr {$return_low + 0.45}] [expr {-$rail_far - 0.43}] [expr {$return_high - 0.45}]

# Plate the gates of M0 and M1 with TopMetal1 from Cex0 and Cex1
probe g0 metal6 [expr {-$cex_near - 1.2}] -0.1 [expr {-$rail_far - 0.1}] 2.4
pair metal6 [expr {-$cex_near - 0.8}] [expr {-$wall_y - 0.73}] [expr {-$plate_inner}] [expr {$wall_y + 0.73}]
# Run the cascode drains d0 and d1 out to the edge, doubled on metal4
# Each drain bar also leaves at its inner end and comes back above the row.
set route_low [expr {$row_gap + 0.15}]
set route_high 8.35
set return_drain_low 9.3
set return_drain_high 10.9
set drop_near 46.0
set drop_far 47.5
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    mos_bar $cx $row_gap $rf_fingers $rf_width drain [expr {$sign * ($rail_far + 0.3)}] [expr {$cx - $sign * $bar_end}] $rf_reach
    bar_double [expr {$sign * ($rail_far + 0.3)}] $route_low [expr {$sign * ($exit_far - 0.5)}] [expr {$row_gap + $bar_half}] [expr {$cx - 8.2}] [expr {$cx + 8.2}]
    rect metal4 [expr {$sign * $exit_near}] $route_low [expr {$sign * ($exit_far - 0.5)}] $return_drain_high
    rect metal4 [expr {$sign * ($exit_far - 0.5)}] $return_drain_low [expr {$sign * $drop_far}] $return_drain_high
    rect metal4 [expr {$sign * $drop_near}] $route_low [expr {$sign * $drop_far}] $return_drain_high
}
pair metal3 [expr {-$edge_x}] $route_low [expr {-$rail_far - 0.3}] $route_high
pair metal4 [expr {-$rd_x - 1.5}] $route_low [expr {-$rail_far - 0.3}] $route_high
pair via3 [expr {-$rd_x - 1.0}] [expr {$route_low + 0.06}] [expr {-$rail_far - 0.5}] [expr {$route_high - 0.06}]
pin d0 metal3 [expr {-$edge_x}] $route_low [expr {-$edge_x + 1.0}] $route_high
pin d1 metal3 $edge_x $route_low [expr {$edge_x - 1.0}] $route_high

# Place the drain resistors with d0, d1 at the bottom and vdd at the top
# Every rsil takes bar 0, because the kit's deck refuses bar contacts (CntB.h1).
puts "lna_core: placing the resistors"
set rd_bottom 9.2
set rd_top [expr {$rd_bottom + 60.2}]
place_corner XRD0 rsil [expr {-$rd_x - 1.0}] $rd_bottom w 2 l 59.5 bar 0 guard 0
place_corner XRD1 rsil [expr {$rd_x - 1.0}] $rd_bottom w 2 l 59.5 bar 0 guard 0
pair_stack 2 3 [expr {-$rd_x - 0.8}] $rd_bottom [expr {-$rd_x + 0.8}] [expr {$rd_bottom + 0.4}]
pair metal3 [expr {-$rd_x - 1.5}] 8.0 [expr {-$rd_x + 1.5}] [expr {$rd_bottom + 0.46}]
pair_stack 2 7 [expr {-$rd_x - 2.0}] [expr {$rd_top - 0.8}] [expr {-$rd_x + 2.0}] [expr {$rd_top + 3.2}]

# Plate the cascode gates with TopMetal1 and feed them from the axis
# The TopMetal2 bus meets its feed only on the axis, so M2 and M3 see the
# same path from the pin and from Cvcas.
set vcas_plate_low [expr {$row_gap + $wall_y - 0.73}]
set vcas_bus_low 9.0
set vcas_bus_high 11.0
set vcas_feed_low 13.2
set vcas_feed_high 15.2
set cascode_outer [expr {$branch_x + $finger_span + 0.45}]
pair metal6 [expr {-$cascode_outer}] $vcas_plate_low [expr {-$plate_inner}] $vcas_bus_high
rect metal7 [expr {-$cascode_outer}] $vcas_bus_low $cascode_outer $vcas_bus_high
pair via6 [expr {-$cascode_outer + 0.3}] [expr {$vcas_bus_low + 0.05}] [expr {-$plate_inner - 0.3}] [expr {$vcas_bus_high - 0.05}]
rect metal7 -1.0 $vcas_bus_low 1.0 $vcas_feed_high
rect metal7 -1.0 $vcas_feed_low $edge_x $vcas_feed_high
pin vcas metal7 [expr {$edge_x - 2.0}] $vcas_feed_low $edge_x $vcas_feed_high

# Place the bias diode MB as the middle finger of a three-finger row
# The outer fingers are dummies with drain and source shorted, so MB has poly
# at the finger pitch on both sides, as an interior finger of M0 has. Stripes
# 0 and 1 are vss, 2 and 3 nbias, and metal1 links each pair across a dummy.
set mb_y 4.0
set mb_fingers 3
set mb_ring [mos_ring_x $mb_fingers]
place XMB sg13_lv_nmos 0 $mb_y w 3 l 0.13 nf $mb_fingers guard 1 {*}$rf_vias
mos_gates 0 $mb_y $mb_fingers 3 1
rect metal1 [expr {-$mb_ring + 0.015}] [expr {$mb_y - 0.5}] [expr {[mos_stripe_x $mb_fingers 1] + 0.045}] [expr {$mb_y + 0.5}]
rect metal1 [expr {[mos_stripe_x $mb_fingers 2] - 0.045}] [expr {$mb_y - 0.5}] [expr {[mos_stripe_x $mb_fingers 3] + 0.045}] [expr {$mb_y + 0.5}]
set diode_x [mos_stripe_x $mb_fingers 2]
rect metal1 [expr {$diode_x - 0.08}] [expr {$mb_y + 1.0}] [expr {$diode_x + 0.08}] [expr {$mb_y + 1.7}]

# Run the bias bus nbias from MB to both sides
set nbias_low 10.4
set nbias_high 11.0
set rb_outer 93.0
set mb_rail [expr {$mb_ring + 0.5}]
rect metal2 $mb_rail [expr {$mb_y + 1.8}] [expr {$mb_rail + 0.5}] [expr {$nbias_high + 0.2}]
stack 2 3 [expr {$mb_rail - 0.1}] [expr {$nbias_low - 0.1}] [expr {$mb_rail + 0.6}] [expr {$nbias_high + 0.1}]
rect metal3 [expr {-$edge_x}] $nbias_low $rb_outer $nbias_high
pin nbias metal3 [expr {-$edge_x}] $nbias_low [expr {-$edge_x + 1.0}] $nbias_high

# Place the fast-charge switches and run their gate bus fc
set mf_x 73.0
set mf_y 2.0
set fc_low 14.2
set fc_high 14.8
place XMF0 sg13_lv_nmos [expr {-$mf_x}] $mf_y w 5 l 0.13 nf 2 guard 1
place XMF1 sg13_lv_nmos $mf_x $mf_y w 5 l 0.13 nf 4 guard 1
mos_gates [expr {-$mf_x}] $mf_y 2 5 -1
mos_gates $mf_x $mf_y 4 5 1
rect metal2 [expr {-$mf_x - 2.02}] [expr {$mf_y + 2.5}] [expr {-$mf_x - 1.52}] $fc_high
rect metal2 [expr {$mf_x + 2.03}] [expr {$mf_y + 2.5}] [expr {$mf_x + 2.53}] $fc_high
rect metal2 [expr {-$edge_x}] $fc_low [expr {$mf_x + 2.53}] $fc_high
pin fc metal2 [expr {-$edge_x}] $fc_low [expr {-$edge_x + 1.0}] $fc_high

# Tie MF0 to g0 on the top plate of Cex0 and to nbias
mos_bar [expr {-$mf_x}] $mf_y 2 5 drain [expr {-$mf_x - 0.61}] -66.0
stack 3 6 -68.0 [expr {$mf_y + 0.25}] -66.2 [expr {$mf_y + 2.2}]
rect metal6 -68.4 [expr {$mf_y - 0.2}] [expr {-$cex_near - 14.0}] [expr {$mf_y + 2.65}]
mos_bar [expr {-$mf_x}] $mf_y 2 5 source [expr {-$rb_outer}] [expr {-$mf_x + 0.1}]

# Tie MF1 to vb1 and to nbias
mos_bar $mf_x $mf_y 4 5 drain [expr {$mf_x - 1.12}] 89.9
stack 3 5 86.2 [expr {$mf_y + 0.25}] 89.8 [expr {$mf_y + 2.2}]
stack 5 7 86.0 [expr {$mf_y + 0.25}] 90.0 [expr {$mf_y + 4.25}]
mos_bar $mf_x $mf_y 4 5 source [expr {$mf_x - 0.61}] $rb_outer

# Draw RB0 and RB1 as straight segments in series
# The kit's resistor models take l as one segment when b is set, and Magic
# does not extract the generator's snake, so the segments are drawn apart.
set rb_top -11.5
set rb_pitch 0.8
set rb_segments {RB0 rppd 19 2 -1 RB1 rsil 28 10 1}
foreach {name device length count sign} $rb_segments {
    set height [expr {$length + 0.7}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$sign < 0 ? -$rb_outer + $rb_pitch * $i : $rb_outer - 0.5 - $rb_pitch * $i}]
        place_corner X${name}_$i $device $left [expr {$rb_top - $height}] w 0.5 l $length bar 0 guard 0 vias 0
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set left [expr {$sign < 0 ? -$rb_outer + $rb_pitch * $i : $rb_outer - 0.5 - $rb_pitch * ($i + 1)}]
        if {$i % 2 == 0} {
            set y [expr {$rb_top - $height + 0.15}]
        } else {
            set y [expr {$rb_top - 0.15}]
        }
        rect metal1 [expr {$left + 0.02}] [expr {$y - 0.105}] [expr {$left + $rb_pitch + 0.48}] [expr {$y + 0.105}]
    }

    # tie the inner end to g0 (RB0) or vb1 (RB1) on TopMetal1
    set end [expr {$sign * ($rb_outer - $rb_pitch * ($count - 1))}]
    rect metal1 [expr {$end - $sign * 0.02}] [expr {$rb_top - 0.255}] [expr {$end - $sign * 1.6}] [expr {$rb_top - 0.045}]
    stack 1 6 [expr {$end - $sign * 0.45}] [expr {$rb_top - 0.25}] [expr {$end - $sign * 2.3}] [expr {$rb_top + 1.35}]
    dict set rb_end $name [expr {abs($end)}]
}

# Tie the outer resistor ends to nbias and MF0, MF1
set drop [expr {$rb_outer - 0.05}]
pair_stack 1 2 -$drop [expr {$rb_top - 0.25}] [expr {-$drop + 0.4}] [expr {$rb_top + 0.4}]
pair metal2 -$rb_outer [expr {$rb_top - 0.4}] [expr {-$rb_outer + 0.5}] $nbias_high
pair_stack 2 3 -$drop [expr {$nbias_low + 0.05}] [expr {-$drop + 0.4}] [expr {$nbias_high - 0.05}]
pair_stack 2 3 -$drop [expr {$mf_y - 0.2}] [expr {-$drop + 0.4}] [expr {$mf_y + 1.7}]

# Run the inner ends on to g0 and vb1
set g0_end [dict get $rb_end RB0]
set vb1_end [dict get $rb_end RB1]
rect metal6 [expr {-$g0_end + 0.15}] [expr {$rb_top - 1.6}] -80.0 [expr {$rb_top + 1.2}]
rect metal6 [expr {-$g0_end + 0.15}] [expr {$rb_top - 1.6}] [expr {-$cex_near - 8.0}] [expr {$rb_top + 0.5}]
rect metal6 [expr {-$cex_near - 13.0}] [expr {$rb_top - 1.6}] [expr {-$cex_near - 8.0}] [expr {$cex_top - 13.0}]
rect metal6 [expr {$vb1_end - 0.15}] [expr {$rb_top - 1.6}] 90.0 [expr {$rb_top + 1.2}]
stack 6 7 86.0 [expr {$rb_top - 3.0}] 90.0 [expr {$rb_top + 1.0}]

# Place the large capacitors in two bands below the devices
set band1_top -20.0
set band2_top -75.6
place_corner XCin cap_cmim -81.2 [expr {$band1_top - 53.2}] w 52 l 52 wmax 75 lmax 75
place_corner XCvb1a cap_cmim -25.6 [expr {$band1_top - 51.2}] w 50 l 50 wmax 75 lmax 75
place_corner XCvcas cap_cmim 28.0 [expr {$band1_top - 46.2}] w 45 l 45 wmax 75 lmax 75
place_corner XCvb1b cap_cmim -79.2 [expr {$band2_top - 51.2}] w 50 l 50 wmax 75 lmax 75
place_corner XCvb1c cap_cmim -25.6 [expr {$band2_top - 51.2}] w 50 l 50 wmax 75 lmax 75
place_corner XCvb1d cap_cmim 28.0 [expr {$band2_top - 51.2}] w 50 l 50 wmax 75 lmax 75

# Tie g0 to the top plate of Cin
rect metal6 -68.0 [expr {$band1_top - 1.5}] -62.0 [expr {$rb_top + 0.5}]

# Run in, s0, s1 and g1 out to the edges
puts "lna_core: routing the ports"
rect metal5 [expr {-$edge_x}] -50.0 -80.0 -40.0
pin in metal5 [expr {-$edge_x}] -50.0 [expr {-$edge_x + 1.0}] -40.0
pair metal5 [expr {-$edge_x}] -9.0 [expr {-$cex_near - 15.0}] 0.5
pair metal6 [expr {-$edge_x}] -8.0 [expr {-$cex_near - 20.1}] -5.0
pair via5 [expr {-$edge_x + 0.5}] -7.55 [expr {-$cex_near - 20.55}] -5.45
pin s0 metal5 [expr {-$edge_x}] -8.0 [expr {-$edge_x + 1.0}] -2.0
pin s1 metal5 $edge_x -8.0 [expr {$edge_x - 1.0}] -2.0
rect metal6 [expr {$cex_near + 18.0}] -3.35 $edge_x 0.15
pin g1 metal6 [expr {$edge_x - 2.0}] -3.35 $edge_x 0.15

# Run vb1 from MF1 and RB1 down to the bypass capacitors
rect metal7 86.0 [expr {$band2_top - 11.0}] 90.0 [expr {$mf_y + 4.3}]
rect metal7 70.0 [expr {$band2_top - 11.0}] 90.0 [expr {$band2_top - 6.0}]
stack 6 7 70.8 [expr {$band2_top - 10.5}] 77.0 [expr {$band2_top - 6.5}]
rect metal7 88.0 -30.0 $edge_x -26.0
pin vb1 metal7 [expr {$edge_x - 2.0}] -30.0 $edge_x -26.0

# Join the vb1 top plates across and between the bands
rect metal6 24.0 -110.0 29.6 -90.0
rect metal6 -29.6 -110.0 -24.0 -90.0
rect metal6 5.0 [expr {$band2_top - 1.6}] 15.0 [expr {$band1_top - 50.4}]

# Run vcas down to Cvcas
rect metal7 78.0 -32.0 81.0 $vcas_feed_high
rect metal6 72.0 -32.0 81.0 -28.0
rect metal7 72.0 -32.0 81.0 -28.0
rect via6 72.3 -31.7 80.7 -28.3

# Place the supply decoupling under the vdd bus along the top edge
set band0_bottom 16.5
set vdd_low 71.5
place_corner XCdeca cap_cmim -61.7 $band0_bottom w 58 l 58 wmax 75 lmax 75
place_corner XCdecb cap_cmim 2.5 $band0_bottom w 58 l 58 wmax 75 lmax 75
pair metal7 [expr {-$rd_x - 2.1}] [expr {$rd_top - 1.5}] [expr {-$rd_x + 2.1}] $edge_top
rect metal7 [expr {-$edge_x}] $vdd_low $edge_x [expr {$edge_top - 0.5}]
pair_stack 6 7 -60.4 [expr {$vdd_low + 0.6}] -3.8 [expr {$edge_top - 1.1}]
pin vdd metal7 -4.0 $vdd_low 4.0 [expr {$edge_top - 0.5}]

# Run the vss bus under the devices
set vss_low -19.0
set vss_high -17.5
set vss_x 80.0
rect metal1 -$vss_x $vss_low $vss_x $vss_high
rect metal2 -$vss_x $vss_low $vss_x $vss_high
stack 1 2 [expr {-$vss_x + 0.5}] [expr {$vss_low + 0.2}] [expr {$vss_x - 0.5}] [expr {$vss_high - 0.2}]

# Tie the guard rings to vss at their sides
# A strap along a ring's top or bottom row would make it a wide line within
# 0.2 um of the gate bar (M1.e), so the straps leave from the sides.
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $ring_x}]
        rect metal1 [expr {$x - $side * 0.08}] $vss_high [expr {$x + $side * 0.6}] [expr {$row_gap + [mos_ring_y $rf_width]}]
    }
    set mx [expr {$sign * $mf_x}]
    set ring [expr {$sign < 0 ? [mos_ring_x 2] : [mos_ring_x 4]}]
    foreach side {-1 1} {
        set x [expr {$mx + $side * $ring}]
        rect metal1 [expr {$x - $side * 0.08}] $vss_high [expr {$x + $side * 0.6}] $mf_y
    }
}
rect metal1 [expr {-$mb_ring - 0.45}] $vss_high [expr {-$mb_ring + 0.08}] [expr {$band0_bottom + 3.0}]
rect metal1 [expr {-$mb_ring - 0.45}] [expr {$band0_bottom + 1.0}] -0.7 [expr {$band0_bottom + 3.0}]

# Tie the vss bottom plates to the bus
stack 1 5 -0.8 [expr {$band0_bottom + 1.0}] 0.8 [expr {$band0_bottom + 3.0}]
rect metal5 -3.0 [expr {$band0_bottom + 0.5}] 3.0 [expr {$band0_bottom + 12.0}]
stack 1 5 -8.0 [expr {$vss_low + 0.3}] 8.0 [expr {$vss_high - 0.3}]
rect metal5 -8.0 [expr {$band1_top - 0.5}] 8.0 $vss_high
rect metal5 25.0 -60.0 28.6 -30.0
rect metal5 24.0 -120.0 29.6 -82.0
rect metal5 -29.6 -120.0 -24.0 -82.0
rect metal5 -20.0 [expr {$band2_top - 0.5}] -12.0 [expr {$band1_top - 50.7}]
rect metal5 -5.0 $edge_bottom 5.0 [expr {$band2_top - 50.7}]
pin vss metal5 -5.0 $edge_bottom 5.0 [expr {$edge_bottom + 1.0}]

} problem]} {
    puts stderr "lna_core: $problem"
    exit 1
}

# Write the core and a flattened copy for the rule measurement
if {[catch {write_cell lna_core} problem]} {
    puts stderr "lna_core: $problem"
    exit 1
}
quit -noprompt
