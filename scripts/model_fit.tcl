# Velqa model fit arithmetic

namespace eval fit {
    variable source_ohm 50.0
    variable pi [expr {acos(-1)}]
}

# Complex numbers as {re im}
proc fit::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    if {$den == 0} {
        error "division by a zero complex number"
    }
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc fit::cscale {a k} {
    list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]
}

proc fit::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc fit::cdeg {a} {
    variable pi
    expr {atan2([lindex $a 1], [lindex $a 0])*180/$pi}
}

# Check that every value is a finite number
proc fit::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$what: '$value' is not finite"
        }
    }
}

# Available power of a 50 ohm source from its EMF amplitude, and back
proc fit::emf_to_dbm {emf} {
    variable source_ohm
    expr {10*log10($emf*$emf/(8*$source_ohm)/1e-3)}
}

proc fit::dbm_to_emf {dbm} {
    variable source_ohm
    expr {sqrt(8*$source_ohm*1e-3*pow(10, $dbm/10.0))}
}

# Band-pass magnitude a1 / sqrt(1 + q^2 (f/fc - fc/f)^2)
proc fit::bandpass {a1 fc q f} {
    set detune [expr {$f/$fc - $fc/$f}]
    expr {$a1/sqrt(1 + $q*$q*$detune*$detune)}
}

# Solve a 3 by 3 linear system by Cramer's rule
proc fit::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}
}

