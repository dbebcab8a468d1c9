# Velqa layout helpers shared by the block scripts
#
# Every block script sources this file after loading its cell. The procs
# paint rectangles on the 5 nm grid, stack vias, label ports and place the
# kit's generated devices. The stripe and ring positions hold for the
# generator's MOS with l = 0.13 um, whose finger pitch is 0.51 um.

# Snap to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a rectangle and its mirror image about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {via1 via2 via3 via4 via5 via6}

# Metal drawn around a cut area, below and above the cut
# TopMetal1 needs 0.42 um around TopVia1, more than Magic's contact gives.
array set cut_margin {
    via1 {0.06 0.06} via2 {0.06 0.06} via3 {0.06 0.06} via4 {0.06 0.06}
    via5 {0.05 0.45} via6 {0.05 0.05}
}

# Stack vias from metal LOW up to metal HIGH over one area
proc stack {low high x1 y1 x2 y2} {
    global metals cuts cut_margin
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        lassign $cut_margin($cut) below above
        set lower [lindex $metals [expr {$level - 1}]]
        set upper [lindex $metals $level]
        rect $lower [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
        rect $upper [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

# Stack vias on both sides of the axis
proc pair_stack {low high x1 y1 x2 y2} {
    stack $low $high $x1 $y1 $x2 $y2
    stack $low $high [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Label a port on a metal shape of the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Name a net that benches probe, without making it a port
proc probe {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Move an instance by dx, dy
proc shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    select cell $inst
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# Place a generated device with its bounding box centred on cx, cy
proc place {inst device cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    shift $inst [snap [expr {$cx - ($x1 + $x2) / 2.0}]] [snap [expr {$cy - ($y1 + $y2) / 2.0}]]
}

# Place a generated device with its lower left corner on x, y
proc place_corner {inst device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    shift $inst [snap [expr {$x - $x1}]] [snap [expr {$y - $y1}]]
}

# Find a stripe or the guard ring of a generated MOS with l = 0.13 um
proc mos_stripe_x {fingers k} {
    return [expr {-$fingers * 0.255 + 0.51 * $k}]
}

proc mos_ring_x {fingers} {
    return [expr {$fingers * 0.255 + 0.51}]
}

proc mos_ring_y {width} {
    return [expr {$width / 2.0 + 0.59}]
}

# Strap the top and bottom gate contacts and join them on one side
# Each finger has its own contact at both ends, and the generator's metal1
# pads sit closer than the metal1 space, so a full bar merges them.
proc mos_gates {cx cy fingers width side} {
    set gate_y [expr {$width / 2.0 + 0.22}]
    set first [expr {-$fingers * 0.255 + 0.255}]
    set last [expr {-$first}]
    set rail_near [expr {[mos_ring_x $fingers] + 0.5}]
    set rail_far [expr {$rail_near + 0.5}]
    foreach sign {1 -1} {
        set y [expr {$cy + $sign * $gate_y}]
        rect metal1 [expr {$cx + $first - 0.215}] [expr {$y - 0.105}] [expr {$cx + $last + 0.215}] [expr {$y + 0.105}]
        if {$side < 0} {
            rect metal2 [expr {$cx - $rail_far}] [expr {$y - 0.145}] [expr {$cx + $last + 0.1}] [expr {$y + 0.145}]
        } else {
            rect metal2 [expr {$cx + $first - 0.1}] [expr {$y - 0.145}] [expr {$cx + $rail_far}] [expr {$y + 0.145}]
        }
    }
    set reach [expr {$gate_y + 0.145}]
    if {$side < 0} {
        rect metal2 [expr {$cx - $rail_far}] [expr {$cy - $reach}] [expr {$cx - $rail_near}] [expr {$cy + $reach}]
    } else {
        rect metal2 [expr {$cx + $rail_near}] [expr {$cy - $reach}] [expr {$cx + $rail_far}] [expr {$cy + $reach}]
    }
}

# Strap drain stripes (even) or source stripes (odd) with a metal3 bar
# Drains take the upper half of the device and sources the lower half. The
# vias stop at reach from the centre, inside the generator's metal2.
proc mos_bar {cx cy fingers width which x_from x_to {reach 0}} {
    set half [expr {$width / 2.0 - 0.135}]
    set limit [expr {$reach > 0 ? $reach : $half - 0.065}]
    if {$which eq "drain"} {
        set start 0
        set y1 [expr {$cy + 0.15}]
        set y2 [expr {$cy + $half - 0.05}]
        set v1 [expr {$cy + 0.2}]
        set v2 [expr {$cy + $limit}]
    } else {
        set start 1
        set y1 [expr {$cy - $half + 0.05}]
        set y2 [expr {$cy - 0.15}]
        set v1 [expr {$cy - $limit}]
        set v2 [expr {$cy - 0.2}]
    }
    rect metal3 $x_from $y1 $x_to $y2
    for {set k $start} {$k <= $fingers} {incr k 2} {
        set x [expr {$cx + [mos_stripe_x $fingers $k]}]
        rect via2 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
    }
}

# Draw a tap strip: ptap on vss or ntap in an nwell
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
    rect metal1 [expr {min($x1, $x2) + 0.05}] [expr {min($y1, $y2) + 0.05}] [expr {max($x1, $x2) - 0.05}] [expr {max($y1, $y2) - 0.05}]
}

# Write the cell and a flattened copy for the rule measurement
proc write_cell {cell} {
    puts "$cell: writing $cell.gds and $cell.cif"
    load $cell
    select top cell
    gds write $cell.gds
    flatten ${cell}_flat
    load ${cell}_flat
    cif write $cell
}
