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

# Envelope of a uniformly sampled tone, one value per window of whole cycles
# Each window holds the same whole number of samples a cycle, so the slow
# common-mode drift after release falls out of the fundamental.
proc fit::envelope {rows hz cycles} {
    variable pi
    if {[llength $rows] < 2} {
        error "envelope needs a sampled waveform, got [llength $rows] samples"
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
