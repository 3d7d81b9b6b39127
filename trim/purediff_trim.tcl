package require Tcl 8.6

namespace eval ::purediff_trim {
    namespace export choose_code parse_reading predicted_current ladder_resistance

    # LADDER AND REFERENCE
    # Drawn values of trim_ladder at the kit's typical sheet resistance, and the exponent
    # of I ~ R^-alpha fitted over all 32 codes at tt, 3.3 V, 27 C by
    # `tclsh scripts/reference_runs.tcl alpha`. A set bit shorts its segment, so the
    # resistance falls by one Ru for each step of the code.
    variable ladder [dict create \
        r0_ohm       16963.0 \
        ru_ohm       198.96 \
        alpha        1.70 \
        target_a     10.0e-6 \
        read_code    16 \
        bits         5]

    variable unit_scale [dict create A 1.0 mA 1.0e-3 uA 1.0e-6 nA 1.0e-9 pA 1.0e-12]
}

proc ::purediff_trim::ladder_resistance {code {values {}}} {
    set values [::purediff_trim::Values $values]
    set top [expr {(1 << [dict get $values bits]) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        return -code error "trim code '$code' is not an integer from 0 to $top"
    }
    return [expr {[dict get $values r0_ohm] + [dict get $values ru_ohm] * ($top - $code)}]
}

proc ::purediff_trim::predicted_current {reading_a code {values {}}} {
    set values [::purediff_trim::Values $values]
    set read_r [ladder_resistance [dict get $values read_code] $values]
    set code_r [ladder_resistance $code $values]
    return [expr {$reading_a * pow($read_r / $code_r, [dict get $values alpha])}]
}

# Accepts "9.874 uA", "9.874uA", "9.874e-6 A" and the like. Anything else is an error,
# never a guess: a tester log with a voltage or a bare number must not become a code.
proc ::purediff_trim::parse_reading {text} {
    variable unit_scale
    set text [string trim $text]
    if {$text eq ""} {
        return -code error "no itest reading"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^($number)\\s*(\[A-Za-z\]+)\$" $text -> value unit]} {
        return -code error "itest reading '$text' is not a number with a current unit"
    }
    if {![dict exists $unit_scale $unit]} {
        return -code error "itest reading '$text' is not in a current unit (A, mA, uA, nA, pA)"
    }
    if {[catch {expr {double($value) * [dict get $unit_scale $unit]}} amps] || $amps != $amps} {
        return -code error "itest reading '$text' is not a finite current"
    }
    if {$amps <= 0.0 || $amps >= 1.0} {
        return -code error "itest reading '$text' is not a positive current below 1 A"
    }
    return $amps
}

proc ::purediff_trim::choose_code {reading {values {}}} {
    set values [::purediff_trim::Values $values]
    set amps [parse_reading $reading]
    set target [dict get $values target_a]

    # NEAREST PREDICTED CURRENT
    set top [expr {(1 << [dict get $values bits]) - 1}]
    set best_code -1
    set best_error Inf
    for {set code 0} {$code <= $top} {incr code} {
        set error [expr {abs([predicted_current $amps $code $values] / $target - 1.0)}]
        if {$error < $best_error} {
            set best_error $error
            set best_code $code
        }
    }

    # The end codes take everything beyond them, so a reading is refused when even the
    # best code misses the target by more than half the ladder's largest step.
    set largest_step [expr {[predicted_current $amps $top $values] / [predicted_current $amps [expr {$top - 1}] $values] - 1.0}]
    if {$best_error > 0.5 * $largest_step} {
        return -code error "itest reading '$reading' needs a code beyond the trim range"
    }
    return $best_code
}

proc ::purediff_trim::Values {values} {
    variable ladder
    set merged $ladder
    dict for {key value} $values {
        if {![dict exists $ladder $key]} {
            return -code error "unknown ladder value '$key'"
        }
        dict set merged $key $value
    }
    return $merged
}

package provide purediff_trim 1.0

# TESTER ENTRY
# Run as a script with one itest reading, the file prints the chosen code and nothing else.
# A reading with a space between number and unit must be passed as one quoted argument:
# two arguments are refused rather than joined, so that two readings never become one.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc != 1} {
        puts stderr "purediff_trim: usage: tclsh [info script] READING (one reading, for example 9.87uA or \"9.87 uA\"), got $::argc arguments"
        exit 2
    }
    if {[catch {::purediff_trim::choose_code [lindex $::argv 0]} code]} {
        puts stderr "purediff_trim: $code"
        exit 1
    }
    puts $code
    exit 0
}
