# Crossed-corner table tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases crossed]
source [file join $here .. scripts crossed_table.tcl]

proc table_of {folder} {
    crossed_table [file join $::cases corners.toml] [file join $::cases $folder]
}

test corners {corner conditions, typical passives by default} -body {
    set corners [read_corners [file join $cases corners.toml]]
    list [dict keys $corners] [dict get $corners hot res] [dict get $corners cold res] [dict get $corners cold temp]
} -result {{hot cold} wcs typical -40}

test rows {every judged row, met and missed, in corner order} -body {
    dict get [table_of runs] lines
} -result [list \
    "| hot | ff, 3.0 V, 85 C, wcs passives | settle | settling | met | 61.2 ns | at most 120 | schematic |" \
    "| hot | ff, 3.0 V, 85 C, wcs passives | settle | settling_stretch | missed | 81.5 ns | at most 80 | schematic |" \
    "| hot | ff, 3.0 V, 85 C, wcs passives | sh_current | hold_current | not judged here (tt only) | 20.5 uA | at most 12 | schematic |" \
    "| hot | ff, 3.0 V, 85 C, wcs passives | sh_current | high_current | met | 380.1 uA | at most 400 | schematic |" \
    "| hot | ff, 3.0 V, 85 C, wcs passives | startup | - | run failed | startup hot: error: the bias did not start | - | - |" \
    "| cold | ss, 3.6 V, -40 C, typical passives | sh_loop | pm_high | missed | 54.0 deg | at least 55 | schematic |" \
    "| cold | ss, 3.6 V, -40 C, typical passives | sh_loop | pm_hold | met | 70.1 deg | at least 55 | schematic |" \
    "| cold | ss, 3.6 V, -40 C, typical passives | startup | bias_startup | met | 6.15 us (ramp_us=0.1, worst) | at most 10 | schematic |" \
    "| cold | ss, 3.6 V, -40 C, typical passives | startup | - | run failed | exit status 1 | - | - |"]

test counts {failed runs and missed rows count, rows held to other corners do not} -body {
    set table [table_of runs]
    list [dict get $table runs] [dict get $table failures]
} -result {5 4}

test no-status {a log cut before its exit status fails} -body {
    table_of garbled
} -returnCodes error -match glob -result {*does not end with the run's exit status}

test no-logs {a folder with no run fails} -body {
    table_of absent
} -returnCodes error -match glob -result {no run log in *}

test no-config {a missing configuration fails} -body {
    crossed_table [file join $cases absent.toml] [file join $cases runs]
} -returnCodes error -match glob -result {cannot read *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
