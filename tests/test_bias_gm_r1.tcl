#!/usr/bin/env tclsh
# Bias resistor segment tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bias_gm]
set work [file join $root build tests bias_gm]
file mkdir $work
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

# The first version's R1, one 0.5u/44.5u rppd with 5 bends, sets the bias
# current. A drawn R1 of straight segments must stay within this of it at tt.
set limit_pct 0.5

# read the rppd chain from DEGEN to VSS, as {w l b} of each segment in order
proc chain {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set segments {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 4] ne "rppd"} {
            continue
        }
        set size [dict create b 0]
        foreach word [lrange $words 5 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        lappend segments [list [lindex $words 1] [lindex $words 2] \
            [list [dict get $size w] [dict get $size l] [dict get $size b]]]
    }
    if {[llength $segments] == 0} {
        error "$path holds no rppd"
    }

    # walk from DEGEN, taking each segment once
    set node DEGEN
    set order {}
    while {$node ne "VSS"} {
        set next -1
        for {set index 0} {$index < [llength $segments]} {incr index} {
            lassign [lindex $segments $index] first second
            if {$node in [list $first $second] && ![dict exists $order $index]} {
                set next $index
                break
            }
        }
        if {$next < 0} {
            error "$path: the chain from DEGEN stops at $node"
        }
        lassign [lindex $segments $next] first second size
        dict set order $next $size
        set node [expr {$first eq $node ? $second : $first}]
    }
    if {[dict size $order] != [llength $segments]} {
        error "$path: [expr {[llength $segments] - [dict size $order]}] rppd lie outside the chain"
    }
    return [dict values $order]
}

# simulate a chain against the bent R1 at tt and give its deviation in percent
proc deviation {name segments} {
    global work env
    set deck "R1 chain $name\n.lib cornerRES.lib res_typ\n.temp 27\n"
    append deck "vref ref 0 1\nxref ref 0 0 rppd w=0.5u l=44.5u b=5 m=1\n"
    append deck "vchain n0 0 1\n"
    set count [llength $segments]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $segments $k] w l b
        set far [expr {$k == $count - 1 ? 0 : "n[expr {$k + 1}]"}]
        append deck "x$k n$k $far 0 rppd w=$w l=$l b=$b m=1\n"
    }
    append deck ".control\nop\nlet deviation_pct = 100 * (i(vref) / i(vchain) - 1)\nprint deviation_pct\n.endc\n.end\n"
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
    set here [pwd]
    cd $work
    catch {exec ngspice -b $path 2>@1} log
    cd $here
    if {![regexp -line {^deviation_pct\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "ngspice gave no deviation for $name"
    }
    return $value
}

set failures 0
set checks 0

proc expect {case path want tolerance} {
    global failures checks
    incr checks
    if {[catch {deviation $case [chain $path]} value]} {
        puts "FAIL $case: $value"
        incr failures
    } elseif {abs($value - $want) > $tolerance} {
        puts "FAIL $case: deviation $value %, expected $want %"
        incr failures
    } else {
        puts "ok   $case: deviation $value %"
    }
}

proc refuse {case path reason} {
    global failures checks
    incr checks
    if {![catch {chain $path} segments]} {
        puts "FAIL $case: read as a chain of [llength $segments]"
        incr failures
    } elseif {[string first $reason $segments] < 0} {
        puts "FAIL $case: refused, but not for \"$reason\": $segments"
        incr failures
    } else {
        puts "ok   $case: refused, $segments"
    }
}

puts "test-bias-gm: known chains"
expect r1_bent [file join $cases r1_bent.spice] 0 0.001
expect r1_short [file join $cases r1_short.spice] -7.12 0.05

puts "test-bias-gm: chains that must fail"
refuse r1_open [file join $cases r1_open.spice] "stops at RSX"
refuse r1_none [file join $cases r1_none.spice] "holds no rppd"
refuse r1_missing [file join $cases r1_missing.spice] "couldn't open"

puts "test-bias-gm: the schematic's R1"
set netlist [file join $root build netlist bias_gm.spice]
incr checks
if {[catch {deviation schematic [chain $netlist]} value]} {
    puts "FAIL schematic: $value"
    incr failures
} elseif {abs($value) > $limit_pct} {
    puts "FAIL schematic: R1 deviates by $value % from the first version's, more than $limit_pct %"
    incr failures
} else {
    puts "ok   schematic: R1 deviates by $value %"
}

puts "test-bias-gm: $checks checks, $failures failures"
exit [expr {$failures > 0}]
