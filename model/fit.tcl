package require Tcl 8.6

namespace eval ::purediff_fit {
    namespace export read_table figure ac_fit noise_fit slew_rate step_slew

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable pi 3.14159265358979323846
}

# SIMULATOR OUTPUT
# Rows of exactly `columns` numbers, as written by ngspice's wrdata. Lines starting
# with # are comments. Anything else, or no row at all, is an error.
proc ::purediff_fit::read_table {path columns} {
    variable number
    if {![file readable $path]} {
        return -code error "no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error "$path line $line_number: [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                return -code error "$path line $line_number: '$field' is not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        return -code error "$path holds no rows"
    }
    return $rows
}

# One figure printed as "name = number". A missing or unreadable value is an error.
proc ::purediff_fit::figure {output name} {
    variable number
    if {![regexp -line "^$name = ($number)\$" $output -> value]} {
        return -code error "no value of $name in the simulator output"
    }
    return [expr {double($value)}]
}

# OPEN-LOOP RESPONSE
# Rows are frequency (Hz), magnitude (dB) and phase (deg). The two poles are chosen so
# that a two-pole response has the table's DC gain and crosses unity at the table's UGF
# with the table's phase there, so a model built from them keeps UGF and phase margin.
proc ::purediff_fit::ac_fit {rows} {
    variable pi
    if {[llength $rows] < 3} {
        return -code error "open-loop table has [llength $rows] rows, fewer than 3"
    }
    set previous 0.0
    foreach row $rows {
        if {[llength $row] != 3} {
            return -code error "open-loop row '$row' is not frequency, magnitude and phase"
        }
        lassign $row frequency
        if {$frequency <= $previous} {
            return -code error "open-loop frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }

    # DC GAIN
    lassign [lindex $rows 0] f_low gain_db phase_low
    if {$gain_db <= 0.0} {
        return -code error "open-loop gain at $f_low Hz is $gain_db dB, not above unity"
    }
    if {abs($phase_low) > 10.0} {
        return -code error "open-loop phase at $f_low Hz is $phase_low deg, not near 0 (inverted or unsettled)"
    }
    set a0 [expr {pow(10.0, $gain_db / 20.0)}]

    # UNITY CROSSING
    set ugf ""
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f1 m1 p1
        lassign [lindex $rows $index] f2 m2 p2
        if {$m1 > 0.0 && $m2 <= 0.0} {
            set share [expr {$m1 / ($m1 - $m2)}]
            set ugf [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set phase_ugf [expr {$p1 + $share * ($p2 - $p1)}]
            break
        }
    }
    if {$ugf eq ""} {
        return -code error "open-loop gain never crosses 0 dB in the table"
    }

    # POLES
    set lag [expr {-$phase_ugf * $pi / 180.0}]
    if {$lag <= $pi / 2.0 || $lag >= $pi} {
        return -code error "phase at the UGF is $phase_ugf deg, outside a two-pole response (-90 to -180)"
    }
    set fp1 [expr {$ugf / sqrt($a0 * $a0 - 1.0)}]
    for {set step 0} {$step < 50} {incr step} {
        set lag2 [expr {$lag - atan($ugf / $fp1)}]
        if {$lag2 <= 0.0} {
            return -code error "phase at the UGF leaves no lag for a second pole"
        }
        set fp2 [expr {$ugf / tan($lag2)}]
        set rest [expr {$a0 * $a0 / (1.0 + pow($ugf / $fp2, 2)) - 1.0}]
        if {$rest <= 0.0} {
            return -code error "second pole at $fp2 Hz leaves no gain for the first"
        }
        set fp1 [expr {$ugf / sqrt($rest)}]
    }
    if {$fp2 <= $fp1} {
        return -code error "second pole at $fp2 Hz is not above the first at $fp1 Hz"
    }
    if {$f_low > 0.1 * $fp1} {
        return -code error "open-loop table starts at $f_low Hz, too close to the first pole at $fp1 Hz"
    }
    return [dict create gain_db $gain_db a0 $a0 fp1 $fp1 fp2 $fp2 ugf $ugf \
        pm_deg [expr {180.0 + $phase_ugf}]]
}

# INPUT NOISE
# Rows are frequency (Hz) and input-referred density (V/rtHz). The power density is fitted
# as vnw^2 * (1 + (fcorner / f)^fexp), least squares in relative error so that every point
# counts. Two frequencies fix fexp at 1; three or more fit it from 0.5 to 2.
proc ::purediff_fit::noise_fit {rows} {
    set frequencies {}
    foreach row $rows {
        if {[llength $row] != 2} {
            return -code error "noise row '$row' is not frequency and density"
        }
        lassign $row frequency density
        if {$frequency <= 0.0 || $density <= 0.0} {
            return -code error "noise row '$row' is not a positive frequency and density"
        }
        if {$frequency in $frequencies} {
            return -code error "noise frequency $frequency Hz is given twice"
        }
        lappend frequencies $frequency
    }
    if {[llength $frequencies] < 2} {
        return -code error "noise fit needs two frequencies or more, got [llength $frequencies]"
    }

    # EXPONENT
    if {[llength $frequencies] == 2} {
        set exponents {1.0}
    } else {
        set exponents [lmap step [::purediff_fit::Range 500 2000] {expr {$step / 1000.0}}]
    }
    set best ""
    foreach exponent $exponents {
        lassign [::purediff_fit::NoiseTerms $rows $exponent] white flicker residual
        if {$best eq "" || $residual < [lindex $best 3]} {
            set best [list $exponent $white $flicker $residual]
        }
    }
    lassign $best exponent white flicker
    if {$white <= 0.0} {
        return -code error "noise rises with frequency: no white level"
    }

    # A flat spectrum may come out a rounding error below zero.
    set f_low [::tcl::mathfunc::min {*}$frequencies]
    if {$flicker <= 0.0} {
        if {-$flicker > 1e-6 * $white * pow($f_low, $exponent)} {
            return -code error "noise falls towards low frequencies: no flicker corner"
        }
        return [dict create vnw [expr {sqrt($white)}] fcorner 0.0 fexp 1.0]
    }
    if {[llength $exponents] > 1 && ($exponent == [lindex $exponents 0] || $exponent == [lindex $exponents end])} {
        return -code error "flicker exponent $exponent is at the end of its range: not white plus flicker noise"
    }
    return [dict create vnw [expr {sqrt($white)}] \
        fcorner [expr {pow($flicker / $white, 1.0 / $exponent)}] fexp $exponent]
}

# Power density white + flicker / f^exponent, with the sum of squared relative errors.
proc ::purediff_fit::NoiseTerms {rows exponent} {
    set s11 0.0; set s12 0.0; set s22 0.0; set t1 0.0; set t2 0.0
    foreach row $rows {
        lassign $row frequency density
        set power [expr {$density * $density}]
        set weight [expr {1.0 / ($power * $power)}]
        set x [expr {pow($frequency, -$exponent)}]
        set s11 [expr {$s11 + $weight}]
        set s12 [expr {$s12 + $weight * $x}]
        set s22 [expr {$s22 + $weight * $x * $x}]
        set t1 [expr {$t1 + $weight * $power}]
        set t2 [expr {$t2 + $weight * $power * $x}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    set white [expr {($t1 * $s22 - $t2 * $s12) / $determinant}]
    set flicker [expr {($s11 * $t2 - $s12 * $t1) / $determinant}]
    set residual 0.0
    foreach row $rows {
        lassign $row frequency density
        set residual [expr {$residual + pow(($white + $flicker * pow($frequency, -$exponent)) / ($density * $density) - 1.0, 2)}]
    }
    return [list $white $flicker $residual]
}

proc ::purediff_fit::Range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# SLEW RATE
# The mean slope between 20% and 80% of the way from the first to the last value, in V/s.
# It is negative for a falling edge.
proc ::purediff_fit::slew_rate {times values} {
    if {[llength $times] != [llength $values]} {
        return -code error "step has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 3} {
        return -code error "step has [llength $times] points, fewer than 3"
    }
    set start [lindex $values 0]
    set final [lindex $values end]
    set swing [expr {$final - $start}]
    set largest [::tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {abs($swing) <= 1e-3 * $largest || $swing == 0.0} {
        return -code error "step waveform ends where it starts"
    }

    set crossings {}
    foreach share {0.2 0.8} {
        set level [expr {$start + $share * $swing}]
        set found ""
        for {set index 1} {$index < [llength $times]} {incr index} {
            set t1 [lindex $times [expr {$index - 1}]]
            set t2 [lindex $times $index]
            if {$t2 <= $t1} {
                return -code error "step times do not rise at $t2 s"
            }
            set v1 [expr {([lindex $values [expr {$index - 1}]] - $level) * $swing}]
            set v2 [expr {([lindex $values $index] - $level) * $swing}]
            if {$v1 < 0.0 && $v2 >= 0.0} {
                set found [expr {$t1 + $v1 / ($v1 - $v2) * ($t2 - $t1)}]
                break
            }
        }
        if {$found eq ""} {
            return -code error "step never crosses [expr {round($share * 100)}]% of its swing"
        }
        lappend crossings $found
    }
    lassign $crossings t20 t80
    if {$t80 <= $t20} {
        return -code error "step crosses 80% before 20% of its swing"
    }
    return [expr {0.6 * $swing / ($t80 - $t20)}]
}

# RISING AND FALLING EDGES
# Rows are time (s) and differential output (V). The first window must hold a rising edge
# and the second a falling one. Rates are returned as magnitudes in V/s, with the slower.
proc ::purediff_fit::step_slew {rows rising falling} {
    set rates {}
    foreach window [list $rising $falling] name {rising falling} {
        lassign $window begin end
        set times {}
        set values {}
        foreach row $rows {
            if {[llength $row] != 2} {
                return -code error "step row '$row' is not time and value"
            }
            lassign $row time value
            if {$time >= $begin && $time <= $end} {
                lappend times $time
                lappend values $value
            }
        }
        if {[catch {slew_rate $times $values} rate]} {
            return -code error "$name edge from $begin s: $rate"
        }
        lappend rates $rate
    }
    lassign $rates rise fall
    if {$rise <= 0.0 || $fall >= 0.0} {
        return -code error "the rising edge slews at $rise V/s and the falling one at $fall V/s"
    }
    set fall [expr {-$fall}]
    return [dict create rise $rise fall $fall slower [expr {min($rise, $fall)}]]
}

package provide purediff_fit 1.0
