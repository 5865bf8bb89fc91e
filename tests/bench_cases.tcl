# Known-waveform cases for bench measurements

namespace eval cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable label ""
    variable directory ""
    variable work ""
    variable benches {}
    variable failures 0
    variable checks 0
    namespace export expect refuse
}

# name the cases folder and the bench of each case's first word
proc cases::setup {name folder bench_map} {
    variable root
    variable label $name
    variable directory [file join $root tests cases $folder]
    variable work [file join $root build tests $folder]
    variable benches $bench_map
    file mkdir $work
    foreach include [glob -nocomplain -directory $directory *.inc] {
        file copy -force $include $work
    }
}

proc cases::fail {case message} {
    variable failures
    puts "FAIL $case: $message"
    incr failures
}

# take a bench's .control block as it is
proc cases::control_block {bench} {
    variable root
    set handle [open [file join $root benches $bench.sp]]
    set text [read $handle]
    close $handle
    set first [string first "\n.control" $text]
    set last [string first "\n.endc" $text]
    if {$first < 0 || $last < $first} {
        error "$bench.sp has no .control block"
    }
    return [string range $text [expr {$first + 1}] [expr {$last + 5}]]
}

# Run a case with its bench's measurement. The known circuit stands in for
# the bench's own, so the measurement runs exactly as the bench has it.
proc cases::run {case} {
    variable benches
    variable directory
    variable work
    set bench [dict get $benches [lindex [split $case _] 0]]
    set handle [open [file join $directory $case.cir]]
    set circuit [read $handle]
    close $handle
    set deck [file join $work $case.sp]
    set handle [open $deck w]
    puts $handle "$circuit\n[control_block $bench]\n.end"
    close $handle
    set log [file join $work $case.log]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $work
    catch {exec ngspice -b $deck >$log 2>@1}
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $bench $text $figures]
}

# run a case and check each figure: name, value and tolerance
proc cases::expect {case args} {
    variable label
    variable checks
    puts "$label: $case"
    if {[catch {run $case} result]} {
        incr checks
        fail $case $result
        return
    }
    lassign $result bench text figures
    foreach {name want tolerance} $args {
        incr checks
        if {![dict exists $figures $name]} {
            fail $case "$name not printed, expected $want"
        } elseif {abs([dict get $figures $name] - $want) > $tolerance} {
            fail $case "$name = [dict get $figures $name], expected $want"
        } else {
            puts "  ok   $name = [dict get $figures $name]"
        }
    }
}

# Run a case that the bench must refuse. The bench must have started, so a
# run that never got going is a failure, not a refusal.
proc cases::refuse {case name {reason ""}} {
    variable label
    variable checks
    puts "$label: $case"
    incr checks
    if {[catch {run $case} result]} {
        fail $case $result
        return
    }
    lassign $result bench text figures
    if {![regexp -line "^$bench: " $text]} {
        fail $case "the $bench measurement never started"
    } elseif {[dict exists $figures $name]} {
        fail $case "$name printed as [dict get $figures $name]"
    } elseif {$reason ne "" && [string first $reason $text] < 0} {
        fail $case "$name refused, but not for \"$reason\""
    } else {
        puts "  ok   $name refused"
    }
}

# print the count and give the exit status
proc cases::finish {} {
    variable label
    variable checks
    variable failures
    puts "$label: $checks checks, $failures failures"
    return [expr {$failures > 0}]
}
