package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim purediff_trim.tcl]

set ladders [dict create \
    test    [dict create r0_ohm 1000.0 ru_ohm 100.0 alpha 2.0 target_a 1.0e-6 read_code 16 bits 5] \
    shipped {}]

# CASES FROM THE TABLE
set count 0
set handle [open [file join $root tests cases trim_readings.txt]]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] != 4} {
        error "unparsed case line: $line"
    }
    lassign $fields name ladder reading expected
    incr count

    if {[string match error* $expected]} {
        set words [string trim [string range $expected 5 end]]
        test trim-$name "$reading is refused" -body {
            list [catch {::purediff_trim::choose_code $reading [dict get $ladders $ladder]} message] \
                [string match *$words* $message]
        } -result {1 1}
    } else {
        test trim-$name "$reading gives code $expected" -body {
            ::purediff_trim::choose_code $reading [dict get $ladders $ladder]
        } -result $expected
    }
}
close $handle

test trim-case-count "the case table was read" -body {
    expr {$count >= 25}
} -result 1

# LADDER AND PREDICTION
test trim-ladder-ends "code 0 is the longest ladder" -body {
    set values [dict get $ladders test]
    list [::purediff_trim::ladder_resistance 0 $values] [::purediff_trim::ladder_resistance 31 $values]
} -result {4100.0 1000.0}

test trim-ladder-bad-code "a code outside 0 to 31 is refused" -body {
    catch {::purediff_trim::ladder_resistance 32} message
} -result 1

test trim-prediction "predicted current at code 20 follows R^-2" -body {
    format %.4f [expr {[::purediff_trim::predicted_current 0.7056e-6 20 [dict get $ladders test]] * 1e6}]
} -result 1.0000

test trim-unknown-value "an unknown ladder value is refused" -body {
    catch {::purediff_trim::choose_code "1 uA" {r1_ohm 5}} message
} -result 1

# TESTER ENTRY
# Each case runs the procedure as the tester does, in a process of its own, and checks the
# exit status and both streams.
set entry [file join $root trim purediff_trim.tcl]

proc run_entry {arguments} {
    global entry
    set out_handle [file tempfile out_path]
    set err_handle [file tempfile err_path]
    close $out_handle
    close $err_handle
    set status 0
    if {[catch {exec tclsh $entry {*}$arguments > $out_path 2> $err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $out_path $err_path
            error "tclsh did not run: $message"
        }
        set status [lindex $code 2]
    }
    set streams {}
    foreach path [list $out_path $err_path] {
        set handle [open $path]
        lappend streams [string trim [read $handle]]
        close $handle
    }
    file delete $out_path $err_path
    return [list $status {*}$streams]
}

set entry_count 0
set handle [open [file join $root tests cases trim_entry.txt]]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] != 4} {
        error "unparsed case line: $line"
    }
    lassign $fields name arguments status expected
    incr entry_count

    if {[string match error* $expected]} {
        set words [string trim [string range $expected 5 end]]
        test entry-$name "tclsh purediff_trim.tcl $arguments exits $status with an error" -body {
            lassign [run_entry $arguments] seen_status output errors
            list $seen_status $output [string match "purediff_trim: *$words*" $errors]
        } -result [list $status {} 1]
    } else {
        test entry-$name "tclsh purediff_trim.tcl $arguments prints $expected" -body {
            run_entry $arguments
        } -result [list $status $expected {}]
    }
}
close $handle

test entry-case-count "the entry case table was read" -body {
    expr {$entry_count >= 20}
} -result 1

test entry-sourced "sourcing the file runs nothing" -body {
    set script "set argv {10uA}; set argc 1; source [list $entry]; puts sourced"
    exec tclsh << $script
} -result sourced

# tcltest forgets its counts in cleanupTests, so they are read first.
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