proc fit::solve3 {m v} {
    set det [det3 $m]
    if {$det == 0} {
        error "singular system"
    }
    set result {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $m value $v {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend result [expr {[det3 $replaced]/$det}]
    }
    return $result
}

# Resonance from three gain magnitudes
# 1/|H|^2 is c0 + c1 f^2 + c2/f^2, linear in c0, c1 and c2, so three points
# fix it. Returns {a1 fc q}; a gain that bends the wrong way fails.
proc fit::resonance {points} {
    if {[llength $points] != 6} {
        error "resonance fit needs three frequency and gain pairs, got '$points'"
    }
    numbers "resonance point" $points
    set rows {}
    set values {}
    foreach {f gain} $points {
        if {$f <= 0 || $gain <= 0} {
            error "resonance point $f, $gain is not positive"
        }
        set x [expr {$f/1e9}]
        lappend rows [list 1.0 [expr {$x*$x}] [expr {1.0/($x*$x)}]]
        lappend values [expr {1.0/($gain*$gain)}]
    }
    lassign [solve3 $rows $values] c0 c1 c2
    if {$c1 <= 0 || $c2 <= 0} {
        error "gain does not bend as a resonance (c1 $c1, c2 $c2)"
    }
    set qa [expr {sqrt($c1*$c2)}]
    set peak [expr {$c0 + 2*$qa}]
    if {$peak <= 0} {
        error "resonance fit has no real peak gain"
    }
    set a1 [expr {1.0/sqrt($peak)}]
    set fc [expr {pow($c2/$c1, 0.25)*1e9}]
    set q [expr {sqrt($qa)*$a1}]
    list $a1 $fc $q
}

# Cubic term from the complex fundamental at each input amplitude
# The complex gain g(A) = Y/A of a1 v - a3 v^3 is a1 - 3/4 a3 A^2, so g is
# fitted as g0 + g2 A^2 by least squares over the sweep. The amplitude is half
# the source EMF. a3 takes the magnitude of -4/3 g2 a1/g0, whatever its phase,
# and its sign from the real part: positive compresses. Returns a dict.
proc fit::cubic {amplitudes gains} {
    if {[llength $amplitudes] < 3 || [llength $amplitudes] != [llength $gains]} {
        error "cubic fit needs at least three amplitudes, each with one complex gain"
    }
    numbers "sweep amplitude" $amplitudes
    numbers "sweep gain" [concat {*}$gains]

    # normal equations of g = g0 + g2 x with x = A^2 real
    set n [llength $amplitudes]
    set sx 0.0
    set sxx 0.0
    set sg {0.0 0.0}
    set sxg {0.0 0.0}
    foreach amplitude $amplitudes gain $gains {
        if {[llength $gain] != 2} {
            error "sweep gain '$gain' is not a complex pair"
        }
        set x [expr {$amplitude*$amplitude}]
        set sx [expr {$sx + $x}]
        set sxx [expr {$sxx + $x*$x}]
        set sg [cadd $sg $gain]
        set sxg [cadd $sxg [cscale $gain $x]]
    }
    set det [expr {$n*$sxx - $sx*$sx}]
    if {$det <= 0} {
        error "sweep amplitudes do not differ"
    }
    set g2 [cscale [csub [cscale $sxg $n] [cscale $sg $sx]] [expr {1.0/$det}]]
    set g0 [cscale [csub $sg [cscale $g2 $sx]] [expr {1.0/$n}]]
    if {[cabs $g0] == 0} {
        error "sweep has no linear gain"
    }

    # residual against the change of gain at the top of the sweep
    set sum 0.0
    foreach amplitude $amplitudes gain $gains {
        set x [expr {$amplitude*$amplitude}]
        set miss [cabs [csub $gain [cadd $g0 [cscale $g2 $x]]]]
        set sum [expr {$sum + $miss*$miss}]
    }
    set top [tcl::mathfunc::max {*}$amplitudes]
    set change [expr {[cabs $g2]*$top*$top}]
    if {$change == 0} {
        error "sweep shows no cubic term"
    }
    set residual_pct [expr {100*sqrt($sum/$n)/$change}]

    # coefficients and intercept
    set ratio [cdiv $g2 $g0]
    set sign [expr {[lindex $ratio 0] < 0 ? 1 : -1}]
    set a1 [cabs $g0]
    set a3 [expr {$sign*4.0/3*[cabs $g2]}]
    set intercept [expr {sqrt([cabs $g0]/[cabs $g2])}]
    dict create a1 $a1 a3 $a3 g0 $g0 g2 $g2 \
        phase_deg [cdeg $ratio] residual_pct $residual_pct \
        iip3_dbm [emf_to_dbm [expr {2*$intercept}]]
}

# Output imbalance from the complex outputs, r = outp / -outn
proc fit::imbalance {outp outn} {
    set ratio [cdiv $outp [cscale $outn -1]]
    list [expr {20*log10([cabs $ratio])}] [cdeg $ratio]
}

# Output impedance and open-output voltage at one frequency
# v1 is the output with the usual load, v2 the output with a second, equal
# load beside it, and i2 the current into that second load. The load's own
# admittance comes from v2 and i2, so the usual load draws y v1 in the first
# run and 2 i2 in the second. Returns {zout open}.
proc fit::thevenin {v1 v2 i2} {
    numbers "output" [concat $v1 $v2 $i2]
    if {[cabs $v2] == 0} {
        error "output with the second load is zero"
    }
    set admittance [cdiv $i2 $v2]
    set i1 [cmul $admittance $v1]
    set step [csub [cscale $i2 2] $i1]
    if {[cabs $step] <= 1e-9*[cabs $i1]} {
        error "the second load draws no current, so the output impedance is not seen"
    }
    set zout [cdiv [csub $v1 $v2] $step]
    list $zout [cadd $v1 [cmul $zout $i1]]
}

# Output network from impedances over the band
# A capacitive output is fitted as R parallel with C from the admittance
# G + j w C, an inductive one, as the followers show inside the LNA, as R in
# series with L from the impedance R + j w L. Each takes the mean real part
# and the least squares slope of the reactive part against w through zero.
# Returns {rout lout cout}, with lout or cout zero.
proc fit::output_network {points} {
    variable pi
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "output impedance fit needs at least two frequency and impedance pairs"
    }
    set sum_r 0.0
    set sum_wx 0.0
    set sum_g 0.0
    set sum_wb 0.0
    set sum_ww 0.0
    set count 0
    foreach {f z} $points {
        numbers "output impedance point" [concat $f $z]
        set w [expr {2*$pi*$f}]
        lassign $z r x
        lassign [cdiv {1.0 0.0} $z] g b
        set sum_r [expr {$sum_r + $r}]
        set sum_wx [expr {$sum_wx + $w*$x}]
        set sum_g [expr {$sum_g + $g}]
        set sum_wb [expr {$sum_wb + $w*$b}]
        set sum_ww [expr {$sum_ww + $w*$w}]
        incr count
    }
    if {$sum_r <= 0 || $sum_g <= 0} {
        error "output impedance has no positive real part (mean [expr {$sum_r/$count}] ohm)"
    }
    if {$sum_wx > 0} {
        return [list [expr {$sum_r/$count}] [expr {$sum_wx/$sum_ww}] 0.0]
    }
    list [expr {$count/$sum_g}] 0.0 [expr {max($sum_wb/$sum_ww, 0.0)}]
}

