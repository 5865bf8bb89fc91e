#!/usr/bin/env tclsh
# Parallel finger merge tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases merge]
set work [file join $root build tests merge]
file mkdir $work

# merge one case, with a schematic if given, and return the exit status and the merged lines
proc merge {name {schematic ""}} {
    global root cases work
    set target [file join $work $name.spice]
    file delete $target
    set arguments [list [file join $cases $name.spice] $target]
    if {$schematic ne ""} {
        lappend arguments [file join $cases $schematic.spice]
    }
    set status [catch {exec tclsh [file join $root scripts merge_fingers.tcl] {*}$arguments 2>@1} log]
    set lines {}
    if {[file exists $target]} {
        set handle [open $target]
        set lines [split [read $handle] "\n"]
        close $handle
    }
    return [list $status $lines]
}

set failures 0
set checks 0

proc check {case ok text} {
    global failures checks
    incr checks
    if {$ok} {
        puts "ok   $case: $text"
    } else {
        puts "FAIL $case: $text"
        incr failures
    }
}

# the one line that starts with name
proc find {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

puts "finger merge: known netlist"
lassign [merge parallel] status lines
check "parallel" [expr {$status == 0}] "exit status $status"

# X1 is X0 turned round, so its source junction joins X0's drain
set merged [find $lines X0]
check "parallel" [string match "X0 A G B VDD sg13_hv_pmos *" $merged] "X0 keeps its nets: $merged"
foreach key {ad=5e-12 as=4e-12 pd=6e-06 ps=5e-06 m=2 w=2u l=2u pre_layout=0} {
    check "parallel" [expr {$key in [lrange $merged 6 end]}] "X0 has $key"
}
check "parallel" [expr {[find $lines X1] eq ""}] "X1 is merged into X0"
set short [find $lines X2]
check "parallel" [expr {[string match "X2 A G B VDD sg13_hv_pmos *" $short] && "m=1" in $short}] "X2 of another length stays apart: $short"
check "parallel" [expr {[find $lines C0] eq "C0 A B 1f"}] "the wire capacitor is kept"

puts "finger merge: names from the schematic"
lassign [merge named named_schematic] status lines
check "named" [expr {$status == 0}] "exit status $status"
set pair [find $lines XMA]
check "named" [expr {[string match "XMA A G B VDD sg13_hv_pmos *" $pair] && "m=2" in $pair}] "X0 and X1 become XMA: $pair"
set single [find $lines XMB]
check "named" [expr {[string match "XMB A G VDD VDD sg13_hv_pmos *" $single] && "m=1" in $single}] "X2 becomes XMB: $single"
check "named" [expr {[find $lines X3] ne "" && [find $lines XMC] eq "" && [find $lines XMD] eq ""}] \
    "X3, which two transistors of the schematic would fit, keeps its name"

puts "finger merge: inputs that must fail"
lassign [merge named no_such_schematic] status lines
check "named" [expr {$status != 0 && [llength $lines] == 0}] "a missing schematic is refused, exit status $status"
foreach name {no_width not_magic} {
    lassign [merge $name] status lines
    check $name [expr {$status != 0 && [llength $lines] == 0}] "refused, exit status $status"
}

puts "finger merge: $checks checks, $failures failures"
exit [expr {$failures > 0}]
