#!/usr/bin/env tclsh
# S&H model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# take the lines of a deck from one pattern to the next
proc deck_block {path first last} {
    set text [read_text $path]
    if {![regexp -line -indices $first $text start]
            || ![regexp -line -indices -start [lindex $start 1] $last $text end]} {
        fail "no block from '$first' to '$last' in $path"
    }
    return [string range $text [lindex $start 0] [lindex $end 1]]
}

set preamble ".include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice sample_hold.spice]
.include [file join $root spice bus_load.spice]
"

# Bus steps
# The settling bench's own steps and measurement, so that settle_ns is the
# transistors' figure at this corner. A third channel, off the bus and with
# its own supply source, holds 0.5 V in hold mode and enters high-current
# mode at 3 us, as in the mode-cycle bench.
set settle_control [deck_block [file join $root benches settle.sp] {^\.control} {^\.endc}]
regsub {^\.control\n} $settle_control {} settle_body
regsub {\.endc$} $settle_body {} settle_body

set steps_deck "S&H model fit, bus steps
$preamble.include [file join $root spice settle_steps.spice]

* hold 0.5 V off the bus, then enter high-current mode
vdd_c vdd_c 0 {vdd}
xbias_c vdd 0 vbp_ctia_c vbp_c bias_gm
rcm_c vcm_src vcm_c 1k
vin_c vin_c_src 0 0.5
rin_c vin_c_src vin_c 10k
raz_c az_src az_c 200
razb_c azb_src az_b_c 200
rsmp_c smp_src smp_c 200
rsmpb_c smpb_src smp_b_c 200
rflp_c flp_src flp_c 200
rflpb_c flpb_src flp_b_c 200
vsel_c sel_c 0 0
vselb_c sel_b_c 0 {vdd}
vmode_c mode_c_src 0 PULSE(0 {vdd} 3u 1n 1n 1 2)
rmode_c mode_c_src mode_c 200
vmodeb_c modeb_c_src 0 PULSE({vdd} 0 3u 1n 1n 1 2)
rmodeb_c modeb_c_src mode_b_c 200
vbus_c bus_c_src 0 1.5
rbus_c bus_c_src bus_c 10k
xsh_c vdd_c 0 vin_c vcm_c vbp_c smp_c smp_b_c az_c az_b_c flp_c flp_b_c sel_c sel_b_c
+ mode_c mode_b_c out_c bus_c sample_hold

.control
set num_threads=1
save v(out_a) v(out_b) v(mode) v(out_c) v(mode_c) i(vdd_c)
$settle_body
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(bus) v(sel_a) v(sel_b) v(vdd) v(out_a) v(out_b) v(mode) v(out_c) v(mode_c) i(vdd_c)
.endc
.end
"
write_text [file join $folder steps.sp] $steps_deck

# Loop gain
# The loop bench's network with the gate closed onto the bus in both modes,
# because the model runs a loop only while it drives the bus.
set loop_case [deck_block [file join $root benches sh_loop.sp] {^\.subckt loop_case} {^\.ends loop_case}]
set cases {high_lo 1 -1 high_hi 1 1 hold_lo 0 -1 hold_hi 0 1}
set loop_deck "S&H model fit, loop gain in both modes
$preamble
$loop_case

vdd vdd 0 {vdd}
vcm cm_src 0 1.5
vin in_src 0 1.5
vheld held_src 0 1.5
vbus bus_src 0 1.5
"
foreach {case mode shift} $cases {
    append loop_deck "
* [string map {_lo " mode at 0.5 V" _hi " mode at 2.5 V"} $case]
x$case vdd 0 cm_src in_src inn_amp_$case inn_net_$case out_$case bus_$case loop_case
+ mode=$mode sel=1 flp=1
xbus_$case bus_$case held_$case vdd 0 output_bus
rheld_$case held_src held_$case 1k
ldc_$case out_$case dc_$case 1g
vdc_$case dc_$case inn_net_$case $shift
vinj_$case inn_amp_$case inn_net_$case dc 0 ac 0
iinj_$case 0 inn_amp_$case dc 0 ac 0
"
}
append loop_deck "
* drive the bus alone with 1 A
xbus_probe bus_probe held_probe vdd 0 output_bus
rheld_probe held_src held_probe 1k
rbus_probe bus_src bus_probe 1g
iprobe 0 bus_probe dc 0 ac 1

