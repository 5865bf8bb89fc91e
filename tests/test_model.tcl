#!/usr/bin/env tclsh
# S&H model and fit tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts line_readout.tcl]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file mkdir $work

set checks 0
set failures 0
set pi 3.141592653589793

proc check {name value want tolerance} {
    global checks failures
    incr checks
    if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
        puts "FAIL $name = $value, expected $want"
        incr failures
    } else {
        puts "  ok   $name = $value"
    }
}

proc check_equal {name value want} {
    global checks failures
    incr checks
    if {$value ne $want} {
        puts "FAIL $name = $value, expected $want"
        incr failures
    } else {
        puts "  ok   $name = $value"
    }
}

proc refuse {name script {reason ""}} {
    global checks failures
    incr checks
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name was accepted"
        incr failures
    } elseif {$reason ne "" && [string first $reason $message] < 0} {
        puts "FAIL $name refused, but with: $message"
        incr failures
    } else {
        puts "  ok   $name refused: [lindex [split $message \n] 0]"
    }
}

# waveform from a function of time in ns, sampled every step ns
proc waveform {from to step body} {
    set times {}
    set values {}
    for {set k 0} {$from + $k * $step <= $to} {incr k} {
        set t [expr {$from + $k * $step}]
        lappend times [expr {1e-9 * $t}]
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# Bus step: level before until closure at 10 ns, a jump, a ramp at slew V/us
# past final by overshoot, then an exponential return with a 5 ns constant.
proc bus_step {before final jump slew overshoot} {
    set sign [expr {$final > $before ? 1.0 : -1.0}]
    set start [expr {$before + $jump}]
    set peak [expr {$final + $sign * $overshoot}]
    set ramp_ns [expr {abs($peak - $start) / ($slew * 1e-3)}]
    return [waveform 0 200 0.02 [format {
        if {$t < 10} { return %s }
        if {$t < 10 + %s} { return [expr {%s + %s * %s * 1e-3 * ($t - 10)}] }
        return [expr {%s + %s * exp(-($t - 10 - %s) / 5.0)}]
    } $before $ramp_ns $start $sign $slew $final [expr {$peak - $final}] $ramp_ns]]
}

puts "test-model: step fit"
foreach {name before final jump slew overshoot} {
    rise 0.5 2.5 0.4 70 0.09
    fall 2.5 0.5 -0.3 250 0.07
} {
    lassign [bus_step $before $final $jump $slew $overshoot] times values
    set fit [model_fit::step_fit $times $values 10e-9 $before $final 190e-9]
    check "$name slew" [dict get $fit slew_v_per_us] $slew [expr {0.005 * $slew}]
    check "$name jump" [dict get $fit jump_v] $jump 0.002
    check "$name overshoot" [dict get $fit overshoot_v] $overshoot 0.001
    set fits($name) $fit
}
check_equal "slower step, rise slower" [model_fit::slower_step $fits(rise) $fits(fall)] rise
check_equal "slower step, fall slower" [model_fit::slower_step $fits(fall) $fits(rise)] fall
lassign [bus_step 0.5 2.5 0.4 70 0] times values
refuse "step without overshoot" {model_fit::step_fit $times $values 10e-9 0.5 2.5 190e-9} "does not pass"
lassign [bus_step 2.5 0.5 -0.3 250 0] times values
refuse "falling step without overshoot" {model_fit::step_fit $times $values 10e-9 2.5 0.5 190e-9} "does not pass"
lassign [bus_step 0.5 0.55 0.01 70 0.01] times values
refuse "step of 50 mV" {model_fit::step_fit $times $values 10e-9 0.5 0.55 190e-9} "stepped by"

puts "test-model: output capacitance"
check "c_out, rising" [model_fit::output_capacitance 3e-12 2.5 0.5 [expr {2.0 * 0.8 / 3.8}]] 0.8e-12 1e-16
check "c_out, falling" [model_fit::output_capacitance 3e-12 0.5 2.5 [expr {-2.0 * 0.8 / 3.8}]] 0.8e-12 1e-16
refuse "jump against the step" {model_fit::output_capacitance 3e-12 2.5 0.5 -0.1} "does not lie"
refuse "jump past the output" {model_fit::output_capacitance 3e-12 2.5 0.5 2.1} "does not lie"

puts "test-model: ramp, offset and band"
lassign [waveform 0 500 0.5 {expr {$t < 50 ? 1.5 : 1.5 - 1.6e-3 * ($t - 50)}}] times values
check "hold slew" [model_fit::ramp_slew $times $values 150e-9 400e-9] 1.6 0.001
lassign [waveform 0 500 0.5 {expr {$t < 50 ? 1.5 : max(0.5, 1.5 - 4e-3 * ($t - 50))}}] times values
refuse "ramp that ends in its window" {model_fit::ramp_slew $times $values 150e-9 400e-9} "not straight"
lassign [waveform 0 1000 0.5 {expr {$t < 400 ? 0.5004 : 0.4969}}] times values
set offset [expr {1e3 * ([model_fit::average $times $values 600e-9 900e-9] - [model_fit::average $times $values 100e-9 350e-9])}]
check "high-current offset" $offset -3.5 0.001
refuse "average outside the waveform" {model_fit::average $times $values 900e-9 1100e-9} "outside"
lassign [waveform 0 300 0.05 {expr {$t < 10 ? 0.5 : 2.5 - 2.0 * exp(-($t - 10) / 8.0)}}] times values
check "one-pole settle" [expr {1e9 * [model_fit::settle_time $times $values 10e-9 250e-9 290e-9]}] \
    [expr {8.0 * log(2000)}] 0.05
lassign [waveform 0 300 0.05 {expr {$t < 10 ? 0.5 : 2.5 + 0.1 * exp(-($t - 10) / 4.0)}}] times values
check "settle from an overshoot" [expr {1e9 * [model_fit::settle_time $times $values 10e-9 250e-9 290e-9]}] \
    [expr {4.0 * log(100)}] 0.05
lassign [waveform 0 300 0.05 {expr {$t < 10 ? 0.5 : 2.5 - 2.0 * exp(-($t - 10) / 80.0)}}] times values
refuse "settle still outside the band" {model_fit::settle_time $times $values 10e-9 250e-9 290e-9} "outside the band"

puts "test-model: loop margin"
# T = A0/((1 + jf/f1)(1 + jf/f2)), A0 = 1000, f1 = 20 kHz. For f >> f1 the
# crossover solves f^4/f2^2 + f^2 = (A0 f1)^2.
proc known_loop {f2} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {1e4 * pow(10, $k / 50.0)}]
        set a [expr {$f / 2e4}]
        set b [expr {$f / $f2}]
        set den_re [expr {1 - $a * $b}]
        set den_im [expr {$a + $b}]
        set den [expr {$den_re * $den_re + $den_im * $den_im}]
        lappend frequencies $f
        lappend reals [expr {1000 * $den_re / $den}]
        lappend imaginaries [expr {-1000 * $den_im / $den}]
    }
    return [list $frequencies $reals $imaginaries]
}
proc known_margin {f2} {
    set gain_bandwidth [expr {1000 * 2e4}]
    set squared [expr {(-1 + sqrt(1 + 4 * pow($gain_bandwidth / $f2, 2))) * $f2 * $f2 / 2}]
    set f [expr {sqrt($squared)}]
    set pm [expr {180 - (atan($f / 2e4) + atan($f / $f2)) * 180 / 3.141592653589793}]
    return [list [expr {$f * 1e-6}] $pm]
}
foreach f2 {60e6 25e6} name {far near} {
    set margins($name) [model_fit::loop_margin {*}[known_loop $f2]]
    lassign [known_margin $f2] ugf pm
    check "$name loop ugf" [dict get $margins($name) ugf_mhz] $ugf [expr {0.005 * $ugf}]
    check "$name loop pm" [dict get $margins($name) pm_deg] $pm 0.3
}
check_equal "worst loop, near last" [model_fit::worst_loop [dict create a $margins(far) b $margins(near)]] b
check_equal "worst loop, near first" [model_fit::worst_loop [dict create a $margins(near) b $margins(far)]] a
lassign [known_loop 60e6] frequencies reals imaginaries
refuse "loop of 20 dB" {model_fit::loop_margin $frequencies [lmap x $reals {expr {$x / 30}}] \
    [lmap x $imaginaries {expr {$x / 30}}]} "only"
