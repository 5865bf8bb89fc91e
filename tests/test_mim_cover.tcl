#!/usr/bin/env tclsh
# MIM cover tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts mim_cover.py]
set work [file join $root build tests mim_cover]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set failures 0

proc fail {message} {
    global failures
    puts "test_mim_cover: FAIL $message"
    incr failures
}

# run the measurement, returning its exit status and output
proc measure {args} {
    global python script
    set status 0
    if {[catch {exec $python $script {*}$args 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            set output "cannot run $python: $output"
            set status 2
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# compare a run with its expected status and lines
proc expect {label wanted patterns args} {
    lassign [measure {*}$args] status output
    puts $output
    if {$status != $wanted} {
        fail "$label: exit status $status, expected $wanted"
        return
    }
    foreach pattern $patterns {
        if {[lsearch -glob [split $output \n] $pattern] < 0} {
            fail "$label: no line like '$pattern'"
            return
        }
    }
    puts "test_mim_cover: ok $label"
}

# draw the known-answer layouts
file delete -force $work
file mkdir $work
if {[catch {exec $python [file join $root tests cases mim_cover draw_cases.py] $work 2>@1} output]} {
    puts $output
    puts "test_mim_cover: FAIL the cases could not be drawn"
    exit 1
}
puts $output
set handle [open [file join $work garbled.gds] w]
puts $handle "not a layout"
close $handle

# known answers of pairs, both orders of unequal cover, and the 1% limit
set case [file join $work pair_equal.gds]
expect "equal pair" 0 {
    "*case pair INP: gates 2, area 20.00 um2, under MIM 20.00 um2"
    "*case pair INN: gates 2, area 20.00 um2, under MIM 20.00 um2"
    "*PASS case pair: difference 0.00 um2, limit 0.20 um2"
} $case case pair pair INP INN
expect "more cover on A" 1 {
    "*INP: gates 2, area 20.00 um2, under MIM 10.00 um2"
    "*INN: gates 2, area 20.00 um2, under MIM 0.00 um2"
    "*FAIL case pair: difference 10.00 um2, limit 0.20 um2"
} [file join $work pair_a_more.gds] case pair pair INP INN
expect "more cover on B" 1 {
    "*INP: gates 2, area 20.00 um2, under MIM 0.00 um2"
    "*INN: gates 2, area 20.00 um2, under MIM 10.00 um2"
    "*FAIL case pair: difference 10.00 um2*"
} [file join $work pair_b_more.gds] case pair pair INP INN
expect "A short by 0.5%" 0 {
    "*INP: gates 2, area 20.00 um2, under MIM 19.90 um2"
    "*PASS case pair: difference 0.10 um2, limit 0.20 um2"
} [file join $work pair_a_near.gds] case pair pair INP INN
expect "A short by 1.5%" 1 {
    "*INP: gates 2, area 20.00 um2, under MIM 19.70 um2"
    "*FAIL case pair: difference 0.30 um2, limit 0.20 um2"
} [file join $work pair_a_over.gds] case pair pair INP INN
expect "B short by 1.5%" 1 {
    "*INN: gates 2, area 20.00 um2, under MIM 19.70 um2"
    "*FAIL case pair: difference 0.30 um2, limit 0.20 um2"
} [file join $work pair_b_over.gds] case pair pair INP INN

# known answers of mirrors, both orders
expect "equal mirror" 0 {
    "*case mirror diode: gates 1, area 10.00 um2, under MIM 10.00 um2"
    "*case mirror mirror: gates 1, area 10.00 um2, under MIM 10.00 um2"
    "*PASS case mirror: difference 0.00 um2, limit 0.10 um2"
} [file join $work mirror_equal.gds] case mirror mirror 1
expect "more cover on the diode" 1 {
    "*diode: gates 1, area 10.00 um2, under MIM 10.00 um2"
    "*mirror: gates 1, area 10.00 um2, under MIM 0.00 um2"
} [file join $work mirror_diode_more.gds] case mirror mirror 1
expect "more cover on the mirror" 1 {
    "*diode: gates 1, area 10.00 um2, under MIM 0.00 um2"
    "*mirror: gates 1, area 10.00 um2, under MIM 10.00 um2"
} [file join $work mirror_mirror_more.gds] case mirror mirror 1

# missing and garbled inputs
expect "missing cell" 1 {"*FAIL * holds no cell nocell"} $case nocell pair pair INP INN
expect "missing MIM layer" 1 {"*FAIL case has nothing on MIM (36/0)"} \
    [file join $work pair_no_mim.gds] case pair pair INP INN
expect "missing gate net" 1 {"*FAIL case pair: no gate of half VSS"} $case case pair pair INP VSS
expect "no mirror of that length" 1 {"*FAIL case mirror: 0 mirrors of length 2.0 um, not one"} \
    [file join $work mirror_equal.gds] case mirror mirror 2
expect "missing file" 1 {"*FAIL *none.gds: cannot read*"} [file join $work none.gds] case pair pair INP INN
expect "garbled file" 1 {"*FAIL *garbled.gds: cannot read*"} [file join $work garbled.gds] case pair pair INP INN
expect "bad length" 1 {"*FAIL usage*"} $case case mirror mirror short

# the drawn cores: the CTIA pair and mirror, the S&H pair and mirror
set layout [file join $root build layout]
expect "ctia_amp input pair" 0 {"*PASS ctia_amp input_pair*"} \
    [file join $layout ctia_amp.gds] ctia_amp input_pair pair INP INN
expect "ctia_amp mirror" 0 {"*PASS ctia_amp mirror*"} [file join $layout ctia_amp.gds] ctia_amp mirror mirror 21
expect "sh_amp input pair" 0 {"*PASS sh_amp input_pair*"} [file join $layout sh_amp.gds] sh_amp input_pair pair INN INP
expect "sh_amp mirror" 0 {"*PASS sh_amp mirror*"} [file join $layout sh_amp.gds] sh_amp mirror mirror 0.5

if {$failures > 0} {
    puts "test_mim_cover: $failures failed"
    exit 1
}
puts "test_mim_cover: all passed"
