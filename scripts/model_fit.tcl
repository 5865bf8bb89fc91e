# S&H model fit

namespace eval model_fit {}

# read named columns of a table with a header line (wrdata with wr_vecnames)
proc model_fit::read_columns {path names} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend indices $index
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $header]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row has [llength $line] fields, not $width"
        }
        foreach name $names index $indices {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "$path line $row holds '$value' in $name"
            }
            dict lappend columns $name $value
        }
    }
    set times [dict get $columns [lindex $names 0]]
    if {[llength $times] < 2} {
        error "$path holds fewer than two rows"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "$path runs back in [lindex $names 0] at $time"
        }
        set previous $time
    }
    return $columns
}

# first index whose time is at least t
proc model_fit::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t > [lindex $times $high]} {
        return [llength $times]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# check that a window lies inside the waveform
proc model_fit::check_window {times from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $from >= $to} {
        error "window $from to $to lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
}

# linear interpolation at t
proc model_fit::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set index [index_at $times $t]
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t1 [lindex $times $index]
    set t0 [lindex $times [expr {$index - 1}]]
    set v1 [lindex $values $index]
    set v0 [lindex $values [expr {$index - 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# time average over a window, trapezoids on the samples
proc model_fit::average {times values from to} {
    check_window $times $from $to
    set points [list [list $from [value_at $times $values $from]]]
    for {set index [index_at $times $from]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time >= $to} {
            break
        }
        if {$time > $from} {
            lappend points [list $time [lindex $values $index]]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set area 0.0
    foreach point [lrange $points 1 end] previous [lrange $points 0 end-1] {
        lassign $previous t0 v0
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# least-squares slope over a window, in units per second
proc model_fit::slope {times values from to} {
    check_window $times $from $to
    set n 0
    set st 0.0
    set sv 0.0
    set stt 0.0
    set stv 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        incr n
        set st [expr {$st + $time}]
        set sv [expr {$sv + $value}]
        set stt [expr {$stt + $time * $time}]
        set stv [expr {$stv + $time * $value}]
    }
    if {$n < 3} {
        error "fewer than three samples from $from to $to"
    }
    set spread [expr {$n * $stt - $st * $st}]
    return [expr {($n * $stv - $st * $sv) / $spread}]
}

# first time after from at which the waveform crosses level
proc model_fit::crossing {times values level from {to ""}} {
    if {$to eq ""} {
        set to [lindex $times end]
    }
    check_window $times $from $to
    set previous_time $from
    set previous [expr {[value_at $times $values $from] - $level}]
    if {$previous == 0} {
        return $from
    }
    for {set index [index_at $times $from]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time > $to} {
            break
        }
        set here [expr {[lindex $values $index] - $level}]
        if {$here == 0 || ($here > 0) != ($previous > 0)} {
            if {$time == $previous_time} {
                return $time
            }
            return [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $here)}]
        }
        set previous_time $time
        set previous $here
    }
    error "no crossing of $level from $from to $to"
}

# last time in a window at which the waveform leaves a band about final
proc model_fit::last_exit {times values final band from to} {
    check_window $times $from $to
    set exit ""
    set previous_time $from
    set previous [expr {abs([value_at $times $values $from] - $final) - $band}]
    for {set index [index_at $times $from]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time > $to} {
            break
        }
        set here [expr {abs([lindex $values $index] - $final) - $band}]
        if {$previous > 0 && $here <= 0} {
            if {$time == $previous_time} {
                set exit $time
            } else {
                set exit [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $here)}]
            }
        } elseif {$here > 0} {
            set exit ""
        }
        set previous_time $time
        set previous $here
    }
    if {$previous > 0} {
        error "the waveform is outside the band at $to"
    }
    if {$exit eq ""} {
        error "the waveform never left the band after $from"
    }
    return $exit
}

# Settling as the settling bench measures it: final value averaged over a
# window late in the slot, then the last exit from the 1 mV band about it.
proc model_fit::settle_time {times values closure final_from final_to {band 1e-3}} {
    set final [average $times $values $final_from $final_to]
    return [expr {[last_exit $times $values $final $band $closure $final_to] - $closure}]
}

# extreme of a waveform over a window: time and value, highest if sign > 0
proc model_fit::peak {times values sign from to} {
    check_window $times $from $to
    set best_time $from
    set best [value_at $times $values $from]
    for {set index [index_at $times $from]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time > $to} {
            break
        }
        if {$sign * ([lindex $values $index] - $best) > 0} {
            set best_time $time
            set best [lindex $values $index]
        }
    }
    return [list $best_time $best]
}

