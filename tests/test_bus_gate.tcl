#!/usr/bin/env tclsh
# Bus gate capacitance measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bus_gate]
set work [file join $root build tests bus_gate]
file mkdir $work

# take the measurement block of the bench as it is
set handle [open [file join $root benches bus_gate.sp]]
set bench [read $handle]
close $handle
set first [string first ".control" $bench]
set last [string first ".endc" $bench]
if {$first < 0 || $last < $first} {
    puts "bus_gate.sp has no .control block"
    exit 1
}
set control [string range $bench $first [expr {$last + 4}]]

# run a known circuit under that block and return its printed figures
proc run {name} {
    global cases work control
    set handle [open [file join $cases $name.cir]]
    set text [read $handle]
    close $handle
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle "$text\n$control\n.end"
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

proc expect {case figures key want} {
    global failures checks
    incr checks
    if {![dict exists $figures $key]} {
        puts "FAIL $case: $key not printed"
        incr failures
        return
    }
    set value [dict get $figures $key]
    if {abs($value - $want) > 0.05} {
        puts "FAIL $case: $key = $value, expected $want"
        incr failures
    } else {
        puts "ok   $case: $key = $value"
    }
}

proc refuse {case figures key} {
    global failures checks
    incr checks
    if {[dict exists $figures $key]} {
        puts "FAIL $case: $key = [dict get $figures $key] printed"
        incr failures
    } else {
        puts "ok   $case: no $key"
    }
}

puts "bus gate measurement: known capacitors"
set figures [run flat]
foreach key {open_low_ff open_mid_ff open_high_ff open_ff} {
    expect "25 fF" $figures $key 25
}

# worst level first in one case and last in the other
set figures [run falling]
expect "more below 1 V" $figures open_low_ff 32
expect "more below 1 V" $figures open_high_ff 20
expect "more below 1 V" $figures open_ff 32
set figures [run rising]
expect "more above 2 V" $figures open_low_ff 20
expect "more above 2 V" $figures open_high_ff 30
expect "more above 2 V" $figures open_ff 30

puts "bus gate measurement: runs that must fail"
refuse "OUT off its level" [run not_holding] open_ff
refuse "bus shorted" [run shorted_bus] open_ff
refuse "bus source missing" [run no_source] open_ff

puts "bus gate measurement: $checks checks, $failures failures"
exit [expr {$failures > 0}]