.control
set num_threads=1
echo \"model: loop operating point\"
op
"
foreach {case mode shift} $cases {
    set level [expr {$shift < 0 ? 0.5 : 2.5}]
    append loop_deck "let level = v(out_$case)
if abs(level - $level) > 0.05
  echo \"model: error: case $case holds its output at \$&level V\"
  quit 1
end
"
}
append loop_deck "echo \"model: voltage injection\"
[join [lmap {case mode shift} $cases {format "alter vinj_%s ac=1" $case}] \n]
ac dec 50 10k 1g
echo \"model: current injection\"
[join [lmap {case mode shift} $cases {format "alter vinj_%s ac=0\nalter iinj_%s ac=1" $case $case}] \n]
ac dec 50 10k 1g
"
set vectors {}
foreach {case mode shift} $cases {
    append loop_deck "let tv = -ac1.v(inn_net_$case)/ac1.v(inn_amp_$case)
let ti = ac2.i(vinj_$case)/(1 - ac2.i(vinj_$case))
let t = (tv*ti - 1)/(tv + ti + 2)
let re_$case = real(t)
let im_$case = imag(t)
"
    lappend vectors re_$case im_$case
}
append loop_deck "let re_bus = real(ac2.v(bus_probe))
let im_bus = imag(ac2.v(bus_probe))
set wr_singlescale
set wr_vecnames
wrdata loop.dat $vectors re_bus im_bus
.endc
.end
"
write_text [file join $folder loop.sp] $loop_deck

# run both decks in turn, one thread each
cd $folder
file delete -force steps.dat loop.dat model.params model_steps.dat
foreach deck {steps loop} {
    puts "model: running $deck"
    if {[catch {exec ngspice -b $deck.sp > $deck.log 2>@1} message]} {
        fail "ngspice failed on $deck ($message), see [file join $folder $deck.log]"
    }
    set text [read_text $deck.log]
    if {[regexp -nocase -line {^\s*(error|fatal)\b.*$} $text line]
            || [regexp -line {(settle|model): error.*$} $text line]} {
        fail "$deck: $line"
    }
}

