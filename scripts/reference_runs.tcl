package require Tcl 8.6

# Run from the project's root, outside CI:
#   tclsh scripts/reference_runs.tcl sweep [CODE]   itest against supply at one code
#   tclsh scripts/reference_runs.tcl alpha          reference current at every code, and the fit of alpha

proc fail {message} {
    puts stderr "reference_runs: $message"
    exit 1
}

set mode [lindex $argv 0]
if {$mode ni {sweep alpha}} {
    fail "usage: tclsh scripts/reference_runs.tcl sweep ?CODE? | alpha"
}
set code [expr {$argc > 1 ? [lindex $argv 1] : 16}]
if {![string is integer -strict $code] || $code < 0 || $code > 31} {
    fail "code '$code' is not an integer from 0 to 31"
}
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set work_dir [file join build reference_runs $mode]
file mkdir $work_dir

# REFERENCE WITH ITS REAL LOAD
# Typical corner, 27 C, no mismatch, itest held at 1.0 V as on the tester.
proc circuit {code} {
    global models
    set lines [list ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" ".temp 27"]
    foreach cell {bias_ref ref_amp trim_ladder bias_gen} {
        lappend lines ".include [file normalize cells/$cell.spice]"
    }
    lappend lines "vsupply avdd 0 3.3" "renable avdd en 1k" "xref avdd 0 en da db pg ng rs iref itest bias_ref" \
        "xamp avdd 0 da db pg ng ref_amp" "xladder rs 0 trim4 trim3 trim2 trim1 trim0 trim_ladder" \
        "xbias avdd 0 en iref vbp vbpc vbnc vbn vbcm bias_gen" "vitest itest 0 1.0"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) ? 3.3 : 0}]"
    }
    lappend lines ".options method=gear reltol=1e-4"
    return [join $lines \n]
}

# The kit's .spiceinit loads the OSDI models and must sit beside the deck.
proc simulate {title control} {
    global work_dir code
    set handle [open [file join $work_dir run.sp] w]
    puts $handle "$title\n[circuit $code]\n.control\n$control\n.endc\n.end"
    close $handle
    set ::env(PDK) ihp-sg13g2
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $work_dir .spiceinit]
    set handle [open [file join $work_dir .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    if {[catch {exec sh -c "cd $work_dir && ngspice -b run.sp" 2>@1} output]} {
        fail "ngspice failed:\n$output"
    }
    return $output
}

# Sum of the four devices in the resistor branch of the beta multiplier.
set core_current [join [lmap unit {a b c d} {format "@n.xref.xm2%s.nsg13_hv_nmos\[ids\]" $unit}] +]

# SUPPLY SWEEP
if {$mode eq "sweep"} {
    set output [simulate "Reference supply sweep at code $code" [join [list "op" "let core = $core_current" \
        "echo \"core_a = \$&core\"" "dc vsupply 3.3 2.7 -0.05" "print i(vitest)" "dc vsupply 3.3 3.6 0.05" \
        "print i(vitest)"] \n]]
    if {![regexp -line {^core_a = (\S+)$} $output -> core] || $core < 5e-6} {
        fail "reference not running at 3.3 V"
    }
    set points {}
    foreach {-> supply current} [regexp -all -inline -line {^\d+\s+(\S+)\s+(\S+)\s*$} $output] {
        dict set points [format %.2f $supply] $current
    }
    if {![dict exists $points 2.70] || ![dict exists $points 3.30] || ![dict exists $points 3.60]} {
        fail "sweep output has no point at 2.70, 3.30 or 3.60 V"
    }
    foreach supply [lsort -real [dict keys $points]] {
        set current [dict get $points $supply]
        puts [format "%s V  %.5f uA  %+.4f %%" $supply [expr {$current * 1e6}] \
            [expr {($current / [dict get $points 3.30] - 1) * 100}]]
    }
    exit 0
}

# CURRENT AT EVERY CODE
source trim/purediff_trim.tcl
set control {}
for {set step 0} {$step < 32} {incr step} {
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append control "alter vtrim$bit dc=[expr {(($step >> $bit) & 1) ? 3.3 : 0}]\n"
    }
    append control "op\nlet core = $core_current\necho \"code $step core_a = \$&core\"\n"
}
set output [simulate "Reference current at every trim code" $control]

# FIT OF ALPHA
# Least squares of ln I against ln R(code), with the drawn ladder of the trim procedure.
set xs {}
set ys {}
foreach {-> step current} [regexp -all -inline -line {^code (\d+) core_a = (\S+)$} $output] {
    if {$current < 5e-6} {
        fail "reference not running at code $step"
    }
    lappend xs [expr {log([::purediff_trim::ladder_resistance $step])}]
    lappend ys [expr {log($current)}]
    dict set currents $step $current
}
set count [llength $xs]
if {$count != 32} {
    fail "read $count of 32 codes"
}
set sum_x [tcl::mathop::+ {*}$xs]
set sum_xx [tcl::mathop::+ {*}[lmap x $xs {expr {$x * $x}}]]
set sum_xy [tcl::mathop::+ {*}[lmap x $xs y $ys {expr {$x * $y}}]]
set alpha [expr {-($count * $sum_xy - $sum_x * [tcl::mathop::+ {*}$ys]) / ($count * $sum_xx - $sum_x * $sum_x)}]
puts [format "alpha = %.4f" $alpha]

# PREDICTION FROM CODE 16
set worst 0.0
dict for {step current} $currents {
    set predicted [::purediff_trim::predicted_current [dict get $currents 16] $step [dict create alpha $alpha]]
    set worst [expr {max($worst, abs($predicted / $current - 1.0) * 100.0)}]
    puts [format "code %2d  %.4f uA  predicted %.4f uA" $step [expr {$current * 1e6}] [expr {$predicted * 1e6}]]
}
puts [format "worst_prediction_error_pct = %.3f" $worst]
