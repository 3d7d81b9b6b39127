package require Tcl 8.6

# Runs a deck of the chopped variant that shifts or probes groups of the core's devices by
# name. The extracted core has a device a finger, named by the extraction, so each group is
# found by what it connects to in the netlist that signoff gives, schematic or extracted, and
# the deck gets the groups as lists of device names.
set deck_path [lindex $argv 0]
set bench_name [file rootname [file tail $deck_path]]
set error_pattern {[Ee]rror:}
source benches/simulator.tcl

# GROUPS
# Name, device type, gate nets, and the two ends of the channel in sorted order. The four
# cascodes sit outside the choppers.
set rules {
    pair_a_devices  pmos {ga}      {folda tail}
    pair_b_devices  pmos {gb}      {foldb tail}
    sink_a_devices  nmos {vbn cmc} {avss folda}
    sink_b_devices  nmos {vbn cmc} {avss foldb}
    top_a_devices   pmos {vbp}     {avdd topa}
    top_b_devices   pmos {vbp}     {avdd topb}
    cascode_devices nmos {vbnc}    {outn srcn}
    cascode_devices nmos {vbnc}    {outp srcp}
    cascode_devices pmos {vbpc}    {casn outn}
    cascode_devices pmos {vbpc}    {casp outp}
}

set netlist [string map {"\n+" " "} [read_file $::env(SIGNOFF_NETLIST)]]
if {![regexp -nocase {\n\.subckt\s+ota_core_chop\s[^\n]*\n(.*?)\n\.ends} $netlist -> body]} {
    fail "no subcircuit ota_core_chop in $::env(SIGNOFF_NETLIST)"
}
set found [dict create]
foreach line [split $body \n] {
    if {![regexp -nocase {^x} $line]} {
        continue
    }
    lassign $line name drain gate source bulk model
    if {![regexp {^sg13_hv_([np]mos)$} $model -> type]} {
        continue
    }
    set channel [lsort [list $drain $source]]
    foreach {group rule_type gates ends} $rules {
        if {$type eq $rule_type && $gate in $gates && $channel eq $ends} {
            dict lappend found $group "[string tolower $name].n$model"
        }
    }
}

set groups ".control\n"
foreach group [lsort -unique [lmap {group type gates ends} $rules {set group}]] {
    if {![dict exists $found $group]} {
        fail "no device of $group in ota_core_chop"
    }
    append groups "set $group = ( [dict get $found $group] )\n"
}
append groups ".endc\n"

# DECK
# signoff's header and netlist come first. The deck's own includes are written out in place,
# as signoff does for a deck, since several of them sit inside control blocks and loops.
proc inlined {path} {
    set text ""
    foreach line [split [string trimright [read_file $path] \n] \n] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> name]} {
            append text [inlined [file join [file dirname $path] $name]]
        } else {
            append text "$line\n"
        }
    }
    return $text
}

set body [inlined $deck_path]
set title [string range $body 0 [string first \n $body]]
set deck "$title.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$groups"
append deck [string range $body [string length $title] end]

# FIGURES
# ngspice runs in the run's folder, where the deck's own data files belong.
cd $work_dir
foreach line [split [simulate $bench_name $deck] \n] {
    if {[regexp {^([A-Za-z_]\w*) = (\S+)$} [string trim $line] -> figure value]} {
        puts "$figure = $value"
    }
}