# Impedance of rout in series with lout, with cout across both, at f
proc fit::output_impedance {rout lout cout f} {
    variable pi
    set w [expr {2*$pi*$f}]
    set branch [cdiv {1.0 0.0} [list $rout [expr {$w*$lout}]]]
    cdiv {1.0 0.0} [cadd $branch [list 0.0 [expr {$w*$cout}]]]
}

# Start, step and samples a window of a uniformly sampled tone
# A window holds a whole number of cycles, and the waveform at least two.
proc fit::windows {rows hz cycles} {
    if {[llength $rows] < 2} {
        error "windows need a sampled waveform, got [llength $rows] samples"
    }
    set start [lindex $rows 0 0]
    set step [expr {[lindex $rows 1 0] - $start}]
    if {$step <= 0} {
        error "waveform time does not rise"
    }
    set per_cycle [expr {round(1.0/($hz*$step))}]
    if {$per_cycle < 4 || abs($per_cycle*$hz*$step - 1) > 1e-3} {
        error "sample step $step s does not divide the $hz Hz cycle into whole samples"
    }
    set length [expr {$per_cycle*$cycles}]
    if {[llength $rows] < 2*$length} {
        error "waveform of [llength $rows] samples is too short for windows of $length"
    }
    list $start $step $length
}

# Envelope of a uniformly sampled tone, one value per window of whole cycles
# Each window holds the same whole number of samples a cycle, so the slow
# common-mode drift after release falls out of the fundamental.
proc fit::envelope {rows hz cycles} {
    variable pi
    lassign [windows $rows $hz $cycles] start step length
    set result {}
    for {set first 0} {$first + $length <= [llength $rows]} {incr first $length} {
        set sum_cos 0.0
        set sum_sin 0.0
        foreach row [lrange $rows $first [expr {$first + $length - 1}]] {
            lassign $row time value
            set phase [expr {2*$pi*$hz*$time}]
            set sum_cos [expr {$sum_cos + $value*cos($phase)}]
            set sum_sin [expr {$sum_sin + $value*sin($phase)}]
        }
        set middle [expr {$start + ($first + 0.5*($length - 1))*$step}]
        lappend result [list $middle [expr {2*hypot($sum_cos, $sum_sin)/$length}]]
    }
    return $result
}

# Time at which the envelope crosses a level between two windows
proc fit::crossing {before after level} {
    lassign $before t0 a0
    lassign $after t1 a1
    if {$a1 == $a0} {
        return $t1
    }
    expr {$t0 + ($level - $a0)*($t1 - $t0)/($a1 - $a0)}
}

