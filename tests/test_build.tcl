#!/usr/bin/env tclsh
# Build tests with a bare environment

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests build]
set project [file join $work project]
set home [file join $work home]

source [file join [file dirname [info script]] checks.tcl]

# Lock a folder against root too, where the file system allows it. The test
# checks afterwards that nothing was written into it either way.
proc lock_folder {path} {
    file mkdir $path
    file attributes $path -permissions 0555
    return [expr {![catch {exec chattr +i $path 2>@1}]}]
}

proc unlock_folder {path} {
    if {[file isdirectory $path]} {
        catch {exec chattr -i $path 2>@1}
        file attributes $path -permissions 0755
    }
}

# run make in the scratch project under a changed environment
proc make_in {environment args} {
    global project
    set status [catch {exec env {*}$environment make -C $project --no-print-directory {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}

proc last_line {text} {
    lindex [split [string trimright $text \n] \n] end
}

# copy the project, less its build and history, into a scratch folder
unlock_folder $home
file delete -force $work
file mkdir $project
foreach item [glob -directory $root -tails *] {
    if {$item ne "build"} {
        file copy [file join $root $item] $project
    }
}

puts "build: make all with HOME and TMPDIR on a locked empty folder"
set locked [lock_folder $home]
puts "build: [expr {$locked ? "folder immutable" : "chattr refused, folder mode 0555 only"}]"
lassign [make_in [list HOME=$home TMPDIR=$home] -j2 all] status output
check all [expr {$status == 0}] "make all exits 0: [last_line $output]"
set written [lmap path [glob -nocomplain -tails -directory $home * .*] {expr {$path in {. ..} ? [continue] : $path}}]
check all [expr {$written eq ""}] "nothing written into HOME or TMPDIR: $written"
check all [file isfile [file join $project build netlist tgate.spice]] "netlists built"
check all [file isfile [file join $project build extracted sh_amp_merged.spice]] "extractions built"
check all [file isdirectory [file join $project build home .xschem]] "xschem keeps its state in build/home"
unlock_folder $home

puts "build: make sim with PDK_ROOT=/nokit on the built tree"
lassign [make_in {PDK_ROOT=/nokit} sim BENCH=settle CORNER=tt] status output
check nokit-sim [expr {$status != 0}] "make sim fails: [last_line $output]"
check nokit-sim [string match "*PDK_ROOT=/nokit*" $output] "names PDK_ROOT"
check nokit-sim [expr {![string match "*signoff*" $output]}] "stops before signoff starts"
check nokit-sim [expr {![file exists [file join $project build signoff channel.sim.settle]]}] "no run folder"

puts "build: a changed layout script with PDK_ROOT=/nokit"
file mtime [file join $project layout tgate.tcl] [clock seconds]
lassign [make_in {PDK_ROOT=/nokit} all] status output
check nokit-layout [expr {$status != 0}] "make all fails: [last_line $output]"
check nokit-layout [string match "*PDK_ROOT=/nokit*" $output] "names PDK_ROOT"
check nokit-layout [expr {![string match "*magic*" $output]}] "stops before Magic starts"

puts "build: make seq-flow with FLOW_HOME unset"
set pipe [open |[list env -u FLOW_HOME setsid make -C $project --no-print-directory seq-flow 2>@1] r]
set pid [pid $pipe]
set lines {}
set started 0
while {[gets $pipe line] >= 0} {
    lappend lines $line
    puts "  $line"
    if {$line eq "seq_flow: synth"} {
        set started 1
        break
    }
}

# stop the flow once it has started, through its own process group
if {$started} {
    catch {exec kill -TERM -- -$pid}
}
catch {close $pipe}
check flow-home $started "the flow starts"
check flow-home [expr {[lsearch -glob $lines "*FLOW_HOME*"] < 0}] "no complaint about FLOW_HOME"

puts "build: make seq-flow with FLOW_HOME=/nokit"
lassign [make_in {FLOW_HOME=/nokit} seq-flow] status output
check flow-nokit [expr {$status != 0}] "make seq-flow fails: [last_line $output]"
check flow-nokit [string match "*FLOW_HOME*" $output] "names FLOW_HOME"

puts "build tests: $checks checks, $failures failed"
puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
