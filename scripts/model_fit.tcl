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
