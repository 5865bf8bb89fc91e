#!/usr/bin/env tclsh
# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
source [file join $root flow reports.tcl]

set checks 0
set failures 0

proc fail {case message} {
    global failures
    incr failures
    puts "FAIL $case: $message"
}

# compare a reader's result with known values
proc expect {case command want} {
    global checks cases
    puts "flow reports: $case"
    incr checks
    if {[catch {{*}$command [file join $cases $case]} got]} {
        fail $case "refused: $got"
        return
    }
    dict for {name value} $want {
        if {![dict exists $got $name] || abs([dict get $got $name] - $value) > 1e-9} {
            fail $case "$name = [expr {[dict exists $got $name] ? [dict get $got $name] : {missing}}], expected $value"
            return
        }
    }
    puts "  ok   $got"
}

# a reader must refuse these
proc refuse {case command} {
    global checks cases
    puts "flow reports: $case"
    incr checks
    if {[catch {{*}$command [file join $cases $case]} got]} {
        puts "  ok   refused: $got"
    } else {
        fail $case "read as $got"
    }
}

# check the worst pick
proc expect_worst {case want} {
    global checks cases
    puts "flow reports: worst of $case"
    incr checks
    if {[catch {worst_slack [read_slacks [file join $cases $case]]} got]} {
        fail $case "refused: $got"
    } elseif {abs($got - $want) > 1e-9} {
        fail $case "worst slack $got, expected $want"
    } else {
        puts "  ok   worst slack $got"
    }
}

# slack reports, hold worst and setup worst, lines in either order
expect slack_hold_worst.rpt read_slacks {setup 126.2505 hold 0.5307}
expect slack_setup_worst.rpt read_slacks {setup -0.41 hold 12.0}
expect_worst slack_hold_worst.rpt 0.5307
expect_worst slack_setup_worst.rpt -0.41

# slack reports that must fail
refuse slack_missing.rpt read_slacks
refuse slack_empty.rpt read_slacks
refuse slack_no_hold.rpt read_slacks
refuse slack_infinite.rpt read_slacks
refuse slack_twice.rpt read_slacks
refuse slack_garbled.rpt read_slacks

# route metrics
expect route_clean.json read_route {drc 0 antenna 0}
expect route_violations.json read_route {drc 3 antenna 2}

# both kinds of violation count
puts "flow reports: total of route_violations.json"
incr checks
set total [route_total [read_route [file join $cases route_violations.json]]]
if {$total != 5} {
    fail route_violations.json "total $total, expected 5"
} else {
    puts "  ok   total $total"
}

# route metrics that must fail
refuse route_missing.json read_route
refuse route_no_antenna.json read_route
refuse route_not_count.json read_route
refuse route_truncated.json read_route

puts "flow reports: $checks checks, $failures failures"
exit [expr {$failures > 0}]