# Fit
if {[catch {
    set figures [model_fit::log_figures steps.log]
    foreach name {settle_ns settle_rise_ns settle_fall_ns closed_rise closed_fall final_rise final_fall} {
        if {![dict exists $figures $name]} {
            error "the settling measurement printed no $name"
        }
    }
    set closed_rise [dict get $figures closed_rise]
    set closed_fall [dict get $figures closed_fall]
    set steps [model_fit::read_columns steps.dat {time v(bus) v(sel_a) v(sel_b) v(vdd) v(out_a) v(out_b)
        v(mode) v(out_c) v(mode_c) i(vdd_c)}]
    set time [dict get $steps time]
    set bus [dict get $steps v(bus)]

    # bus capacitance at 1 MHz
    set loop [model_fit::read_columns loop.dat {frequency re_high_lo im_high_lo re_high_hi im_high_hi
        re_hold_lo im_hold_lo re_hold_hi im_hold_hi re_bus im_bus}]
    set frequency [dict get $loop frequency]
    set c_bus [model_fit::capacitance $frequency [dict get $loop re_bus] [dict get $loop im_bus] 1e6]

    # slew and overshoot of each bus step
    # Each step starts from the bus just before closure and from the driving
    # channel's held output, and ends at settle's own final value.
    set margin 0.5e-9
    set rise [model_fit::step_fit $time $bus $closed_rise \
        [model_fit::value_at $time $bus [expr {$closed_rise - $margin}]] [dict get $figures final_rise] 5.10e-6]
    set fall [model_fit::step_fit $time $bus $closed_fall \
        [model_fit::value_at $time $bus [expr {$closed_fall - $margin}]] [dict get $figures final_fall] 6.10e-6]

    # Take the charge sharing from the slower step, because the faster one
    # bends from its first nanosecond and its line meets the closure off the
    # shared level.
    set slower [model_fit::slower_step $rise $fall]
    if {$slower eq "rise"} {
        set closure $closed_rise
        set driver [dict get $steps v(out_b)]
        set fit $rise
    } else {
        set closure $closed_fall
        set driver [dict get $steps v(out_a)]
        set fit $fall
    }
    set v_out [model_fit::value_at $time $driver [expr {$closure - $margin}]]
    set v_bus [model_fit::value_at $time $bus [expr {$closure - $margin}]]
    set c_out [model_fit::output_capacitance $c_bus $v_out $v_bus [dict get $fit jump_v]]

    # hold-mode slew from the held outputs' ramps after FLP closes at 1.06 us
    set hold_falling [model_fit::ramp_slew $time [dict get $steps v(out_a)] 1.15e-6 1.40e-6]
    set hold_rising [model_fit::ramp_slew $time [dict get $steps v(out_b)] 1.15e-6 1.40e-6]
    set slew_hold [expr {min($hold_falling, $hold_rising)}]

    # high-current offset of the third channel, windows as in the mode-cycle bench
    set out_c [dict get $steps v(out_c)]
    set out_hold [model_fit::average $time $out_c 2.5e-6 2.95e-6]
    set out_high [model_fit::average $time $out_c 5.7e-6 6.15e-6]
    set offset_high [expr {1e3 * ($out_high - $out_hold)}]

    # Mode time: the third channel's output back within 1 mV of its high-mode
    # level. MODE kicks the held output by up to a volt for some 20 ns.
    set half_supply [expr {0.5 * [lindex [dict get $steps v(vdd)] 0]}]
    set mode_rise [model_fit::crossing $time [dict get $steps v(mode_c)] $half_supply 2.9e-6]
    set mode_high [model_fit::last_exit $time $out_c $out_high 1e-3 $mode_rise 5.7e-6]
    set mode_ns [expr {1e9 * ($mode_high - $mode_rise)}]

    # the third channel must have entered high-current mode
    set current [lmap value [dict get $steps i(vdd_c)] {expr {-$value}}]
    set current_hold [model_fit::average $time $current 2.5e-6 2.95e-6]
    set current_high [model_fit::average $time $current 5.7e-6 6.15e-6]
    if {$current_high < 10 * $current_hold} {
        error "the third channel draws $current_high A in high-current mode against $current_hold A in hold mode"
    }

    # loop of each mode, the case of lower phase margin as the loop bench has it
    foreach mode {high hold} {
        set margins [dict create]
        foreach level {lo hi} {
            dict set margins ${mode}_$level [model_fit::loop_margin $frequency \
                [dict get $loop re_${mode}_$level] [dict get $loop im_${mode}_$level]]
        }
        set worst [model_fit::worst_loop $margins]
        set ugf($mode) [dict get $margins $worst ugf_mhz]
        set pm($mode) [dict get $margins $worst pm_deg]
        set worst_case($mode) $worst
    }

    set params [dict create \
        c_out_pf [expr {1e12 * $c_out}] \
        c_bus_pf [expr {1e12 * $c_bus}] \
        slew_high_rise_v_per_us [dict get $rise slew_v_per_us] \
        slew_high_fall_v_per_us [dict get $fall slew_v_per_us] \
        slew_hold_v_per_us $slew_hold \
        ugf_high_mhz $ugf(high) \
        pm_high_deg $pm(high) \
        ugf_hold_mhz $ugf(hold) \
        pm_hold_deg $pm(hold) \
        offset_high_mv $offset_high \
        overshoot_high_rise_mv [expr {1e3 * [dict get $rise overshoot_v]}] \
        overshoot_high_fall_mv [expr {1e3 * [dict get $fall overshoot_v]}] \
        mode_ns $mode_ns]
    model_fit::write_params model.params $params [list \
        "S&H model parameters, generated by the model bench (benches/model.tcl)" \
        "from its transient and .ac of the extracted S&H core at $env(SIGNOFF_CORNER)"]
} message]} {
    fail $message
}

