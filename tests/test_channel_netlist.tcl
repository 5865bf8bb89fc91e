#!/usr/bin/env tclsh
# Channel netlist tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases channel_netlist]
set work [file join $root build tests channel_netlist]
file delete -force $work
file mkdir $work

# hold-mode S&H op-amp current of the sh_current bench at tt, extracted leaves
# (README results, CI run at commit be0218b)
set expected_ua 9.98

source [file join [file dirname [info script]] checks.tcl]

# write a netlist from cases and return the exit status and its lines
proc generate {name top leaves} {
    global root cases work
    set target [file join $work $name.spice]
    set arguments [list $target [file join $cases $top]]
    foreach leaf $leaves {
        lappend arguments [file join $cases $leaf]
    }
    return [run_script [file join $root scripts channel_netlist.tcl] $target $arguments]
}

# read hold_ua from a run log and judge it against the expected current
proc judge {log} {
    global expected_ua
    if {[catch {open $log} handle]} {
        return [list 0 "no run log $log"]
    }
    set figures [regexp -all -inline -line {^hold_ua = (\S+)$} [read $handle]]
    close $handle
    if {[llength $figures] != 2} {
        return [list 0 "[expr {[llength $figures] / 2}] hold_ua lines in $log"]
    }
    set value [lindex $figures 1]
    if {![string is double -strict $value]} {
        return [list 0 "hold_ua is '$value'"]
    }
    set error_pct [expr {100.0 * ($value - $expected_ua) / $expected_ua}]
    set text "hold_ua = $value uA, [format %+.2f $error_pct]% against $expected_ua uA"
    return [list [expr {abs($error_pct) <= 1.0}] $text]
}

puts "channel netlist: levels and leaves in one file"
lassign [generate joined top.spice {leaf_magic.spice leaf_xschem.spice}] status lines log
check joined [expr {$status == 0}] "exit status $status"
foreach cell {leaf leaf2 mid top} {
    set count [llength [lsearch -all -regexp $lines "^\\.subckt $cell "]]
    check joined [expr {$count == 1}] "$cell defined $count times"
}
check joined [expr {[lsearch -regexp $lines {^\*\*|^\.include|^\.end\s*$}] < 0}] "no include, .end or commented cell line is left"
check joined [expr {"* leaf2, schematic" in $lines}] "the schematic leaf is named as such"
check joined [expr {[lsearch -exact $lines {xcap A B cap_cmim w=10u l=10u m=1}] < [lsearch -exact $lines {.subckt top A B VDD VSS}]}] \
    "the included level comes before the level that includes it"

puts "channel netlist: inputs that must fail"
foreach {name top leaves} {
    lost_include top_missing.spice {leaf_magic.spice}
    undefined_cell top_undefined.spice {leaf_magic.spice}
    kit_loaded top_lib.spice {leaf_magic.spice}
    leaf_twice top.spice {leaf_magic.spice leaf_magic.spice leaf_xschem.spice}
    no_leaf_file top.spice {no_such_leaf.spice}
} {
    lassign [generate $name $top $leaves] status lines log
    check $name [expr {$status != 0 && [llength $lines] == 0}] "refused: [lsearch -inline [split $log \n] *error:*]"
}

set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) /nokit
lassign [generate no_kit top.spice {leaf_magic.spice leaf_xschem.spice}] status lines log
check no_kit [expr {$status != 0 && [llength $lines] == 0}] "refused: [lsearch -inline [split $log \n] *error:*]"
if {$kit_root eq ""} {
    unset env(PDK_ROOT)
} else {
    set env(PDK_ROOT) $kit_root
}

puts "channel netlist: the judge of the deck's figure"
foreach {name pass} {good.log 1 missing.log 0 half.log 0 double.log 0 garbled.log 0 no_such.log 0} {
    lassign [judge [file join $cases $name]] ok text
    check $name [expr {$ok == $pass}] "[expr {$pass ? "passes" : "fails"}]: $text"
}

puts "channel netlist: hold current of build/channel_extracted.spice in a plain deck"
set netlist [file join $root build channel_extracted.spice]
set spiceinit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice .spiceinit]
set run [file join $work run]
file mkdir $run
if {![file exists $netlist] || ![file exists $spiceinit]} {
    check deck 0 "missing [expr {[file exists $netlist] ? $spiceinit : $netlist}]"
} else {
    file copy -force $netlist $spiceinit [file join $cases hold_current.sp] $run
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set status [catch {exec sh -c "cd '$run' && ngspice -b hold_current.sp > run.log 2>&1"} message]
    check deck [expr {$status == 0}] "ngspice exit status $status"
    lassign [judge [file join $run run.log]] ok text
    check deck $ok $text
}

puts "channel netlist: $checks checks, $failures failures"
exit [expr {$failures > 0}]
