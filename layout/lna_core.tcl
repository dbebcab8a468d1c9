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

# Run a route on metal3 and metal4 on both sides
proc pair_route {x1 y1 x2 y2} {
    pair metal3 $x1 $y1 $x2 $y2
    pair metal4 $x1 $y1 $x2 $y2
}

if {[catch {

# Set the outline and the RF rows
# Every x below is on the M1 side and mirrored onto the M0 side. The blocks
# outward of the axis stand 4.5 um further out than the first core, which
# opens a corridor between Cx and Cxd for the three gate trunks.
set widen 4.5
set edge_x [expr {95.0 + $widen}]
set edge_bottom -129.0
set rf_width 3
set rf_fingers 32
set kept_fingers 6
set switched_fingers 26
set rf_vias {viadrn -45 viasrc +45}
set rf_reach 1.15
set input_vias {viadrn -45 viasrc +45}
set source_reach $rf_reach
set branch_x [expr {35.25 + $widen}]
set row_gap 6.2
set dump_y 13.6
set rd_x [expr {68.0 + $widen}]
set ring_x [mos_ring_x $rf_fingers]
set rail_far [expr {$branch_x + $ring_x + 1.0}]
set rail_near [expr {$rail_far - 0.5}]
set bar_end [expr {-[mos_stripe_x $rf_fingers 0] + 0.1}]
set cex_top 5.2
set cex_near [expr {48.3 + $widen}]

# Lay the cascode rows from the inner guard ring of M1
# The main row holds the 26 switched fingers and, at its outer end, the 6
# kept fingers, the two devices sharing one ring column. The dump row sits
# over the switched fingers.
set ring_inner [expr {$branch_x - $ring_x}]
set switched_x [expr {$ring_inner + [mos_ring_x $switched_fingers]}]
set kept_x [expr {$switched_x + [mos_ring_x $switched_fingers] + [mos_ring_x $kept_fingers]}]
set ring_outer [expr {$kept_x + [mos_ring_x $kept_fingers]}]
set ring_shared [expr {$switched_x + [mos_ring_x $switched_fingers]}]
set outer_near [expr {$ring_outer + 0.3}]
set outer_far [expr {$outer_near + 1.48}]

# Place the input pair and the cascodes
# Drain and source vias cover only the half of each stripe that meets its
# bar, which lowers the drain-source capacitance between the stripes.
puts "lna_core: placing the RF devices"
place XM0 sg13_lv_nmos [expr {-$branch_x}] 0 w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$input_vias
place XM1 sg13_lv_nmos $branch_x 0 w $rf_width l 0.13 nf $rf_fingers guard 1 {*}$input_vias
foreach sign {-1 1} side {0 1} {
    set main [lindex {XM2 XM3} $side]
    place ${main}s sg13_lv_nmos [expr {$sign * $switched_x}] $row_gap w $rf_width l 0.13 nf $switched_fingers guard 1 {*}$rf_vias
    place $main sg13_lv_nmos [expr {$sign * $kept_x}] $row_gap w $rf_width l 0.13 nf $kept_fingers guard 1 {*}$rf_vias
    place ${main}d sg13_lv_nmos [expr {$sign * $switched_x}] $dump_y w $rf_width l 0.13 nf $switched_fingers guard 1 {*}$rf_vias
}

# Strap the gates
# The input pair joins its rails on the outer side. The switched and dump
# devices join theirs on the inner side and the kept devices on the outer
# side, so the three gate nets of a side never meet.
foreach sign {-1 1} {
    mos_gates [expr {$sign * $branch_x}] 0 $rf_fingers $rf_width $sign
    mos_gates [expr {$sign * $switched_x}] $row_gap $switched_fingers $rf_width [expr {-$sign}]
    mos_gates [expr {$sign * $kept_x}] $row_gap $kept_fingers $rf_width $sign
    mos_gates [expr {$sign * $switched_x}] $dump_y $switched_fingers $rf_width [expr {-$sign}]
}

# Feed the gate rails of M0 and M1 along their length from metal5
# A rail fed from one end through a single stack puts ohms in series with
# 32 gates, so each rail climbs to metal5 through cut rows over the fingers.
set gate_y [expr {$rf_width / 2.0 + 0.22}]
set wall_y [expr {$gate_y + $wall_offset}]
set finger_span [expr {-[mos_stripe_x $rf_fingers 0] - 0.255}]
set plate_inner [expr {27.45 + $widen}]
set topvia_inner [expr {$plate_inner + 0.45}]
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    set outer [expr {$cx + $sign * $finger_span}]
    set inner [expr {$cx - $sign * ($finger_span - 0.51)}]
    foreach rail {-1 1} {
        gate_wall $outer $inner [expr {$rail * $gate_y}] $rail
    }
    foreach y [list [expr {-$wall_y}] $wall_y] {
        gate_topvia $outer [expr {$sign * $topvia_inner}] $y
    }
}

# Feed the cascode gates from their upper rails
# Each gate net climbs to its own TopMetal1 plate through a block of cuts
# that fills the band between its drain bar and the drain return above. The
# plates keep the 1.64 um TopMetal1 space, so the TopVia1 rows of the
# switched and dump devices stop short of the kept device's tower, and the
# tower keeps it from the top plate of Cex0 (Cex1).
# The main block reaches 1.73 um above its rail for four rows of Via2, since
# Magic spaces the cuts of a block over 1.42 um tall by 0.29 um, not 0.22 um.
set switched_span [expr {-[mos_stripe_x $switched_fingers 0] - 0.255}]
set kept_span [expr {-[mos_stripe_x $kept_fingers 0] - 0.255}]
set cascode_wall_inner [expr {$switched_x - $switched_span + 0.51}]
set cascode_wall_outer [expr {$ring_shared - 0.36}]
set kept_wall_inner [expr {$ring_shared + 0.14}]
set kept_wall_outer [expr {$kept_x + $kept_span + 0.3}]
set tower_inner [expr {$kept_wall_inner - 0.5}]
set tower_outer [expr {$cex_near + 0.8 - 1.64}]
set plate_outer [expr {$tower_inner - 1.64}]
set topvia_outer [expr {$plate_outer - 0.42}]
set main_wall [expr {$row_gap + $wall_y}]
set dump_wall [expr {$dump_y + $wall_y}]
set main_reach 1.73
set dump_reach 1.22
foreach cy [list $row_gap $dump_y] reach [list $main_reach $dump_reach] {
    set rail [expr {$cy + $gate_y}]
    pair_stack 2 5 $cascode_wall_inner [expr {$rail - 0.085}] $cascode_wall_outer [expr {$rail + $reach}]
    pair via5 $cascode_wall_inner [expr {$rail + 0.29}] $topvia_outer [expr {$rail + 0.91}]
}

# Feed the kept fingers from both rails under a metal5 plate
# Six fingers leave room for few cuts along a rail, so the lower rail also
# takes a farm of cuts in the free band under the switched fingers, and a
# grid of TopVia1 joins the plate to the tower. The farm keeps 0.78 um from
# the upper gate wall of M0 (M1) and reaches only 3.5 um under the switched
# fingers, because closer or longer it added up to 8 fF from g0 to vcas.
# The tower keeps 1.64 um from the gate plate of M0 (M1).
set kept_rail [expr {$row_gap + $gate_y}]
set farm_inner 42.0
set farm_low [expr {$wall_y + 0.16 + 0.78}]
set farm_top [expr {$row_gap - $gate_y + 0.085}]
set plate_low [expr {$wall_y + 0.36 + 0.54}]
set plate_edge_out [expr {$outer_near - 0.24}]
set tower_low [expr {$wall_y + 0.73 + 1.64}]
pair_stack 2 5 $kept_wall_inner [expr {$kept_rail - 0.085}] $kept_wall_outer [expr {$kept_rail + $main_reach}]
pair_stack 2 4 $farm_inner $farm_low [expr {$kept_wall_inner + 0.06}] [expr {$row_gap - $gate_y - 0.445}]
pair_stack 2 4 $kept_wall_inner $farm_low $kept_wall_outer $farm_top
pair_stack 4 5 $farm_inner [expr {$plate_low + 0.06}] $kept_wall_outer $farm_top
pair metal5 [expr {$kept_wall_inner - 0.06}] $plate_low $plate_edge_out [expr {$kept_rail + $main_reach + 0.06}]
pair via5 [expr {$kept_wall_inner + 0.04}] [expr {$tower_low + 0.42}] [expr {$plate_edge_out - 0.1}] [expr {$kept_rail + 0.91}]

# Link the cascode nodes x0 and x1 on the inner side
# The drain bar of M0 (M1) and the source bars of both cascode rows leave on
# the inner side and meet in a metal3 and metal4 link, which climbs to the
# plate of Cx (Cxd).
set link_far [expr {$branch_x - $ring_x - 1.1}]
set link_near [expr {$link_far - 1.5}]
set link_top [expr {$dump_y - 0.15}]
set bar_half [expr {$rf_width / 2.0 - 0.185}]
foreach sign {-1 1} {
    set cx [expr {$sign * $branch_x}]
    set near [expr {$sign * $link_near}]
    set far [expr {$sign * $outer_far}]
    mos_bar $cx 0 $rf_fingers $rf_width drain $far $near $rf_reach
    mos_bar [expr {$sign * $switched_x}] $row_gap $switched_fingers $rf_width source $far $near $rf_reach
    mos_bar [expr {$sign * $kept_x}] $row_gap $kept_fingers $rf_width source $far $near $rf_reach
    mos_bar [expr {$sign * $switched_x}] $dump_y $switched_fingers $rf_width source $far $near $rf_reach

    # double the x0 and x1 bars on metal4, each out at both ends
    set via_from [expr {$sign * ($ring_inner + 0.5)}]
    bar_double $far 0.15 $near $bar_half [expr {$cx - 8.2}] [expr {$cx + 8.2}]
    bar_double $far [expr {$row_gap - $bar_half}] $near [expr {$row_gap - 0.15}] $via_from [expr {$sign * ($ring_outer - 0.5)}]
    bar_double $far [expr {$dump_y - $bar_half}] $near [expr {$dump_y - 0.15}] $via_from [expr {$sign * ($ring_shared - 0.5)}]
}
pair_route $link_near 0.15 $link_far $link_top
pair_stack 3 5 [expr {$link_near + 0.2}] 0.6 [expr {$link_far - 0.2}] [expr {$row_gap - 0.6}]
pair via3 [expr {$link_near + 0.2}] [expr {$row_gap + 0.5}] [expr {$link_far - 0.2}] [expr {$link_top - 1.4}]

# Link them on the outer side, jumping over the cascode drain on metal5
# The drain of the main row leaves outward between the lower rows and the
# dump row, so the outer link climbs to metal5 to reach the dump row.
set jump_low 4.45
pair metal4 $outer_near 0.15 $outer_far [expr {$row_gap - 0.15}]
pair metal5 $outer_near $jump_low $outer_far $link_top
pair via4 [expr {$outer_near + 0.06}] [expr {$jump_low + 0.1}] [expr {$outer_far - 0.06}] [expr {$row_gap - 0.25}]
pair via4 [expr {$outer_near + 0.06}] [expr {$dump_y - $bar_half + 0.06}] [expr {$outer_far - 0.06}] [expr {$link_top - 0.06}]

# Place Cx and its dummy Cxd as mirror images with the bottom plate on x0, x1
# The cap_cmim generator clamps each side to 30 um unless wmax and lmax are
# given, which is not a kit rule, so every capacitor sets them to 75 um.
puts "lna_core: placing the capacitors"
set cx_size 20
set cx_gap [expr {2.5 + $widen}]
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
set g1_drop [expr {-15.0 - $widen}]
set g1_rise [expr {50.0 + $widen}]
rect metal6 $g1_drop $g1_low [expr {$g1_drop + 5.0}] [expr {$cx_bottom + 1.0}]
rect metal6 $g1_drop $g1_low [expr {$g1_rise + 5.0}] $g1_high
rect metal6 $g1_rise $g1_low [expr {$g1_rise + 5.0}] -12.0

# Place the gate-source capacitors beside the input pair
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
set return_inner [expr {25.4 + $widen}]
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

# Run the main drain d0 (d1) out at both ends
# The outer end goes straight to the edge and RD0. The inner end climbs
# between the x0 link and the row and comes back above the row on metal3
# and metal4, under the dump row, to a block at the outer end. The column
# stands 0.57 um off the x0 link and the return 0.85 um under the dump
# row's x0 bar, to hold down the capacitance from x0 to d0.
set column_near [expr {$exit_near - 1.0}]
set column_far $exit_near
set route_low [expr {$row_gap + 0.15}]
set route_high 8.35
set return_drain_low 9.95
set return_drain_high 11.44
set block_near [expr {$ring_outer - 0.09}]
set block_far [expr {$outer_far + 1.8}]
foreach sign {-1 1} {
    set near [expr {$sign * $column_near}]
    set far [expr {$sign * $block_near}]
    mos_bar [expr {$sign * $switched_x}] $row_gap $switched_fingers $rf_width drain $near $far $rf_reach
    mos_bar [expr {$sign * $kept_x}] $row_gap $kept_fingers $rf_width drain $near $far $rf_reach
    bar_double $near $route_low $far [expr {$row_gap + $bar_half}] [expr {$sign * ($ring_inner + 0.5)}] [expr {$sign * ($ring_outer - 0.5)}]
}
pair_route $column_near $route_low $column_far $return_drain_high
pair_route $column_near $return_drain_low $block_far $return_drain_high
pair_route $block_near $route_low $block_far $return_drain_high
pair via3 [expr {$column_near + 0.06}] [expr {$route_low + 1.4}] [expr {$column_far - 0.06}] [expr {$return_drain_high - 0.06}]
pair via3 [expr {$block_near + 0.3}] [expr {$route_low + 0.06}] [expr {$block_far - 0.06}] [expr {$return_drain_high - 0.06}]
pair metal3 $block_near $route_low $edge_x $route_high
pair metal4 $block_near $route_low [expr {$rd_x + 1.5}] $route_high
pair via3 [expr {$block_far + 0.3}] [expr {$route_low + 0.06}] [expr {$rd_x + 1.0}] [expr {$route_high - 0.06}]
pin d0 metal3 [expr {-$edge_x}] $route_low [expr {-$edge_x + 1.0}] $route_high
pin d1 metal3 $edge_x $route_low [expr {$edge_x - 1.0}] $route_high

# Run the dump drains out at both ends and on to Rdump0 and Rdump1
# Both ends climb to a return above the dump row, which runs out to the
# bottom of the dump resistor beside RD.
set dump_outer_near [expr {$ring_shared + 0.14}]
set dump_outer_far [expr {$dump_outer_near + 1.5}]
set dump_low [expr {$dump_y + 0.15}]
set dump_return_low [expr {$dump_y + 3.25}]
set dump_return_high [expr {$dump_return_low + 2.4}]
set rdump_x 66.0
set rdump_bottom [expr {$dump_return_high - 0.65}]
set rdump_top [expr {$rdump_bottom + 42.7}]
foreach sign {-1 1} {
    set near [expr {$sign * $column_near}]
    set far [expr {$sign * $dump_outer_far}]
    mos_bar [expr {$sign * $switched_x}] $dump_y $switched_fingers $rf_width drain $near $far $rf_reach
    bar_double $near $dump_low $far [expr {$dump_y + $bar_half}] [expr {$sign * ($ring_inner + 0.5)}] [expr {$sign * ($ring_shared - 0.5)}]
}
pair_route $column_near $dump_low $column_far $dump_return_high
pair_route $dump_outer_near $dump_low $dump_outer_far $dump_return_high
pair_route $column_near $dump_return_low [expr {$rdump_x + 1.5}] $dump_return_high
pair via3 [expr {$column_near + 0.06}] [expr {$dump_low + 1.4}] [expr {$column_far - 0.06}] [expr {$dump_return_high - 0.06}]
pair via3 [expr {$dump_outer_near + 0.06}] [expr {$dump_low + 1.4}] [expr {$dump_outer_far - 0.06}] [expr {$dump_return_high - 0.06}]
pair via3 [expr {$rdump_x - 1.44}] [expr {$dump_return_low + 0.06}] [expr {$rdump_x + 1.44}] [expr {$dump_return_high - 0.06}]
pair metal3 [expr {$rdump_x - 1.5}] $dump_return_low [expr {$rdump_x + 1.5}] [expr {$rdump_bottom + 0.46}]
probe dump0 metal3 [expr {-$rdump_x - 1.0}] [expr {$dump_return_low + 0.5}] [expr {-$rdump_x + 1.0}] [expr {$dump_return_low + 1.5}]
probe dump1 metal3 [expr {$rdump_x - 1.0}] [expr {$dump_return_low + 0.5}] [expr {$rdump_x + 1.0}] [expr {$dump_return_low + 1.5}]

# Place the drain and dump resistors with the drains at the bottom
# Every rsil takes bar 0, because the kit's deck refuses bar contacts (CntB.h1).
puts "lna_core: placing the resistors"
set rd_bottom 9.2
set rd_top [expr {$rd_bottom + 60.2}]
place_corner XRD0 rsil [expr {-$rd_x - 1.0}] $rd_bottom w 2 l 59.5 bar 0 guard 0
place_corner XRD1 rsil [expr {$rd_x - 1.0}] $rd_bottom w 2 l 59.5 bar 0 guard 0
pair_stack 2 3 [expr {-$rd_x - 0.8}] $rd_bottom [expr {-$rd_x + 0.8}] [expr {$rd_bottom + 0.4}]
pair metal3 [expr {-$rd_x - 1.5}] 8.0 [expr {-$rd_x + 1.5}] [expr {$rd_bottom + 0.46}]
pair_stack 2 7 [expr {-$rd_x - 2.0}] [expr {$rd_top - 0.8}] [expr {-$rd_x + 2.0}] [expr {$rd_top + 3.2}]
place_corner XRdump0 rsil [expr {-$rdump_x - 1.0}] $rdump_bottom w 2 l 42 bar 0 guard 0
place_corner XRdump1 rsil [expr {$rdump_x - 1.0}] $rdump_bottom w 2 l 42 bar 0 guard 0
pair_stack 2 3 [expr {-$rdump_x - 0.8}] $rdump_bottom [expr {-$rdump_x + 0.8}] [expr {$rdump_bottom + 0.4}]
pair_stack 2 6 [expr {-$rdump_x - 2.0}] [expr {$rdump_top - 0.8}] [expr {-$rdump_x + 2.0}] [expr {$rdump_top + 3.2}]

# Plate the cascode gates with TopMetal1 and run each gate net to the axis
# vcas, seg_drain and seg_dump each have a TopMetal1 arm a side at its own
# height, and the two arms meet on the axis in a pad that climbs through
# TopVia2 to its TopMetal2 trunk. Every trunk leaves its pad along the axis,
# so both sides see the same path from the joint.
set plate_inner_cascode [expr {$cascode_wall_inner - 0.45}]
set drain_arm_low 10.3
set drain_arm_high 12.94
set dump_arm_low [expr {$dump_y + 1.94}]
set dump_arm_high [expr {$dump_arm_low + 3.0}]
set kept_arm_low [expr {$dump_arm_low + 6.0}]
set kept_arm_high [expr {$kept_arm_low + 6.0}]
set pad_half 2.0
pair metal6 $plate_inner_cascode [expr {$main_wall - 0.73}] $plate_outer $drain_arm_high
pair metal6 0 $drain_arm_low $plate_inner_cascode $drain_arm_high
pair metal6 $plate_inner_cascode [expr {$dump_wall - 0.73}] $plate_outer $dump_arm_high
pair metal6 0 $dump_arm_low $plate_inner_cascode $dump_arm_high
pair metal6 $tower_inner $tower_low $tower_outer $kept_arm_high
pair metal6 0 $kept_arm_low $tower_outer $kept_arm_high

# Stack the joints on the axis and run the trunks down the corridor
# Each trunk keeps the 2 um TopMetal2 space from the pads it passes, and
# each pad takes as many TopVia2 cuts as its place allows.
set dump_pad_low $dump_arm_low
set kept_pad_low $kept_arm_low
set drain_pad_high [expr {$dump_pad_low - 2.0}]
set drain_pad_low [expr {$drain_pad_high - 6.0}]
set trunk_half 1.0
set trunk_x [expr {$pad_half + 2.0 + $trunk_half + 0.05}]
set jog_low -18.0
set jog_high -14.0
set band_trunk_half 2.45
set band_trunk_x 9.0
set trunk_edge [expr {$trunk_x + $trunk_half}]
foreach {x1 y1 x2 y2} [list -$pad_half $drain_pad_low $pad_half $drain_pad_high \
        -$trunk_edge $dump_pad_low $pad_half [expr {$dump_pad_low + 2 * $pad_half}] \
        -$pad_half $kept_pad_low $trunk_edge $kept_arm_high] {
    stack 6 7 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
rect metal7 -$trunk_half [expr {$jog_low - 2.0}] $trunk_half $drain_pad_low
rect metal7 [expr {-$trunk_x - $trunk_half}] $jog_high [expr {-$trunk_x + $trunk_half}] $dump_pad_low
rect metal7 [expr {$trunk_x - $trunk_half}] $jog_high [expr {$trunk_x + $trunk_half}] $kept_pad_low

# Widen the trunks below the corridor and bring them to the south edge
rect metal7 -$band_trunk_half $edge_bottom $band_trunk_half [expr {$jog_low - 2.0}]
rect metal7 [expr {-$band_trunk_x - $band_trunk_half}] $jog_low [expr {-$trunk_x + $trunk_half}] $jog_high
rect metal7 [expr {-$band_trunk_x - $band_trunk_half}] $edge_bottom [expr {-$band_trunk_x + $band_trunk_half}] $jog_low
rect metal7 [expr {$trunk_x - $trunk_half}] $jog_low [expr {$band_trunk_x + $band_trunk_half}] $jog_high
rect metal7 [expr {$band_trunk_x - $band_trunk_half}] $edge_bottom [expr {$band_trunk_x + $band_trunk_half}] $jog_low
pin seg_drain metal7 -$band_trunk_half $edge_bottom $band_trunk_half [expr {$edge_bottom + 1.0}]
pin seg_dump metal7 [expr {-$band_trunk_x - $band_trunk_half}] $edge_bottom [expr {-$band_trunk_x + $band_trunk_half}] [expr {$edge_bottom + 1.0}]
pin vcas metal7 [expr {$band_trunk_x - $band_trunk_half}] $edge_bottom [expr {$band_trunk_x + $band_trunk_half}] [expr {$edge_bottom + 1.0}]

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

# Run the bias bus nbias below the devices, from MB down to the south edge
# MB's gate rail drops on metal2 to the bus, and the trunk runs on metal3
# under the vss plates of the bypass capacitors.
set nbias_low -15.0
set nbias_high -14.0
set rb_outer [expr {93.0 + $widen}]
set mb_rail [expr {$mb_ring + 0.5}]
rect metal2 $mb_rail [expr {$nbias_low + 0.1}] [expr {$mb_rail + 0.5}] [expr {$mb_y - 1.8}]
stack 2 3 [expr {$mb_rail - 1.4}] [expr {$nbias_low + 0.15}] [expr {$mb_rail + 0.6}] [expr {$nbias_high - 0.15}]
rect metal3 [expr {-$rb_outer}] $nbias_low $rb_outer $nbias_high
rect metal3 [expr {$mb_rail - 0.3}] $edge_bottom [expr {$mb_rail + 0.7}] $nbias_high
pin nbias metal3 [expr {$mb_rail - 0.3}] $edge_bottom [expr {$mb_rail + 0.7}] [expr {$edge_bottom + 1.0}]

# Place the fast-charge switches and run their gate bus fc
set mf_x [expr {73.0 + $widen}]
set mf_y 2.0
set fc_low -16.5
set fc_high -15.9
place XMF0 sg13_lv_nmos [expr {-$mf_x}] $mf_y w 5 l 0.13 nf 2 guard 1
place XMF1 sg13_lv_nmos $mf_x $mf_y w 5 l 0.13 nf 4 guard 1
mos_gates [expr {-$mf_x}] $mf_y 2 5 -1
mos_gates $mf_x $mf_y 4 5 1
rect metal2 [expr {-$mf_x - 2.02}] $fc_low [expr {-$mf_x - 1.52}] [expr {$mf_y - 2.5}]
rect metal2 [expr {$mf_x + 2.03}] $fc_low [expr {$mf_x + 2.53}] [expr {$mf_y - 2.5}]
rect metal2 [expr {-$mf_x - 2.02}] $fc_low [expr {$mf_x + 2.53}] $fc_high
stack 2 4 -2.9 [expr {$fc_low - 0.4}] -1.1 [expr {$fc_high + 0.4}]
rect metal4 -2.5 $edge_bottom -1.5 [expr {$fc_high + 0.4}]
pin fc metal4 -2.5 $edge_bottom -1.5 [expr {$edge_bottom + 1.0}]

# Tie MF0 to g0 on the top plate of Cex0 and to nbias
set mf_left [expr {-68.0 - $widen}]
mos_bar [expr {-$mf_x}] $mf_y 2 5 drain [expr {-$mf_x - 0.61}] [expr {-66.0 - $widen}]
stack 3 6 $mf_left [expr {$mf_y + 0.25}] [expr {-66.2 - $widen}] [expr {$mf_y + 2.2}]
rect metal6 [expr {$mf_left - 0.4}] [expr {$mf_y - 0.2}] [expr {-$cex_near - 14.0}] [expr {$mf_y + 2.65}]
mos_bar [expr {-$mf_x}] $mf_y 2 5 source [expr {-$rb_outer}] [expr {-$mf_x + 0.1}]

# Tie MF1 to vb1 and to nbias
set vb1_x [expr {88.0 + $widen}]
mos_bar $mf_x $mf_y 4 5 drain [expr {$mf_x - 1.12}] [expr {$vb1_x + 1.9}]
stack 3 5 [expr {$vb1_x - 1.8}] [expr {$mf_y + 0.25}] [expr {$vb1_x + 1.8}] [expr {$mf_y + 2.2}]
stack 5 7 [expr {$vb1_x - 2.0}] [expr {$mf_y + 0.25}] [expr {$vb1_x + 2.0}] [expr {$mf_y + 4.25}]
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

# Tie the outer resistor ends and MF0, MF1 to the nbias bus
set drop [expr {$rb_outer - 0.05}]
pair_stack 1 2 -$drop [expr {$rb_top - 0.25}] [expr {-$drop + 0.4}] [expr {$rb_top + 1.3}]
pair metal2 -$rb_outer $nbias_low [expr {-$rb_outer + 0.5}] [expr {$mf_y + 1.76}]
pair_stack 2 3 [expr {-$rb_outer + 0.05}] [expr {$nbias_low + 0.15}] [expr {-$rb_outer + 2.0}] [expr {$nbias_high - 0.15}]
pair_stack 2 3 -$drop [expr {$mf_y - 0.2}] [expr {-$drop + 0.4}] [expr {$mf_y + 1.7}]

# Run the inner ends on to g0 and vb1
set g0_end [dict get $rb_end RB0]
set vb1_end [dict get $rb_end RB1]
rect metal6 [expr {-$g0_end + 0.15}] [expr {$rb_top - 1.6}] -80.0 [expr {$rb_top + 1.2}]
rect metal6 [expr {-$g0_end + 0.15}] [expr {$rb_top - 1.6}] [expr {-$cex_near - 8.0}] [expr {$rb_top + 0.5}]
rect metal6 [expr {-$cex_near - 13.0}] [expr {$rb_top - 1.6}] [expr {-$cex_near - 8.0}] [expr {$cex_top - 13.0}]
rect metal6 [expr {$vb1_end - 0.15}] [expr {$rb_top - 1.6}] [expr {$vb1_x + 2.0}] [expr {$rb_top + 1.2}]
stack 6 7 [expr {$vb1_x - 2.0}] [expr {$rb_top - 3.0}] [expr {$vb1_x + 2.0}] [expr {$rb_top + 1.0}]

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

# Tie the vcas trunk to the top plate of Cvcas
set cvcas_low -47.45
set cvcas_high -42.55
rect metal7 [expr {$band_trunk_x - $band_trunk_half}] $cvcas_low 44.5 $cvcas_high
stack 6 7 36.0 [expr {$cvcas_low + 0.25}] 44.4 [expr {$cvcas_high - 0.25}]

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
rect metal7 [expr {$vb1_x - 2.0}] [expr {$band2_top - 11.0}] [expr {$vb1_x + 2.0}] [expr {$mf_y + 4.3}]
rect metal7 70.0 [expr {$band2_top - 11.0}] [expr {$vb1_x + 2.0}] [expr {$band2_top - 6.0}]
stack 6 7 70.8 [expr {$band2_top - 10.5}] 77.0 [expr {$band2_top - 6.5}]
rect metal7 $vb1_x -30.0 $edge_x -26.0
pin vb1 metal7 [expr {$edge_x - 2.0}] -30.0 $edge_x -26.0

# Join the vb1 top plates across and between the bands
rect metal6 24.0 -110.0 29.6 -90.0
rect metal6 -29.6 -110.0 -24.0 -90.0
rect metal6 5.0 [expr {$band2_top - 1.6}] 15.0 [expr {$band1_top - 50.4}]

# Place the supply decoupling under the vdd bus along the top edge
# The bus crosses the plates without cuts and meets them only through a stub
# below the pin, so the dump current, which enters the plates from Rdump0
# and Rdump1, shares no metal with RD0 and RD1 but the pin.
set band0_bottom [expr {$kept_arm_high + 1.56}]
set vdd_low [expr {$band0_bottom + 55.0}]
set edge_top [expr {$vdd_low + 4.5}]
set stub_half 8.5
set stub_low [expr {$vdd_low - 6.0}]
place_corner XCdeca cap_cmim -61.7 $band0_bottom w 58 l 58 wmax 75 lmax 75
place_corner XCdecb cap_cmim 2.5 $band0_bottom w 58 l 58 wmax 75 lmax 75
pair metal7 [expr {-$rd_x - 2.1}] [expr {$rd_top - 1.5}] [expr {-$rd_x + 2.1}] $edge_top
rect metal7 [expr {-$rd_x - 2.1}] $vdd_low [expr {$rd_x + 2.1}] [expr {$edge_top - 0.5}]
rect metal7 -$stub_half $stub_low $stub_half $vdd_low
pair_stack 6 7 [expr {-$stub_half + 0.05}] [expr {$stub_low + 0.05}] -3.85 [expr {$vdd_low - 0.05}]
pin vdd metal7 -$stub_half $vdd_low $stub_half [expr {$edge_top - 0.5}]

# Tie the top of each dump resistor into its decoupling plate
pair metal6 [expr {-$rdump_x + 1.6}] [expr {$rdump_top - 0.4}] -60.0 [expr {$rdump_top + 2.8}]

# Run the vss bus under the devices
set vss_low -19.0
set vss_high -17.5
set vss_x [expr {80.0 + $widen}]
rect metal1 -$vss_x $vss_low $vss_x $vss_high
rect metal2 -$vss_x $vss_low $vss_x $vss_high
stack 1 2 [expr {-$vss_x + 0.5}] [expr {$vss_low + 0.2}] [expr {$vss_x - 0.5}] [expr {$vss_high - 0.2}]

# Tie the guard rings to vss at their sides
# A strap along a ring's top or bottom row would make it a wide line within
# 0.2 um of the gate bar (M1.e), so the straps leave from the sides. The
# inner strap serves the input row and both cascode rows, whose inner ring
# columns line up.
set ring_top [mos_ring_y $rf_width]
foreach sign {-1 1} {
    set x [expr {$sign * $ring_inner}]
    rect metal1 [expr {$x + $sign * 0.08}] $vss_high [expr {$x - $sign * 0.6}] [expr {$dump_y + $ring_top}]
    set x [expr {$sign * ($branch_x + $ring_x)}]
    rect metal1 [expr {$x - $sign * 0.08}] $vss_high [expr {$x + $sign * 0.6}] $ring_top
    set x [expr {$sign * $ring_outer}]
    rect metal1 [expr {$x - $sign * 0.08}] $vss_high [expr {$x + $sign * 0.6}] [expr {$row_gap + $ring_top}]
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
# The stacks on the bus stand off the axis, where the nbias and fc trunks
# cross it.
stack 1 5 -0.8 [expr {$band0_bottom + 1.0}] 0.8 [expr {$band0_bottom + 3.0}]
rect metal5 -3.0 [expr {$band0_bottom + 0.5}] 3.0 [expr {$band0_bottom + 12.0}]
pair_stack 1 5 5.0 [expr {$vss_low + 0.3}] 12.0 [expr {$vss_high - 0.3}]
rect metal5 -12.5 [expr {$band1_top - 0.5}] 12.5 $vss_high
rect metal5 25.0 -60.0 28.6 -30.0
rect metal5 24.0 -120.0 29.6 -82.0
rect metal5 -29.6 -120.0 -24.0 -82.0
rect metal5 -20.0 [expr {$band2_top - 0.5}] -12.0 [expr {$band1_top - 50.7}]
rect metal5 -24.0 $edge_bottom -16.0 [expr {$band2_top - 50.7}]
pin vss metal5 -24.0 $edge_bottom -16.0 [expr {$edge_bottom + 1.0}]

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