# run the model on the same steps
set image [file join $folder settle_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s settle_tb -o $image \
        [file join $root model sh_model.sv] [file join $root model settle_tb.sv] 2>@1} message]} {
    fail "iverilog failed on the model: $message"
}
puts "model: running the model"
if {[catch {exec vvp -n $image +sh_params=model.params +wave=model_steps.dat > model.log 2>@1} message]} {
    fail "the model failed ($message), see [file join $folder model.log]"
}
if {[catch {
    set wave [model_fit::read_columns model_steps.dat {time v(bus) sel_a sel_b}]
    set model_time [dict get $wave time]
    set model_bus [dict get $wave v(bus)]
    set model_closed_rise [model_fit::crossing $model_time [dict get $wave sel_b] 0.5 4.1e-6]
    set model_closed_fall [model_fit::crossing $model_time [dict get $wave sel_a] 0.5 5.1e-6]
    set model_rise [model_fit::settle_time $model_time $model_bus $model_closed_rise 5.10e-6 5.165e-6]
    set model_fall [model_fit::settle_time $model_time $model_bus $model_closed_fall 6.10e-6 6.175e-6]

    # the same measurement on the transistors must give settle's own figure
    set check_rise [model_fit::settle_time $time $bus $closed_rise 5.10e-6 5.165e-6]
    set check_fall [model_fit::settle_time $time $bus $closed_fall 6.10e-6 6.175e-6]
    foreach {name check} [list settle_rise_ns $check_rise settle_fall_ns $check_fall] {
        if {abs(1e9 * $check - [dict get $figures $name]) > 0.2} {
            error "the model's settling measurement gives [expr {1e9 * $check}] ns for the transistors' $name of [dict get $figures $name] ns"
        }
    }
} message]} {
    fail $message
}
set model_settle [expr {1e9 * max($model_rise, $model_fall)}]
set settle [dict get $figures settle_ns]
set error_pct [expr {100 * abs($model_settle - $settle) / $settle}]
set rise_error_pct [expr {100 * abs(1e9 * $model_rise - [dict get $figures settle_rise_ns]) / [dict get $figures settle_rise_ns]}]
set fall_error_pct [expr {100 * abs(1e9 * $model_fall - [dict get $figures settle_fall_ns]) / [dict get $figures settle_fall_ns]}]

puts "model: transistors from the extracted core, model from its fitted parameters"
puts [format "settle_error_pct = %.3f" $error_pct]
puts [format "settle_rise_error_pct = %.3f" $rise_error_pct]
puts [format "settle_fall_error_pct = %.3f" $fall_error_pct]
puts [format "settle_ns = %.3f" $settle]
puts [format "model_settle_ns = %.3f" $model_settle]
puts [format "settle_rise_ns = %.3f" [dict get $figures settle_rise_ns]]
puts [format "model_rise_ns = %.3f" [expr {1e9 * $model_rise}]]
puts [format "settle_fall_ns = %.3f" [dict get $figures settle_fall_ns]]
puts [format "model_fall_ns = %.3f" [expr {1e9 * $model_fall}]]
foreach name $model_fit::parameters {
    puts [format "%s = %.6g" $name [dict get $params $name]]
}
puts [format "slew_hold_rise_v_per_us = %.6g" $hold_rising]
puts [format "slew_hold_fall_v_per_us = %.6g" $hold_falling]
puts "model: c_out from the $slower step, loops $worst_case(high) and $worst_case(hold)"
