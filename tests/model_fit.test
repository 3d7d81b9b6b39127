package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

proc within {value expected percent} {
    expr {abs($value / $expected - 1.0) * 100.0 <= $percent}
}

# Exact UGF of 1000 / ((1 + jf/20k)(1 + jf/60M)), the response in model_two_pole_ac.txt.
proc two_pole_ugf {} {
    set a [expr {1.0 / (pow(20e3, 2) * pow(60e6, 2))}]
    set b [expr {1.0 / pow(20e3, 2) + 1.0 / pow(60e6, 2)}]
    set c [expr {1.0 - 1000.0 * 1000.0}]
    return [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
}

# OPEN-LOOP RESPONSE
set two_pole [::purediff_fit::ac_fit [::purediff_fit::read_table [case model_two_pole_ac.txt] 3]]

test model-ac-gain "DC gain of the two-pole case is 60 dB" -body {
    within [dict get $two_pole a0] 1000.0 2
} -result 1

test model-ac-first-pole "first pole of the two-pole case is 20 kHz" -body {
    within [dict get $two_pole fp1] 20e3 2
} -result 1

test model-ac-second-pole "second pole of the two-pole case is 60 MHz" -body {
    within [dict get $two_pole fp2] 60e6 2
} -result 1

test model-ac-ugf "UGF of the two-pole case" -body {
    within [dict get $two_pole ugf] [two_pole_ugf] 2
} -result 1

test model-ac-margin "phase margin of the two-pole case" -body {
    set ugf [two_pole_ugf]
    set expected [expr {180.0 - (atan($ugf / 20e3) + atan($ugf / 60e6)) * 180.0 / acos(-1.0)}]
    within [dict get $two_pole pm_deg] $expected 2
} -result 1

test model-ac-inverted "an inverted response is refused" -body {
    set rows [lmap row [::purediff_fit::read_table [case model_two_pole_ac.txt] 3] {
        lassign $row frequency magnitude phase
        list $frequency $magnitude [expr {$phase + 180.0}]
    }]
    list [catch {::purediff_fit::ac_fit $rows} message] [string match *inverted* $message]
} -result {1 1}

test model-ac-no-crossing "a response that never reaches 0 dB is refused" -body {
    set rows [lrange [::purediff_fit::read_table [case model_two_pole_ac.txt] 3] 0 200]
    list [catch {::purediff_fit::ac_fit $rows} message] [string match *never* $message]
} -result {1 1}

test model-ac-garbled "a table cut short is refused" -body {
    list [catch {::purediff_fit::read_table [case model_garbled_ac.txt] 3} message] [string match *fields* $message]
} -result {1 1}

test model-ac-nan "a table of nan is refused" -body {
    list [catch {::purediff_fit::read_table [case model_nan_ac.txt] 3} message] [string match *number* $message]
} -result {1 1}

test model-ac-missing "a missing table is refused" -body {
    list [catch {::purediff_fit::read_table [case model_absent_ac.txt] 3} message] [string match "no table*" $message]
} -result {1 1}

# INPUT NOISE
test model-noise-white "white level of the 1/f case is 4 nV/rtHz" -body {
    set noise [::purediff_fit::noise_fit [::purediff_fit::read_table [case model_noise.txt] 2]]
    list [within [dict get $noise vnw] 4e-9 2] [within [dict get $noise fcorner] 30e3 2] \
        [within [dict get $noise fexp] 1.0 2]
} -result {1 1 1}

test model-noise-steep "the 1/f^1.25 case gives its exponent and corner" -body {
    set noise [::purediff_fit::noise_fit [::purediff_fit::read_table [case model_noise_steep.txt] 2]]
    list [within [dict get $noise vnw] 9e-9 2] [within [dict get $noise fcorner] 2e3 2] \
        [within [dict get $noise fexp] 1.25 2]
} -result {1 1 1}

test model-noise-two-points "two frequencies of the 1/f case give its white level and corner" -body {
    set rows [::purediff_fit::read_table [case model_noise.txt] 2]
    set noise [::purediff_fit::noise_fit [list [lindex $rows 2] [lindex $rows 5]]]
    list [within [dict get $noise vnw] 4e-9 2] [within [dict get $noise fcorner] 30e3 2]
} -result {1 1}

test model-noise-one-point "one frequency is refused" -body {
    set rows [::purediff_fit::read_table [case model_noise.txt] 2]
    catch {::purediff_fit::noise_fit [lrange $rows 0 0]}
} -result 1

test model-noise-wrong-columns "an open-loop table read as noise is refused" -body {
    catch {::purediff_fit::read_table [case model_two_pole_ac.txt] 2}
} -result 1

# SLEW RATE
set windows {{0.9e-6 2.9e-6} {2.9e-6 4.9e-6}}

test model-slew-edges "ramp rises at 20 V/us and falls at 30 V/us" -body {
    set rates [::purediff_fit::step_slew [::purediff_fit::read_table [case model_ramp.txt] 2] {*}$windows]
    list [within [dict get $rates rise] 20e6 2] [within [dict get $rates fall] 30e6 2] \
        [within [dict get $rates slower] 20e6 2]
} -result {1 1 1}

test model-slew-swapped "ramp rises at 30 V/us and falls at 20 V/us" -body {
    set rates [::purediff_fit::step_slew [::purediff_fit::read_table [case model_ramp_swapped.txt] 2] {*}$windows]
    list [within [dict get $rates rise] 30e6 2] [within [dict get $rates fall] 20e6 2] \
        [within [dict get $rates slower] 20e6 2]
} -result {1 1 1}

test model-slew-sign "a falling edge gives a negative slew rate" -body {
    set rows [::purediff_fit::read_table [case model_ramp.txt] 2]
    set times {}
    set values {}
    foreach row $rows {
        lassign $row time value
        if {$time >= 2.9e-6} {
            lappend times $time
            lappend values $value
        }
    }
    within [::purediff_fit::slew_rate $times $values] -30e6 2
} -result 1

test model-slew-windows-swapped "windows given in the wrong order are refused" -body {
    set rows [::purediff_fit::read_table [case model_ramp.txt] 2]
    list [catch {::purediff_fit::step_slew $rows {*}[lreverse $windows]} message] [string match *rising* $message]
} -result {1 1}

test model-slew-flat "a waveform that never moves is refused" -body {
    catch {::purediff_fit::slew_rate {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5}}
} -result 1

# SIMULATOR FIGURES
test model-figure-read "a figure is read from a log" -body {
    ::purediff_fit::figure "x\nidd_a = 5.5e-4\ny" idd_a
} -result 0.00055

test model-figure-missing "a log without the figure is refused" -body {
    set handle [open [case model_ngspice_error.log]]
    set output [read $handle]
    close $handle
    list [catch {::purediff_fit::figure $output idd_a}] [catch {::purediff_fit::figure $output cload_f}]
} -result {1 1}

# tcltest forgets its counts in cleanupTests, so they are read first.
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model_fit: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
