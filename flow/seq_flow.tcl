#!/usr/bin/env tclsh
# Sequencer through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

set work [file join $root build seq_flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow mode_seq.sdc]
set log [file join $work flow.log]
set cores 2
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

# check the tools and the flow
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME names no OpenROAD flow"
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# start from an empty run folder
file delete -force $work
file mkdir $work
set start [clock seconds]

# Run the flow from its run folder, so the files that it writes into the
# working folder land under build/ too.
foreach stage {synth floorplan place cts route finish} {
    puts "seq_flow: $stage"
    if {[catch {exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=$cores \
            $stage >>& $log}]} {
        fail "the flow stopped in $stage, see $log"
    }
}
set flow_seconds [expr {[clock seconds] - $start}]
set results [file join $work results ihp-sg13g2 mode_seq base]

# time each corner with its own Liberty alone
set slacks [dict create]
dict for {corner library} $libraries {
    puts "seq_flow: timing at the $corner corner"
    set report [file join $work timing_$corner.rpt]
    set env(SEQ_CORNER) $corner
    set env(SEQ_LIB) $library
    set env(SEQ_ODB) [file join $results 6_final.odb]
    set env(SEQ_SPEF) [file join $results 6_final.spef]
    set env(SEQ_SDC) $sdc
    set env(SEQ_REPORT) $report
    if {[catch {exec openroad -no_init -no_splash -exit -threads $cores \
            [file join $root flow corner_timing.tcl] >>& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    if {[catch {read_slacks $report} result]} {
        fail $result
    }
    dict set slacks $corner $result
}

# routing violations
if {[catch {read_route [file join $work logs ihp-sg13g2 mode_seq base 5_2_route.json]} route]} {
    fail $route
}

# figures
puts "drc_violations = [dict get $route drc]"
puts "antenna_nets = [dict get $route antenna]"
puts "route_violations = [route_total $route]"
dict for {corner result} $slacks {
    puts "setup_${corner}_ns = [dict get $result setup]"
    puts "hold_${corner}_ns = [dict get $result hold]"
    puts "slack_${corner}_ns = [worst_slack $result]"
}
puts "flow_seconds = $flow_seconds"
