#!/usr/bin/env tclsh
# Leaf netlist build tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases netlist]
set work [file join $root build tests netlist]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] checks.tcl]

# run the netlist check on one case and return its status and message
proc check_netlist {name} {
    global root cases
    set status [catch {exec tclsh [file join $root scripts check_netlist.tcl] \
        [file join $cases tgate.sch] [file join $cases tgate.sym] \
        [file join $cases $name.spice] 2>@1} message]
    regsub {\n?child process exited abnormally$} $message "" message
    return [list $status $message]
}

puts "netlist check: known netlists"
lassign [check_netlist tgate_good] status message
check tgate_good [expr {$status == 0}] "passes: $message"
check tgate_good [string match "*6 ports and 8 devices*" $message] "counts ports and devices"
foreach {name words} {
    tgate_no_port "differ from the symbol"
    tgate_swapped_ports "differ from the symbol"
    tgate_no_device "differ from the schematic"
    tgate_no_end "has no end"
    tgate_truncated "has no end"
    tgate_garbled "no subcircuit tgate"
    tgate_missing "cannot read"
} {
    lassign [check_netlist $name] status message
    check $name [expr {$status != 0 && [string match "*$words*" $message]}] "refused: $message"
}

# copy what the netlist rule needs into a scratch project
proc scratch {name} {
    global root work
    set project [file join $work $name]
    file mkdir [file join $project scripts]
    foreach item {Makefile mk xschem} {
        file copy [file join $root $item] $project
    }
    file copy [file join $root scripts check_netlist.tcl] [file join $project scripts]
    return $project
}

# make one netlist in a scratch project, returning status and output
proc make_netlist {project args} {
    set status [catch {exec make -C $project --no-print-directory {*}$args build/netlist/tgate.spice 2>@1} output]
    return [list $status $output]
}

puts "netlist rule: whole schematic"
set project [scratch whole]
lassign [make_netlist $project] status output
check whole [expr {$status == 0}] "make exits 0"
check whole [file exists [file join $project build netlist tgate.spice]] "netlist written"

puts "netlist rule: schematic truncated at 1400 bytes"
set project [scratch truncated]
set handle [open [file join $project xschem tgate.sch] r+]
chan truncate $handle 1400
close $handle
foreach attempt {first second} {
    lassign [make_netlist $project] status output
    check "truncated, $attempt make" [expr {$status != 0}] "make fails"
    check "truncated, $attempt make" [string match "*xschem/tgate.sch*" $output] "names the schematic"
    check "truncated, $attempt make" [expr {![file exists [file join $project build netlist tgate.spice]]}] "no netlist left"
    check "truncated, $attempt make" [expr {[glob -nocomplain -directory [file join $project build netlist] *] eq ""}] "no partial output left"
}

puts "netlist rule: no kit"
set project [scratch nokit]
lassign [make_netlist $project PDK_ROOT=/nokit] status output
check nokit [expr {$status != 0}] "make fails: [lindex [split $output "\n"] end-1]"
check nokit [string match "*set PDK_ROOT*" $output] "tells to set PDK_ROOT"
check nokit [expr {![file exists [file join $project build netlist tgate.spice]]}] "no netlist left"

puts "netlist tests: $checks checks, $failures failed"
puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