refuse "loop that never crosses" {model_fit::loop_margin [lrange $frequencies 0 100] \
    [lrange $reals 0 100] [lrange $imaginaries 0 100]} "never falls"

puts "test-model: bus capacitance"
set frequencies {1e5 1e6 1e7}
set imaginaries [lmap f $frequencies {expr {-1 / (2 * $pi * $f * 3e-12)}}]
check "3 pF bus" [model_fit::capacitance $frequencies {0 0 0} $imaginaries 1e6] 3e-12 1e-16
refuse "inductive node" {model_fit::capacitance $frequencies {0 0 0} [lmap x $imaginaries {expr {-$x}}] 1e6} \
    "not capacitive"

puts "test-model: waveform files"
foreach {file reason} {
    garbled.dat "holds 'oops'"
    single_row.dat "fewer than two rows"
    no_bus.dat "no column v(bus)"
    backwards.dat "runs back"
    short_row.dat "fields"
    missing.dat "no waveform"
} {
    refuse "waveform $file" {model_fit::read_columns [file join $cases $file] {time v(bus) v(sel_a)}} $reason
}

puts "test-model: parameter file"
set values [dict create]
foreach name $model_fit::parameters {
    dict set values $name 1.5
}
model_fit::write_params [file join $work written.params] $values {"written by the test"}
check "written parameter" [line_readout::parameter [file join $work written.params] ugf_hold_mhz] 1.5 0
dict unset values mode_ns
refuse "parameters without mode_ns" {model_fit::write_params [file join $work short.params] $values {}} "no value for mode_ns"
dict set values mode_ns 1.5
dict unset values overshoot_high_fall_mv
refuse "parameters without the falling overshoot" {model_fit::write_params [file join $work short.params] $values {}} \
    "no value for overshoot_high_fall_mv"

