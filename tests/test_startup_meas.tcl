#!/usr/bin/env tclsh
# Start-up measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests startup_meas]
file mkdir $work

# take the measurement block of the bench as it is
source [file join $root tests bench_cases.tcl]
set control [cases::control_block startup]

# Build a deck whose branch currents are PWL sources with a known answer.
# Each branch is {dc_amps {time_after_ramp_us amps ...}}, holding the last value to the end.
proc deck {ramp_us ctia sh {drop_sh 0}} {
    global control
    set ramp_end [expr {$ramp_us * 1e-6}]
    set text "start-up measurement test\n"
    append text ".param vdd=3.3 ramp_us=$ramp_us\n.csparam ramp_us={ramp_us}\n"
    append text "vsup vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})\n"
    append text "vbias vdd bias_node 0\nrbias bias_node 0 1Meg\n"
    foreach name {ctia sh} branch [list $ctia $sh] {
        if {$name eq "sh" && $drop_sh} continue
        lassign $branch dc points
        set pwl "0 0"
        foreach {after amps} $points {
            append pwl " [expr {$ramp_end + $after * 1e-6}] $amps"
        }
        append text "vdrain_$name ${name}_node 0 0\n"
        append text "i$name 0 ${name}_node dc $dc pwl($pwl)\n"
    }
    append text $control "\n.end\n"
    return $text
}

# run one deck and return its printed figures
proc run {name text} {
    global work
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

set failures 0
set checks 0

proc expect {case figures key low high} {
    global failures checks
    incr checks
    if {![dict exists $figures $key]} {
        puts "FAIL $case: $key not printed"
        incr failures
        return
    }
    set value [dict get $figures $key]
    if {$value < $low || $value > $high} {
        puts "FAIL $case: $key = $value, expected $low to $high"
        incr failures
    } else {
        puts "ok   $case: $key = $value"
    }
}

# step from half to full current after the given time
proc step {after} {
    return [list 1e-6 [list 0 0.5e-6 $after 0.5e-6 [expr {$after + 0.001}] 1e-6]]
}

puts "start-up measurement: known answers"
set figures [run later_sh [deck 0.1 [step 2] [step 5]]]
expect "S&H branch later" $figures start_us 4.95 5.05
expect "S&H branch later" $figures final_match_pct 0 0.01
expect "S&H branch later" $figures i_total_ua 3.2 3.4

set figures [run later_ctia [deck 0.1 [step 5] [step 2]]]
expect "CTIA branch later" $figures start_us 4.95 5.05

set figures [run slow_ramp [deck 100 [step 1] [step 0.5]]]
expect "slow ramp" $figures start_us 0.95 1.05

puts "start-up measurement: current that leaves the band again"
set bounce [list 1e-6 [list 0 0.5e-6 1 0.5e-6 1.001 1e-6 3 1e-6 3.001 1.05e-6 3.2 1.05e-6 3.201 1e-6]]
set figures [run bounce [deck 0.1 [step 1] $bounce]]
expect "re-entry" $figures start_us 3.15 3.25

puts "start-up measurement: runs that must fail"
set dead [list 1e-6 [list 0 1e-9]]
set figures [run dead_sh [deck 0.1 [step 1] $dead]]
expect "S&H branch never starts" $figures final_match_pct 50 100
expect "S&H branch never starts" $figures start_us 40 1e9

set figures [run dead_ctia [deck 0.1 $dead [step 1]]]
expect "CTIA branch never starts" $figures start_us 40 1e9

set off [list 1e-9 [list 0 1e-9]]
set figures [run no_conducting_point [deck 0.1 $off $off]]
expect "operating point not conducting" $figures start_us 40 1e9

set drift [list 1e-6 [list 0 0.5e-6 1 0.5e-6 1.001 1.04e-6]]
set figures [run final_off [deck 0.1 $drift [step 1]]]
expect "final current 4% off" $figures start_us 40 1e9

puts "start-up measurement: missing branch"
set figures [run missing_sh [deck 0.1 [step 1] [step 1] 1]]
incr checks
if {[dict exists $figures start_us] && [dict get $figures start_us] < 40} {
    puts "FAIL missing branch: start_us = [dict get $figures start_us]"
    incr failures
} else {
    puts "ok   missing branch: no passing start_us"
}

puts "start-up measurement: $checks checks, $failures failures"
exit [expr {$failures > 0}]