# Dead time and lag of the enable from the gain's rise after release
# The model's gain follows 1 - exp(-(t - dead)/lag) after the dead time. The
# fit takes the first time the envelope reaches -20 dB of its final value and
# the time it comes within 1 dB for good, and gives the model both. The final
# value is the mean over the last span of the run. Times are from release.
proc fit::wake {envelope release span} {
    if {[llength $envelope] < 4} {
        error "wake-up envelope of [llength $envelope] windows is too short to fit"
    }
    set stop [lindex $envelope end 0]
    if {$stop - $span <= $release} {
        error "wake-up run ends [expr {($stop - $release)*1e9}] ns after release, within the final span"
    }
    set sum 0.0
    set count 0
    foreach point $envelope {
        lassign $point time amplitude
        if {$time >= $stop - $span} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    set final [expr {$sum/$count}]
    if {$final <= 0} {
        error "wake-up run has no gain at its end"
    }
    set rise_level [expr {0.1*$final}]
    set low [expr {$final*pow(10, -1/20.0)}]
    set high [expr {$final*pow(10, 1/20.0)}]

    # first rise through -20 dB, which must come after release
    set rise {}
    set previous {}
    foreach point $envelope {
        lassign $point time amplitude
        if {$amplitude >= $rise_level} {
            if {$time <= $release || $previous eq ""} {
                error "gain is already within 20 dB of its final value before release"
            }
            set rise [crossing $previous $point $rise_level]
            break
        }
        set previous $point
    }
    if {$rise eq ""} {
        error "gain never rises within 20 dB of its final value"
    }

    # last window outside 1 dB, and where the next one enters
    set last -1
    for {set index 0} {$index < [llength $envelope]} {incr index} {
        set amplitude [lindex $envelope $index 1]
        if {$amplitude < $low || $amplitude > $high} {
            set last $index
        }
    }
    if {$last < 0} {
        error "gain is within 1 dB of its final value throughout"
    }
    if {[lindex $envelope $last 0] >= $stop - $span} {
        error "gain is not within 1 dB of its final value over the last [expr {$span*1e9}] ns"
    }
    set outside [lindex $envelope $last]
    set level [expr {[lindex $outside 1] < $low ? $low : $high}]
    set settle [crossing $outside [lindex $envelope [expr {$last + 1}]] $level]

    # first-order rise after a dead time through both points
    set rise_log [expr {-log(0.9)}]
    set settle_log [expr {-log(1 - pow(10, -1/20.0))}]
    set lag [expr {($settle - $rise)/($settle_log - $rise_log)}]
    set dead [expr {$rise - $release - $lag*$rise_log}]
    if {$lag <= 0} {
        error "gain settles no later than it rises"
    }
    if {$dead < 0} {
        error "gain rises faster than a lag from release allows (dead time [expr {$dead*1e9}] ns)"
    }
    dict create dead $dead lag $lag rise [expr {$rise - $release}] \
        settle [expr {$settle - $release}] final $final
}

# Two-tone intercept from one tone's available power and the output levels
proc fit::intercept {tone_dbm fund_db im3_db} {
    numbers "two-tone level" [list $tone_dbm $fund_db $im3_db]
    if {$fund_db <= $im3_db} {
        error "third-order product $im3_db dB is not below the tone $fund_db dB"
    }
    expr {$tone_dbm + ($fund_db - $im3_db)/2.0}
}

# Intercept of each side of a two-tone run and the lower of the two
proc fit::two_tone_intercept {tone_dbm fund_low_db im3_low_db fund_high_db im3_high_db} {
    set low [intercept $tone_dbm $fund_low_db $im3_low_db]
    set high [intercept $tone_dbm $fund_high_db $im3_high_db]
    dict create low $low high $high iip3 [expr {min($low, $high)}]
}

# Complex product
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

# Solve a square linear system by elimination with partial pivoting
proc fit::solve {m v} {
    set n [llength $v]
    set rows {}
    foreach row $m value $v {
        lappend rows [concat $row $value]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row $column} {$row < $n} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "singular system"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set lead [lindex $rows $column $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $rows $row $column]/$lead}]
            for {set k $column} {$k <= $n} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor*[lindex $rows $column $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $rows $row $k]*[lindex $result $k]}]
        }
        lset result $row [expr {$sum/[lindex $rows $row $row]}]
    }
    return $result
}

