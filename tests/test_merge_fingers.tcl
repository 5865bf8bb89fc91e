#!/usr/bin/env tclsh
# Parallel finger merge tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases merge]
set work [file join $root build tests merge]
file mkdir $work

# merge one case, with a schematic if given, and return the exit status and the merged lines
proc merge {name {schematic ""} {folder ""}} {
    global root cases work
    if {$folder eq ""} {
        set folder $cases
    }
    set target [file join $work $name.merged.spice]
    file delete $target
    set arguments [list [file join $folder $name.spice] $target]
    if {$schematic ne ""} {
        lappend arguments [file join $cases $schematic.spice]
    }
    return [run_script [file join $root scripts merge_fingers.tcl] $target $arguments]
}

source [file join [file dirname [info script]] checks.tcl]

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

# add up the capacitance between each pair of nets, a net to itself included
proc capacitance {lines} {
    set pairs [dict create]
    foreach line $lines {
        if {![string match C* $line]} {
            continue
        }
        lassign $line name first second value
        set pair [join [lsort [list $first $second]] -]
        set sum 0.0
        if {[dict exists $pairs $pair]} {
            set sum [dict get $pairs $pair]
        }
        dict set pairs $pair [expr {$sum + [string map {f e-15} $value]}]
    }
    return $pairs
}

# each body goes to the resistor whose ends it couples to most, once the
# other bodies have taken theirs: body1 to X1, body2 to X2 (X1 is taken, and
# the VSS end of X3 does not count), body3 to X3
set folded {
    A-B 3.75e-15 A-VSS 2e-15 M-VSS 5e-15 A-M 4.75e-15 B-M 3.5e-15 B-VSS 5.75e-15
    A-A 1.5e-15 M-M 3.5e-15 B-B 0.75e-15 VSS-VSS 2.5e-15
}

# write the body case with its devices in the opposite order
set handle [open [file join $cases bodies.spice]]
set original [split [string trimright [read $handle] "\n"] "\n"]
close $handle
set handle [open [file join $work bodies_reversed.spice] w]
puts $handle [join [concat [lrange $original 0 1] [lreverse [lrange $original 2 end-1]] [lrange $original end end]] "\n"]
close $handle

foreach {name folder} [list bodies $cases bodies_reversed $work] {
    puts "finger merge: resistor bodies folded ($name)"
    lassign [merge $name "" $folder] status lines
    check $name [expr {$status == 0}] "exit status $status"
    check $name [expr {[lsearch -regexp $lines {body|Rfloat}] < 0}] "no body net or Rfloat tie is left"
    foreach resistor {"X1 A M VSS rppd" "X2 M B VSS rppd" "X3 B VSS VSS rppd"} {
        check $name [expr {[lsearch -glob $lines "$resistor *"] >= 0}] "$resistor is kept"
    }
    check $name [expr {[find $lines C0] eq "C0 A B 1f"}] "a capacitor without a body is kept as it was"
    check $name [expr {[find $lines C2a] eq "C2a A A 1.5e-15" && [find $lines C2b] eq "C2b A M 1.5e-15"}] \
        "half of C2 goes to each end of X1"
    set pairs [capacitance $lines]
    set total 0.0
    dict for {pair value} $pairs {
        set total [expr {$total + $value}]
    }
    check $name [expr {abs($total - 33e-15) < 1e-21}] "total capacitance [format %.4g $total] F, 33 fF before"
    check $name [expr {[lsort [dict keys $pairs]] eq [lsort [dict keys $folded]]}] \
        "capacitors join exactly the expected pairs: [lsort [dict keys $pairs]]"
    dict for {pair value} $folded {
        set got 0.0
        if {[dict exists $pairs $pair]} {
            set got [dict get $pairs $pair]
        }
        check $name [expr {abs($got - $value) < 1e-21}] "$pair [format %.4g $got] F, expected $value"
    }
}

puts "finger merge: inputs that must fail"
lassign [merge named no_such_schematic] status lines
check "named" [expr {$status != 0 && [llength $lines] == 0}] "a missing schematic is refused, exit status $status"
foreach name {no_width not_magic lone_body reached_body garbled_capacitor garbled_tie} {
    lassign [merge $name] status lines
    check $name [expr {$status != 0 && [llength $lines] == 0}] "refused, exit status $status"
}

puts "finger merge: $checks checks, $failures failures"
exit [expr {$failures > 0}]
