package require Tcl 8.6

# Run from the project's root: tclsh scripts/reference_supply_sweep.tcl [CODE]
set code [expr {$argc > 0 ? [lindex $argv 0] : 16}]
if {![string is integer -strict $code] || $code < 0 || $code > 31} {
    puts stderr "code '$code' is not an integer from 0 to 31"
    exit 1
}
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set work_dir [file join build reference_supply_sweep]
file mkdir $work_dir

# DECK
set bits {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend bits [expr {(($code >> $bit) & 1) ? "avdd" : "0"}]
}
set deck [string cat \
    "Reference supply sweep at code $code\n" \
    ".lib $models/cornerMOShv.lib mos_tt\n" \
    ".lib $models/cornerRES.lib res_typ\n" \
    ".lib $models/cornerCAP.lib cap_typ\n" \
    ".include [file normalize cells/bias_ref.spice]\n" \
    ".include [file normalize cells/ref_amp.spice]\n" \
    ".include [file normalize cells/trim_ladder.spice]\n" \
    ".temp 27\n" \
    "vsupply avdd 0 3.3\n" \
    "renable avdd en 1k\n" \
    "xref avdd 0 en da db pg ng rs iref itest bias_ref\n" \
    "xamp avdd 0 da db pg ng ref_amp\n" \
    "xladder rs 0 $bits trim_ladder\n" \
    "xload iref iref 0 0 sg13_hv_nmos w=5.2u l=6u ng=1\n" \
    "vitest itest 0 1.0\n" \
    ".options method=gear reltol=1e-4\n" \
    ".control\n" \
    "op\n" \
    "let core = @n.xref.xm2a.nsg13_hv_nmos\[ids\]*4\n" \
    "echo \"core_a = \$&core\"\n" \
    "dc vsupply 3.3 2.7 -0.05\n" \
    "print i(vitest)\n" \
    "dc vsupply 3.3 3.6 0.05\n" \
    "print i(vitest)\n" \
    ".endc\n" \
    ".end\n"]
set deck_file [file join $work_dir sweep.sp]
set handle [open $deck_file w]
puts $handle $deck
close $handle

# RUN
# The kit's .spiceinit loads the OSDI models and must sit beside the deck.
set ::env(PDK) ihp-sg13g2
set init [file join $work_dir .spiceinit]
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $init
set handle [open $init a]
puts $handle "set num_threads=1"
close $handle
if {[catch {exec sh -c "cd $work_dir && ngspice -b sweep.sp" 2>@1} output]} {
    puts stderr $output
    exit 1
}
if {![regexp -line {^core_a = (\S+)$} $output -> core] || $core < 5e-6} {
    puts stderr "reference not running at 3.3 V"
    exit 1
}
set points {}
foreach {-> supply current} [regexp -all -inline -line {^\d+\s+(\S+)\s+(\S+)\s*$} $output] {
    dict set points [format %.2f $supply] $current
}
if {![dict exists $points 2.70] || ![dict exists $points 3.60] || ![dict exists $points 3.30]} {
    puts stderr "sweep output incomplete"
    exit 1
}

# FIGURES
set nominal [dict get $points 3.30]
foreach supply [lsort -real [dict keys $points]] {
    set current [dict get $points $supply]
    puts [format "%s V  %.5f uA  %+.4f %%" $supply [expr {$current * 1e6}] [expr {($current / $nominal - 1) * 100}]]
}
set values [dict values $points]
set span [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $nominal * 100}]
puts [format "span_pct = %.4f" $span]