# Input network of the model
# cpin sits across the pin, and rin, lin and cin run in series from the pin
# to vss. A network is a dict of those four values in ohm, henry and farad.
proc fit::series_impedance {network f} {
    variable pi
    set w [expr {2*$pi*$f}]
    list [dict get $network rin] [expr {$w*[dict get $network lin] - 1.0/($w*[dict get $network cin])}]
}

proc fit::input_impedance {network f} {
    variable pi
    set admittance [cadd [list 0.0 [expr {2*$pi*$f*[dict get $network cpin]}]] \
        [cdiv {1.0 0.0} [series_impedance $network $f]]]
    cdiv {1.0 0.0} $admittance
}

proc fit::reflection {network f} {
    variable source_ohm
    set z [input_impedance $network $f]
    cdiv [csub $z [list $source_ohm 0.0]] [cadd $z [list $source_ohm 0.0]]
}

# Voltage across cin over half the source EMF, with a 50 ohm source
proc fit::gate_transfer {network f} {
    variable pi
    variable source_ohm
    set w [expr {2*$pi*$f}]
    set series [series_impedance $network $f]
    set loaded [cmul $series [list 1.0 [expr {$source_ohm*$w*[dict get $network cpin]}]]]
    set loop [cmul [list 0.0 [expr {$w*[dict get $network cin]}]] [cadd $loaded [list $source_ohm 0.0]]]
    cdiv {2.0 0.0} $loop
}

# Misses of a network against measured reflections
# Each miss is the log of the ratio of the two reflections, in nepers and
# radians, so the deep match in the band counts as much as the rest.
proc fit::network_misses {network points} {
    set misses {}
    foreach point $points {
        lassign $point f s11
        set ratio [cdiv [reflection $network $f] $s11]
        lappend misses [expr {log([cabs $ratio])}] [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
    }
    return $misses
}

proc fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value*$value}]
    }
    return $sum
}

# Input network fitted to S11 by damped least squares on the logarithms
# points is a list of {f {re im}}. Several series inductances are tried as
# starting points, since the reflection circle can be entered on either side.
proc fit::input_network {points} {
    variable pi
    variable source_ohm
    if {[llength $points] < 8} {
        error "input network fit needs at least eight S11 points, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2 || [llength [lindex $point 1]] != 2} {
            error "S11 point '$point' is not a frequency and a complex pair"
        }
        numbers "S11 point" [concat {*}$point]
        if {[cabs [lindex $point 1]] >= 1.0001} {
            error "S11 point '$point' reflects more than it receives"
        }
        if {[cabs [lindex $point 1]] == 0} {
            error "S11 point '$point' reflects nothing"
        }
    }

    # deepest reflection sets the series resonance
    set deepest [lindex $points 0]
    foreach point $points {
        if {[cabs [lindex $point 1]] < [cabs [lindex $deepest 1]]} {
            set deepest $point
        }
    }
    lassign $deepest f0 s0
    set z0 [cscale [cdiv [cadd {1.0 0.0} $s0] [csub {1.0 0.0} $s0]] $source_ohm]
    set w0 [expr {2*$pi*$f0}]
    set names {cpin rin lin cin}

    set best {}
    set best_cost inf
    foreach lin {2e-9 5e-9 10e-9 20e-9} {
        set start [list 30e-15 [expr {max([lindex $z0 0], 1.0)}] $lin [expr {1.0/($w0*$w0*$lin)}]]
        set logs {}
        foreach value $start {
            lappend logs [expr {log($value)}]
        }
        set misses [network_misses [network_from $names $logs] $points]
        set cost [sum_squares $misses]
        set damping 1e-3
        for {set step 0} {$step < 300 && $damping < 1e12} {incr step} {
            # Jacobian by forward differences
            set columns {}
            foreach index {0 1 2 3} {
                set moved [lreplace $logs $index $index [expr {[lindex $logs $index] + 1e-6}]]
                set column {}
                foreach after [network_misses [network_from $names $moved] $points] before $misses {
                    lappend column [expr {($after - $before)/1e-6}]
                }
                lappend columns $column
            }
            set normal {}
            set gradient {}
            foreach i {0 1 2 3} {
                set row {}
                foreach j {0 1 2 3} {
                    set sum 0.0
                    foreach a [lindex $columns $i] b [lindex $columns $j] {
                        set sum [expr {$sum + $a*$b}]
                    }
                    if {$i == $j} {
                        set sum [expr {$sum*(1 + $damping)}]
                    }
                    lappend row $sum
                }
                lappend normal $row
                set sum 0.0
                foreach a [lindex $columns $i] miss $misses {
                    set sum [expr {$sum - $a*$miss}]
                }
                lappend gradient $sum
            }
            if {[catch {solve $normal $gradient} delta]} {
                set damping [expr {$damping*10}]
                continue
            }
            set trial {}
            foreach value $logs change $delta {
                lappend trial [expr {$value + max(-2.0, min(2.0, $change))}]
            }
            set trial_misses [network_misses [network_from $names $trial] $points]
            set trial_cost [sum_squares $trial_misses]
            if {$trial_cost < $cost} {
                set done [expr {$cost - $trial_cost < 1e-12*$cost}]
                set logs $trial
                set misses $trial_misses
                set cost $trial_cost
                set damping [expr {max($damping/3, 1e-9)}]
                if {$done} {
                    break
                }
            } else {
                set damping [expr {$damping*4}]
            }
        }
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $logs
        }
    }
    set network [network_from $names $best]
    dict set network rms [expr {sqrt($best_cost/(2*[llength $points]))}]
    return $network
}

