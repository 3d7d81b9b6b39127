package require Tcl 8.6

# Run from the project's root after `signoff run signoff/NAME.toml`:
#   tclsh scripts/deck_times.tcl [NAME]
# NAME is purediff_ota unless given.
# For each bench it prints the number of runs and the wall time of its first run at the
# typical corner, from the times of the files that the run wrote. The runs shared the
# machine's cores, so a time is that of a deck on a loaded core.

set name [expr {$argc > 0 ? [lindex $argv 0] : "purediff_ota"}]
set spec_dir [file join build signoff $name spec]
if {![file isdirectory $spec_dir]} {
    puts stderr "deck_times: no $spec_dir; run signoff first"
    exit 1
}

puts "| Bench | Runs | One run at tt (s) |"
puts "|---|---|---|"
set total_runs 0
foreach bench_dir [lsort [glob -nocomplain -type d [file join $spec_dir *]]] {
    set runs [lsort [glob -nocomplain -type d [file join $bench_dir *]]]
    set typical [lsearch -inline -glob $runs */tt*]
    if {$typical eq ""} {
        puts stderr "deck_times: no run at tt in $bench_dir"
        exit 1
    }
    # Tcl's own file times are whole seconds, so stat gives the fractions.
    set files [glob -nocomplain -type f [file join $typical *]]
    if {[llength $files] < 2} {
        puts stderr "deck_times: too few files in $typical"
        exit 1
    }
    set times [exec stat -c %.3Y {*}$files]
    set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
    incr total_runs [llength $runs]
    puts [format "| %s | %d | %.1f |" [file tail $bench_dir] [llength $runs] $seconds]
}
puts "| all | $total_runs | |"
