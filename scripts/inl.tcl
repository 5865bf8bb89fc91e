#!/usr/bin/env tclsh
# CTIA ramp linearity

# The ramp is judged from 0.3 us after RST falls at 2.24 us until INT falls at
# 42.24 us, less 40 ns. Only the first 2 V of rise from the start of that
# window are fitted, so the upper end never reaches into the output limiter.
set window_start 2.54e-6
set window_stop 42.2e-6
set span_needed 2.0
set fall_allowed 0.005
set grid_points 2001

source [file join [file dirname [info script]] bracket.tcl]

proc fail {message} {
    puts stderr "inl: error: $message"
    exit 1
}

proc usage {} {
    fail "usage: inl.tcl FILE NAME ?FILE NAME ...?"
}

# read two columns, time and voltage
proc read_ramp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            fail "$path line $line_number has [llength $fields] column"
        }
        lassign $fields time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            fail "$path line $line_number is not numeric"
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            fail "$path line $line_number goes back in time"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 10} {
        fail "$path holds [llength $times] samples"
    }
    return [list $times $values]
}

# interpolate linearly at time t
proc value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t lies outside the record"
    }
    set low [bracket $times $t]
    set high [expr {$low + 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# fit a line over the first 2 V of the window
proc ramp_fit {times values} {
    global window_start window_stop span_needed fall_allowed grid_points
    if {[lindex $times 0] > $window_start || [lindex $times end] < $window_stop} {
        fail "the record does not cover $window_start s to $window_stop s"
    }

    # check the rise over the whole window
    set start_value [value_at $times $values $window_start]
    set stop_value [value_at $times $values $window_stop]
    set highest $start_value
    set lowest $start_value
    set end_time ""
    set target [expr {$start_value + $span_needed}]
    set previous_time $window_start
    set previous_value $start_value
    foreach t $times v $values {
        if {$t <= $window_start} {
            continue
        }
        if {$t > $window_stop} {
            break
        }
        if {$v < $highest - $fall_allowed} {
            fail [format "the ramp falls by %.4f V near %.3f us" [expr {$highest - $v}] [expr {$t * 1e6}]]
        }
        if {$v > $highest} {
            set highest $v
        }
        if {$v < $lowest} {
            set lowest $v
        }
        if {$end_time eq "" && $v >= $target} {
            set end_time [expr {$previous_time + ($target - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
        }
        set previous_time $t
        set previous_value $v
    }
    set span [expr {$highest - $lowest}]
    if {$stop_value < $start_value || $end_time eq ""} {
        fail [format "the ramp spans %.4f V, less than %.1f V" $span $span_needed]
    }

    # resample evenly in time and fit by least squares
    set n $grid_points
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set grid {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {double($k) / ($n - 1)}]
        set y [value_at $times $values [expr {$window_start + $x * ($end_time - $window_start)}]]
        lappend grid $x $y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set slope [expr {($n * $sum_xy - $sum_x * $sum_y) / ($n * $sum_xx - $sum_x * $sum_x)}]
    set offset [expr {($sum_y - $slope * $sum_x) / $n}]
    return [dict create grid $grid slope $slope offset $offset span $span \
        fitted_us [expr {($end_time - $window_start) * 1e6}]]
}

# worst residual of the fit, return INL, span and fitted time
proc ramp_inl {times values} {
    global span_needed
    set fit [ramp_fit $times $values]
    set slope [dict get $fit slope]
    set offset [dict get $fit offset]
    set worst 0.0
    foreach {x y} [dict get $fit grid] {
        set residual [expr {abs($y - $offset - $slope * $x)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list [expr {100.0 * $worst / $span_needed}] [dict get $fit span] [dict get $fit fitted_us]]
}

proc main {pairs} {
    global env
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        usage
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]

    # judge each ramp
    foreach {name figure} $pairs {
        set path [file join $folder $name]
        puts "inl: reading $path"
        lassign [read_ramp $path] times values
        lassign [ramp_inl $times $values] inl span fitted
        puts [format "inl: %s rises %.4f V in the window, 2 V fitted over %.2f us" $name $span $fitted]
        puts [format "%s = %.6f" $figure $inl]
    }
}

# The plot script sources this file for the fit, so run only when called.
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    main $argv
}