# Slew, jump and overshoot of one bus step. The slew is the line from the 30%
# point of the step to the peak past its final value, the jump is where that
# line meets the closure time, and the overshoot is the peak past final.
proc model_fit::step_fit {times values closure before final until} {
    set step [expr {$final - $before}]
    if {abs($step) < 0.1} {
        error "the bus stepped by $step V only"
    }
    set sign [expr {$step > 0 ? 1 : -1}]
    set low_level [expr {$before + 0.3 * $step}]
    set low_time [crossing $times $values $low_level $closure $until]
    lassign [peak $times $values $sign $low_time $until] peak_time peak_value
    set overshoot [expr {$sign * ($peak_value - $final)}]
    if {$overshoot <= 0} {
        error "the bus step does not pass its final value"
    }
    set rate [expr {($peak_value - $low_level) / ($peak_time - $low_time)}]
    set start [expr {$low_level - $rate * ($low_time - $closure)}]
    return [dict create slew_v_per_us [expr {abs($rate) * 1e-6}] jump_v [expr {$start - $before}] \
        overshoot_v $overshoot]
}

# the step of lower slew, whose long straight ramp shows the charge sharing
proc model_fit::slower_step {first second} {
    return [expr {[dict get $first slew_v_per_us] <= [dict get $second slew_v_per_us] ? "rise" : "fall"}]
}

# Output-node capacitance from the charge shared with the bus at closure:
# c_out (v_out - v_start) = c_bus (v_start - v_bus), where the bus moves by jump.
proc model_fit::output_capacitance {c_bus v_out v_bus jump} {
    set left [expr {$v_out - $v_bus - $jump}]
    if {$jump * ($v_out - $v_bus) <= 0 || $left * ($v_out - $v_bus) <= 0} {
        error "a jump of $jump V does not lie between the bus at $v_bus V and the output at $v_out V"
    }
    return [expr {$c_bus * $jump / $left}]
}

# slope of a ramp over a window, refused unless both halves agree within 10%
proc model_fit::ramp_slew {times values from to} {
    set middle [expr {0.5 * ($from + $to)}]
    set first [slope $times $values $from $middle]
    set second [slope $times $values $middle $to]
    set whole [slope $times $values $from $to]
    if {$whole == 0 || abs($first - $second) > 0.1 * abs($whole)} {
        error "the ramp is not straight from $from to $to ([expr {$first * 1e-6}] and [expr {$second * 1e-6}] V/us)"
    }
    return [expr {abs($whole) * 1e-6}]
}

# Unity-gain frequency (first fall through 0 dB) and phase margin of a loop
# gain given as real and imaginary parts. The phase is unwrapped from the
# lowest frequency, where the loop must have 40 dB.
proc model_fit::loop_margin {frequencies reals imaginaries} {
    set pi 3.141592653589793
    set magnitudes {}
    set phases {}
    set offset 0.0
    set previous ""
    foreach re $reals im $imaginaries {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "the loop gain is zero"
        }
        lappend magnitudes [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }
    if {[lindex $magnitudes 0] < 40} {
        error "the loop has only [lindex $magnitudes 0] dB at [lindex $frequencies 0] Hz"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set g1 [lindex $magnitudes $index]
        if {$g1 <= 0} {
            set g0 [lindex $magnitudes [expr {$index - 1}]]
            set f0 [expr {log([lindex $frequencies [expr {$index - 1}]])}]
            set f1 [expr {log([lindex $frequencies $index])}]
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set ugf [expr {exp($f0 + $fraction * ($f1 - $f0))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [dict create ugf_mhz [expr {$ugf * 1e-6}] pm_deg [expr {180 + $phase}]]
        }
    }
    error "the loop gain never falls through 0 dB"
}

# the case of lower phase margin, as the loop bench reports a mode
proc model_fit::worst_loop {margins} {
    set worst ""
    dict for {case margin} $margins {
        if {$worst eq "" || [dict get $margin pm_deg] < [dict get $margins $worst pm_deg]} {
            set worst $case
        }
    }
    return $worst
}

# Capacitance of a node from its impedance at one frequency: a probe current of
# 1 A gives the impedance as the node voltage.
proc model_fit::capacitance {frequencies reals imaginaries frequency} {
    set pi 3.141592653589793
    set index [index_at $frequencies $frequency]
    if {$index >= [llength $frequencies]} {
        error "no impedance at $frequency Hz"
    }
    set re [lindex $reals $index]
    set im [lindex $imaginaries $index]
    set f [lindex $frequencies $index]
    set admittance [expr {-$im / ($re * $re + $im * $im)}]
    if {$admittance <= 0} {
        error "the node is not capacitive at $f Hz"
    }
    return [expr {$admittance / (2 * $pi * $f)}]
}

# the model's parameter names, in the order of the file
set model_fit::parameters {c_out_pf c_bus_pf slew_high_rise_v_per_us slew_high_fall_v_per_us slew_hold_v_per_us
    ugf_high_mhz pm_high_deg ugf_hold_mhz pm_hold_deg offset_high_mv overshoot_high_rise_mv overshoot_high_fall_mv
    mode_ns}

# write a parameter file: comment lines, then one name and value a line
proc model_fit::write_params {path values comments} {
    variable parameters
    set text ""
    foreach line $comments {
        append text "# $line\n"
    }
    foreach name $parameters {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "no value for $name"
        }
        append text [format "%-24s %.6g\n" $name [dict get $values $name]]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figures printed as name = number in a log
proc model_fit::log_figures {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
