# Channel error script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases channel_error]
source [file join $here .. scripts channel_error.tcl]

proc errors_of {name} {
    slot_errors [read_figures [file join $::cases $name]]
}

test known-answer {each slot against vrst - charge/cint} -body {
    set errors [errors_of known.log]
    list [format %.3f [dict get $errors l1_a]] [format %.3f [dict get $errors l1_b]]
} -result {3.000 -5.000}

test worst-first-order {worst magnitude, larger error second} -body {
    format %.3f [worst_error [errors_of known.log]]
} -result 5.000

test worst-second-order {worst magnitude, larger error first} -body {
    set errors [errors_of swapped.log]
    list [format %.3f [dict get $errors l1_a]] [format %.3f [dict get $errors l1_b]] [format %.3f [worst_error $errors]]
} -result {-5.000 3.000 5.000}

test missing-log {a missing log fails} -body {
    errors_of absent.log
} -returnCodes error -match glob -result {no log at *}

test missing-charge {a slot without its charge fails} -body {
    errors_of no_charge.log
} -returnCodes error -result {figure charge_l1_b is missing}

test garbled-value {a value that is no number fails} -body {
    errors_of garbled.log
} -returnCodes error -result {figure bus_l1_b is not a number: nan}

test no-slots {a log with no bus figure fails} -body {
    errors_of no_bus.log
} -returnCodes error -result {no bus_* figure to judge}

# channel_short: two judged slots among figures that are not judged
test short-known-answer {slots 48 and 383, other figures left out} -body {
    set errors [errors_of short_known.log]
    list [lsort [dict keys $errors]] [format %.3f [dict get $errors l0_a]] [format %.3f [dict get $errors l0_c]]
} -result {{l0_a l0_c} 3.000 -7.000}

test short-worst-last {the worst is the last slot of the line} -body {
    format %.3f [worst_error [errors_of short_known.log]]
} -result 7.000

test short-worst-first {the worst is the first slot of the group} -body {
    set errors [errors_of short_swapped.log]
    list [format %.3f [dict get $errors l0_a]] [format %.3f [dict get $errors l0_c]] [format %.3f [worst_error $errors]]
} -result {-7.000 3.000 7.000}

test short-failed-measure {a read-out whose measure failed fails} -body {
    errors_of short_failed.log
} -returnCodes error -result {figure bus_l0_c is missing}

# the script as signoff runs it
set script [file join $here .. scripts channel_error.tcl]

test run-figures {the printed figures of a run} -body {
    exec [info nameofexecutable] $script [file join $cases short_known.log]
} -result {error_l0_a_mv = 3.0000
error_l0_c_mv = -7.0000
slots_judged = 2
error_mv = 7.0000}

test run-garbled {a garbled log exits non-zero and prints no error_mv} -body {
    set code [catch {exec [info nameofexecutable] $script [file join $cases garbled.log]} output]
    list $code [string match *error_mv* $output] [string match {*channel_error: figure bus_l1_b is not a number: nan*} $output]
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