proc fit::network_from {names logs} {
    set network [dict create]
    foreach name $names value $logs {
        dict set network $name [expr {exp($value)}]
    }
    return $network
}

# Output resonance from gain magnitudes, each with a weight
# As in fit::resonance, 1/|H|^2 is c0 + c1 f^2 + c2/f^2, here by weighted
# least squares on the relative miss. Returns {a1 fc q}.
proc fit::resonance_weighted {points} {
    if {[llength $points] < 3} {
        error "weighted resonance fit needs at least three points, got [llength $points]"
    }
    set normal {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set right {0.0 0.0 0.0}
    foreach point $points {
        if {[llength $point] != 3} {
            error "resonance point '$point' is not a frequency, a gain and a weight"
        }
        numbers "resonance point" $point
        lassign $point f gain weight
        if {$f <= 0 || $gain <= 0 || $weight < 0} {
            error "resonance point $f, $gain, $weight is not positive"
        }
        set x [expr {$f/1e9}]
        set terms [list [expr {$gain*$gain}] [expr {$gain*$gain*$x*$x}] [expr {$gain*$gain/($x*$x)}]]
        foreach i {0 1 2} {
            foreach j {0 1 2} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $weight*[lindex $terms $i]*[lindex $terms $j]}]
            }
            lset right $i [expr {[lindex $right $i] + $weight*[lindex $terms $i]}]
        }
    }
    lassign [solve3 $normal $right] c0 c1 c2
    if {$c1 <= 0 || $c2 <= 0} {
        error "gain does not bend as a resonance (c1 $c1, c2 $c2)"
    }
    set qa [expr {sqrt($c1*$c2)}]
    set peak [expr {$c0 + 2*$qa}]
    if {$peak <= 0} {
        error "resonance fit has no real peak gain"
    }
    set a1 [expr {1.0/sqrt($peak)}]
    list $a1 [expr {pow($c2/$c1, 0.25)*1e9}] [expr {sqrt($qa)*$a1}]
}

# Saturating transfer of the model, vsat tanh(u/vsat) with u = a1 x + b x^3
# b makes the whole cubic term a3. Where b is negative, u is held at its
# turning point, so a card with a3 at or below zero still saturates.
proc fit::saturate {a1 a3 vsat x} {
    set b [expr {$a1*$a1*$a1/(3*$vsat*$vsat) - $a3}]
    if {$b < 0} {
        set turn [expr {sqrt($a1/(-3*$b))}]
        set x [expr {max(-$turn, min($turn, $x))}]
    }
    expr {$vsat*tanh(($a1*$x + $b*$x*$x*$x)/$vsat)}
}

