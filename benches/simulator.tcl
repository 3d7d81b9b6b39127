package require Tcl 8.6

# Shared by the command benches, which set bench_name and error_pattern before sourcing it.
set work_dir $::env(SIGNOFF_DIR)

proc fail {message} {
    global bench_name
    puts stderr "$bench_name: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ONE NGSPICE RUN
# The two streams go to two files. Written to one, ngspice's notes on gmin stepping were
# seen to land inside an echoed figure and split it. A line of either that matches
# error_pattern voids the run.
proc simulate {name text} {
    global work_dir error_pattern
    set deck [file join $work_dir $name.sp]
    set log [file join $work_dir $name.log]
    set errors [file join $work_dir $name.err]
    write_file $deck $text
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        fail "ngspice failed on $name.sp: $message"
    }
    set output [read_file $log]
    foreach text [list $output [read_file $errors]] {
        if {[regexp -line "^.*($error_pattern).*\$" $text line]} {
            fail "ngspice reported on $name.sp: $line"
        }
    }
    return $output
}
