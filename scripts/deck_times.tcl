package require Tcl 8.6

# After `signoff run signoff/NAME.toml`: the time of each bench's first run at tt, from its files' times.
# The runs shared the machine's cores, so it is the time of a deck on a loaded core.
set name [expr {$argc > 0 ? [lindex $argv 0] : "purediff_ota"}]
set spec_dir [file join build signoff $name spec]
if {![file isdirectory $spec_dir]} {
    puts stderr "deck_times: no $spec_dir; run signoff first"
    exit 1
}
puts "| Bench | Runs | One run at tt (s) |\n|---|---|---|"
set total_runs 0
foreach bench_dir [lsort [glob -nocomplain -type d [file join $spec_dir *]]] {
    set runs [lsort [glob -nocomplain -type d [file join $bench_dir *]]]
    set files [glob -nocomplain -type f [file join [lsearch -inline -glob $runs */tt*] *]]
    if {[llength $files] < 2} {
        puts stderr "deck_times: no run at tt, or too few files in it, in $bench_dir"
        exit 1
    }
    # Tcl's own file times are whole seconds, so stat gives the fractions.
    set times [exec stat -c %.3Y {*}$files]
    incr total_runs [llength $runs]
    puts [format "| %s | %d | %.1f |" [file tail $bench_dir] [llength $runs] \
        [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]]
}
puts "| all | $total_runs | |"