# Fundamental of the saturating transfer over amplitude, for a sine of amplitude A
proc fit::saturation_gain {a1 a3 vsat amplitude} {
    variable pi
    set steps 200
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set angle [expr {($k + 0.5)*$pi/2/$steps}]
        set sum [expr {$sum + [saturate $a1 $a3 $vsat [expr {$amplitude*sin($angle)}]]*sin($angle)}]
    }
    expr {4.0/$pi*$sum*($pi/2/$steps)/$amplitude}
}

# Saturation level fitted to the strong tones
# ratios are the transistors' gain magnitudes over the linear gain at each
# amplitude. a1 and a3 stay as fitted, and vsat minimises the squared miss in
# dB by a scan and a golden-section search on its logarithm. Returns a dict.
proc fit::saturation {a1 a3 amplitudes ratios} {
    if {[llength $amplitudes] < 2 || [llength $amplitudes] != [llength $ratios]} {
        error "saturation fit needs at least two strong tones, each with one gain ratio"
    }
    numbers "strong tone amplitude" $amplitudes
    numbers "strong tone gain ratio" $ratios
    foreach ratio $ratios amplitude $amplitudes {
        if {$ratio <= 0 || $amplitude <= 0} {
            error "strong tone $amplitude, $ratio is not positive"
        }
    }
    if {[tcl::mathfunc::min {*}$ratios] > 0.9} {
        error "strong tones compress by less than 1 dB, so they hold no saturation"
    }
    set top [tcl::mathfunc::max {*}$amplitudes]
    set low [expr {log($a1*$top*0.05)}]
    set high [expr {log($a1*$top*50)}]

    # coarse scan, then golden sections about the best
    set best_cost inf
    set best $low
    set steps 400
    for {set k 0} {$k <= $steps} {incr k} {
        set trial [expr {$low + ($high - $low)*$k/$steps}]
        set cost [saturation_cost $a1 $a3 [expr {exp($trial)}] $amplitudes $ratios]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $trial
        }
    }
    set span [expr {($high - $low)/$steps}]
    set left [expr {$best - $span}]
    set right [expr {$best + $span}]
    set golden [expr {(sqrt(5) - 1)/2}]
    for {set k 0} {$k < 40} {incr k} {
        set inner_left [expr {$right - $golden*($right - $left)}]
        set inner_right [expr {$left + $golden*($right - $left)}]
        if {[saturation_cost $a1 $a3 [expr {exp($inner_left)}] $amplitudes $ratios]
            < [saturation_cost $a1 $a3 [expr {exp($inner_right)}] $amplitudes $ratios]} {
            set right $inner_right
        } else {
            set left $inner_left
        }
    }
    set vsat [expr {exp(($left + $right)/2)}]
    if {abs(log($vsat) - $high) < 2*$span} {
        error "strong tones fit no saturation below [format %.3g [expr {exp($high)}]] V"
    }
    set worst 0.0
    foreach amplitude $amplitudes ratio $ratios {
        set miss [expr {20*log10([saturation_gain $a1 $a3 $vsat $amplitude]/$a1/$ratio)}]
        set worst [expr {max($worst, abs($miss))}]
    }
    dict create vsat $vsat error_db $worst
}

proc fit::saturation_cost {a1 a3 vsat amplitudes ratios} {
    set cost 0.0
    foreach amplitude $amplitudes ratio $ratios {
        set miss [expr {20*log10([saturation_gain $a1 $a3 $vsat $amplitude]/$a1/$ratio)}]
        set cost [expr {$cost + $miss*$miss}]
    }
    return $cost
}