# run the model on the settling bench's steps and measure each step
set image [file join $work settle_tb.vvp]
exec iverilog -g2012 -Wall -s settle_tb -o $image [file join $root model sh_model.sv] [file join $root model settle_tb.sv]
proc model_run {case} {
    global cases work image
    set wave [file join $work $case.dat]
    file delete -force $wave
    exec vvp -n $image +sh_params=[file join $cases $case.params] +wave=$wave 2>@1
    return [model_fit::read_columns $wave {time v(bus) sel_a sel_b}]
}
proc model_rise_ns {wave} {
    set times [dict get $wave time]
    set closure [model_fit::crossing $times [dict get $wave sel_b] 0.5 4.1e-6]
    check "rise closure" [expr {1e9 * $closure}] 4170.5 0.01
    return [expr {1e9 * [model_fit::settle_time $times [dict get $wave v(bus)] $closure 5.10e-6 5.165e-6]}]
}
proc model_fall_ns {wave} {
    set times [dict get $wave time]
    set closure [model_fit::crossing $times [dict get $wave sel_a] 0.5 5.1e-6]
    check "fall closure" [expr {1e9 * $closure}] 5180.5 0.01
    return [expr {1e9 * [model_fit::settle_time $times [dict get $wave v(bus)] $closure 6.10e-6 6.175e-6]}]
}

puts "test-model: model, hold-mode slew then one pole"
# Charge sharing takes the bus 0.4 V up at once. The model slews at 20 V/us
# until the loop asks for less, at 20 V/us / (2 pi 20 MHz) = 159 mV, then
# falls with 7.96 ns from there to 1 mV.
set tau [expr {1e9 / (2 * $pi * 20e6)}]
set handover [expr {20e6 * $tau * 1e-9}]
check "hold slew settle" [model_rise_ns [model_run hold_slew]] \
    [expr {(2.0 - 0.4 - $handover) / 20e6 * 1e9 + $tau * log($handover / 1e-3)}] 0.6

puts "test-model: model, high-mode slews past the target in each direction"
# A closure shares 0.4 V of the 2 V step at once (1 pF onto 4 pF). The rest
# and the overshoot are slewed, then one pole settles from the overshoot.
proc slewed_ns {slew overshoot} {
    global tau
    return [expr {(1.6 + $overshoot) / $slew * 1e3 + $tau * log($overshoot / 1e-3)}]
}
foreach {case rise_slew rise_overshoot fall_slew fall_overshoot} {
    high_rise_slower 50 0.04 100 0.08
    high_fall_slower 100 0.08 50 0.04
} {
    set wave [model_run $case]
    check "$case rise settle" [model_rise_ns $wave] [slewed_ns $rise_slew $rise_overshoot] 1.0
    check "$case fall settle" [model_fall_ns $wave] [slewed_ns $fall_slew $fall_overshoot] 1.0
}

