package require Tcl 8.6

source trim/purediff_trim.tcl

# ngspice warns on stderr that gmin stepping failed before source stepping succeeds, so
# only errors void a run here.
set bench_name trim
set error_pattern {[Ee]rror}
source benches/simulator.tcl

set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set target_a 10.0e-6
set read_code 16
set supplies {3.3 2.7 3.6}

proc bits_of {code} {
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

proc circuit {code} {
    global header netlist
    lassign [bits_of $code] bit4 bit3 bit2 bit1 bit0
    return [string cat \
        ".include $header\n" \
        ".include $netlist\n" \
        ".param supply=3.3 bit4=$bit4 bit3=$bit3 bit2=$bit2 bit1=$bit1 bit0=$bit0\n" \
        "vsupply avdd 0 {supply}\n" \
        "renable avdd en 1k\n" \
        "vtrim4 trim4 0 {bit4*supply}\n" \
        "vtrim3 trim3 0 {bit3*supply}\n" \
        "vtrim2 trim2 0 {bit2*supply}\n" \
        "vtrim1 trim1 0 {bit1*supply}\n" \
        "vtrim0 trim0 0 {bit0*supply}\n" \
        "xref avdd 0 en da db pg ng rs iref itest bias_ref\n" \
        "xamp avdd 0 da db pg ng ref_amp\n" \
        "vrs rs rs_ladder 0\n" \
        "xladder rs_ladder 0 trim4 trim3 trim2 trim1 trim0 trim_ladder\n" \
        "xbias avdd 0 en iref vbp vbpc vbnc vbn vbcm bias_gen\n" \
        "xwire iref 0 cparasitic c=40f\n" \
        "vitest itest 0 1.0\n"]
}

# Current of the resistor branch, read in a source between bias_ref's rs and the ladder, so
# that it reads the same on the extracted bias_ref, whose devices are renamed.
set core_current "i(vrs)"

proc value_of {output name} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\$" $output -> value]} {
        fail "no value of $name in the simulator output"
    }
    return $value
}

proc check_running {current_a where} {
    global target_a
    if {$current_a < 0.5 * $target_a} {
        fail "reference in its zero state $where ([format %.3g $current_a] A)"
    }
}

# READING AT CODE 16
set output [simulate read [string cat \
    "Reference trim, itest reading at code $read_code\n" \
    [circuit $read_code] \
    ".control\n" \
    "op\n" \
    "let itest_a = i(vitest)\n" \
    "let core_a = $core_current\n" \
    "echo \"itest_a = \$&itest_a\"\n" \
    "echo \"core_a = \$&core_a\"\n" \
    ".endc\n" \
    ".end\n"]]
set itest_a [value_of $output itest_a]
check_running [value_of $output core_a] "at code $read_code"
set reading [format "%.4f uA" [expr {$itest_a * 1e6}]]

# PRODUCTION PROCEDURE
if {[catch {::purediff_trim::choose_code $reading} code]} {
    fail "trim procedure refused '$reading': $code"
}

# CHOSEN CODE AT THREE SUPPLIES
# The same deck first repeats the reading, because only one simulator run is sure to
# keep the sample's mismatch draw.
set control "op\nlet check_a = i(vitest)\necho \"check_a = \$&check_a\"\n"
foreach bit {4 3 2 1 0} value [bits_of $code] {
    append control "alterparam bit$bit=$value\n"
}
foreach supply $supplies {
    set tag [string map {. v} $supply]
    append control "alterparam supply=$supply\nreset\nop\n"
    append control "let core_$tag = $core_current\necho \"core_$tag = \$&core_$tag\"\n"
}
set output [simulate hold [string cat \
    "Reference trim, chosen code at three supplies\n" \
    [circuit $read_code] \
    ".control\n" $control ".endc\n" ".end\n"]]

set check_a [value_of $output check_a]
if {abs($check_a / $itest_a - 1.0) > 1e-4} {
    fail "the second deck read [format %.5g $check_a] A at code $read_code, not $itest_a A"
}

# FIGURES
puts "itest_reading_ua = [format %.4f [expr {$itest_a * 1e6}]]"
puts "trim_code = $code"
set worst 0.0
foreach supply $supplies {
    set tag [string map {. v} $supply]
    set current_a [value_of $output core_$tag]
    check_running $current_a "at code $code and $supply V"
    puts "iref_${tag}_ua = [format %.4f [expr {$current_a * 1e6}]]"
    set worst [expr {max($worst, abs($current_a / $target_a - 1.0) * 100.0)}]
}
puts "error_pct = [format %.3f $worst]"