# Saturation level that leaves two tones cubic
# Far above the tones the card's fifth-order term is a1^2 a3/vsat^2, which
# moves the third-order products of two tones of amplitude A each by
# 25/6 a1^2 A^2/vsat^2 of their size. vsat is set so that this is share, and
# a3 drops out.
proc fit::cubic_vsat {a1 amplitude share} {
    numbers "cubic saturation input" [list $a1 $amplitude $share]
    if {$a1 <= 0 || $amplitude <= 0} {
        error "a1 $a1 and amplitude $amplitude must be positive"
    }
    if {$share <= 0 || $share > 0.1} {
        error "a share of $share lies outside the fifth-order estimate (above 0 and at most 0.1)"
    }
    expr {$a1*$amplitude*sqrt(25.0/(6*$share))}
}

# Read "name = value" figures from an ngspice log
# Every wanted name must appear once with a number, else the run failed.
proc fit::read_figures {file names} {
    if {![file readable $file]} {
        error "no output $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*simulation interrupted*" $line]
            || [string match -nocase "*timestep too small*" $line]} {
            error "$file: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^\\s*[string tolower $name]\\s*=\\s*(\\S+)\\s*$" [string tolower $text]]
        if {[llength $found] != 2} {
            error "$file: no single value of $name"
        }
        set value [lindex $found 1]
        numbers "$file: $name" [list $value]
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Read the columns of an ngspice wrdata file
# Each row must hold exactly the expected count of numbers.
proc fit::read_table {file columns} {
    if {![file readable $file]} {
        error "no output $file"
    }
    set handle [open $file]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            close $handle
            error "$file: row '$line' does not hold $columns numbers"
        }
        numbers $file $line
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$file: no rows"
    }
    return $rows
}

# Model cards
# A card is ".model velqa velqa_lna" with name=value words, on "+" lines as
# needed. A part, which holds some of the parameters, is written the same way.
# Both are kept as ordered dicts of name and value.
proc fit::card_parse {text} {
    set words {}
    set opened 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {!$opened} {
            if {[lrange $line 0 2] ne {.model velqa velqa_lna}} {
                error "card line $number '$line' does not open a velqa_lna model"
            }
            set opened 1
            set line [lrange $line 3 end]
        } elseif {[string index $line 0] eq "+"} {
            set line [string range $line 1 end]
        } else {
            error "card line $number '$line' is not a continuation"
        }
        lappend words {*}$line
    }
    set card [dict create]
    foreach word $words {
        if {![regexp {^([a-z_0-9]+)=(\S+)$} $word -> name value]} {
            error "card word '$word' is not name=value"
        }
        if {[dict exists $card $name]} {
            error "card gives $name twice"
        }
        numbers "card $name" [list $value]
        dict set card $name $value
    }
    if {[dict size $card] == 0} {
        error "card holds no parameters"
    }
    return $card
}

proc fit::card_text {card {per_line 6}} {
    set lines {}
    set line ".model velqa velqa_lna"
    set count 0
    dict for {name value} $card {
        if {$count == $per_line} {
            lappend lines $line
            set line "+"
            set count 0
        }
        append line " $name=$value"
        incr count
    }
    lappend lines $line
    join $lines \n
}

# Lay a part over a card
# The part's values replace the card's. Where the part gives a1 and no a3 or
# vsat, those two scale with a1, so the cubic and the saturation keep their
# place against the input.
proc fit::card_overlay {card part} {
    set result $card
    dict for {name value} $part {
        numbers "part $name" [list $value]
        dict set result $name $value
    }
    if {![dict exists $part a1]} {
        return $result
    }
    if {![dict exists $card a1]} {
        error "the card has no a1 for the part's a1 to replace"
    }
    set old [dict get $card a1]
    set new [dict get $part a1]
    if {$old <= 0 || $new <= 0} {
        error "a1 of $old and $new cannot scale the card"
    }
    foreach name {a3 vsat} {
        if {[dict exists $card $name] && ![dict exists $part $name]} {
            dict set result $name [format %.6g [expr {[dict get $card $name]*double($new)/$old}]]
        }
    }
    return $result
}