puts "test-model: model, high-mode slews of the loop in each direction"
# The step starts in hold mode at 20 V/us. High mode begins 5 ns later, and
# the loop slews at the direction's own rate until it asks for less.
proc clamped_ns {slew} {
    global tau
    set left [expr {1.6 - 20 * 5e-3}]
    set handover [expr {$slew * 1e6 * $tau * 1e-9}]
    return [expr {5 + ($left - $handover) / $slew * 1e3 + $tau * log($handover / 1e-3)}]
}
set wave [model_run mode_in_rise]
check "mode_in_rise rise settle" [model_rise_ns $wave] [clamped_ns 50] 1.0
check "mode_in_rise fall settle" [model_fall_ns $wave] [slewed_ns 100 0.04] 1.0
check "mode_in_fall fall settle" [model_fall_ns [model_run mode_in_fall]] [clamped_ns 50] 1.0

puts "test-model: model, one pole"
check "one-pole settle" [model_rise_ns [model_run one_pole]] [expr {$tau * log(2000)}] 0.4

puts "test-model: model, two poles"
# Step response from rest: e(t) = 2 V exp(-a t) (cos w t + a/w sin w t),
# with a = p2/2, w^2 = ugf p2 - a^2 and p2 = ugf tan(pm).
proc two_pole_settle_ns {ugf_mhz pm_deg} {
    set ugf [expr {2 * 3.141592653589793 * 1e6 * $ugf_mhz}]
    set p2 [expr {$ugf * tan($pm_deg * 3.141592653589793 / 180)}]
    set a [expr {$p2 / 2}]
    set w [expr {sqrt($ugf * $p2 - $a * $a)}]
    set last 0
    for {set k 0} {$k < 40000} {incr k} {
        set t [expr {$k * 0.01e-9}]
        set e [expr {2.0 * exp(-$a * $t) * (cos($w * $t) + $a / $w * sin($w * $t))}]
        if {abs($e) > 1e-3} {
            set last $t
        }
    }
    return [expr {1e9 * $last}]
}
foreach {case ugf pm} {two_pole_slow 20 50 two_pole_fast 30 70} {
    set want [two_pole_settle_ns $ugf $pm]
    set settle($case) [model_rise_ns [model_run $case]]
    check "$case settle" $settle($case) $want [expr {0.02 * $want}]
}

puts "test-model: model, high-current offset and mode time"
set wave [model_run mode_offset]
set times [dict get $wave time]
set bus [dict get $wave v(bus)]
check "hold mode before mode_ns" [model_fit::value_at $times $bus 4.09e-6] 0.5 1e-4
check "high mode after mode_ns" [model_fit::value_at $times $bus 4.155e-6] 0.495 1e-4
check "high-mode rise" [model_fit::value_at $times $bus 5.16e-6] 2.495 1e-5
check "high-mode fall" [model_fit::value_at $times $bus 6.17e-6] 0.495 1e-5

puts "test-model: parameter files the model refuses"
foreach {case reason} {
    missing_name "lacks parameters"
    missing_fall_slew "lacks parameters"
    missing_rise_overshoot "lacks parameters"
    former_names "names no parameter"
    garbled_line "not a name and a number"
    unknown_name "names no parameter"
    repeated_name "twice"
    margin_range "phase margin"
    absent "cannot open"
} {
    refuse "parameters $case" {model_run $case} $reason
}

puts "test-model: line read-out"
foreach {case worst worst_slot settled settled_slot misses} {
    line_low_last -5.1 1 1.8 3 {1 3}
    line_low_first -6.5 0 5.6 3 {0 3}
} {
    set summary [line_readout::summary [line_readout::read_csv [file join $cases $case.csv] 4] \
        [line_readout::parameter [file join $cases line.params] offset_high_mv] 1.0]
    check "$case worst" [dict get $summary worst_mv] $worst 1e-9
    check "$case worst slot" [dict get $summary worst_slot] $worst_slot 0
    check "$case settled" [dict get $summary settled_mv] $settled 1e-9
    check "$case settled slot" [dict get $summary settled_slot] $settled_slot 0
    check_equal "$case misses" [dict get $summary misses] $misses
}
refuse "line with an empty field" {line_readout::read_csv [file join $cases line_garbled.csv] 4} "holds ''"
refuse "line with another header" {line_readout::read_csv [file join $cases line_header.csv] 4} "header"
refuse "line of 4 slots for 384" {line_readout::read_csv [file join $cases line_low_last.csv] 384} "not 384"
refuse "parameter file without the offset" {line_readout::parameter [file join $cases line.params] mode_ns} "no number"

puts "test-model: $checks checks, $failures failures"
exit [expr {$failures > 0}]
