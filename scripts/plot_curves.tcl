#!/usr/bin/env tclsh
# Datasheet curves

source [file join [file dirname [file normalize [info script]]] inl.tcl]
source [file join [file dirname [file normalize [info script]]] line_readout.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet_table.tcl]

namespace eval plot {
    variable width 640
    variable height 400
    variable items {}
    variable panels {}
    variable drawn {}
    variable font DejaVu-Sans
    variable colours {tt #1f4e9a ss_cold #2e8b3c ff_hot #c0392b}
    variable corner_order {tt ss_cold ff_hot}
}

# step of about count ticks over a span, 1, 2 or 5 times a power of ten
proc plot::tick_step {span {count 5}} {
    if {$span <= 0} {
        error "empty axis span $span"
    }
    set raw [expr {double($span) / $count}]
    set power [expr {10.0 ** floor(log10($raw))}]
    set best ""
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        set miss [expr {abs($span / $step - $count)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $step
            set best_miss $miss
        }
    }
    return $best
}

# axis range around a set of values, on whole ticks with a margin
proc plot::nice_range {values {count 5}} {
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    if {$high - $low < 1e-12} {
        set low [expr {$low - 1}]
        set high [expr {$high + 1}]
    }
    set step [tick_step [expr {$high - $low}] $count]
    return [list [expr {$step * floor($low / $step - 0.2)}] [expr {$step * ceil($high / $step + 0.2)}]]
}

# tick values of a linear axis
proc plot::linear_ticks {low high {count 5}} {
    set step [tick_step [expr {$high - $low}] $count]
    set first [expr {ceil($low / $step - 1e-9)}]
    set ticks {}
    for {set k $first} {$k * $step <= $high + 1e-9 * $step} {set k [expr {$k + 1}]} {
        lappend ticks [expr {$k * $step}]
    }
    return [list $ticks $step]
}

# label of a tick, with the decimals that its step needs
proc plot::tick_label {value step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set text [format "%.${decimals}f" $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc plot::emit {line} {
    variable items
    lappend items $line
}

proc plot::quote {text} {
    return "'[string map {' \\'} $text]'"
}

proc plot::text {x y text {anchor start} {size 12} {colour black} {weight normal}} {
    variable font
    emit "push graphic-context"
    emit "stroke none"
    emit "fill $colour"
    emit "font [quote $font]"
    emit "font-size $size"
    emit "font-weight $weight"
    emit "text-anchor $anchor"
    emit [format "text %.1f,%.1f %s" $x $y [quote $text]]
    emit "pop graphic-context"
}

proc plot::line {x0 y0 x1 y1 {colour black} {width 1} {dash none}} {
    emit "push graphic-context"
    emit "fill none"
    emit "stroke $colour"
    emit "stroke-width $width"
    emit "stroke-dasharray $dash"
    emit [format "line %.1f,%.1f %.1f,%.1f" $x0 $y0 $x1 $y1]
    emit "pop graphic-context"
}

# start a figure with its title
proc plot::begin {title {figure_width 640} {figure_height 400}} {
    variable width $figure_width
    variable height $figure_height
    variable items {}
    variable panels {}
    variable drawn {}
    text [expr {$width / 2.0}] 22 $title middle 14 black bold
}

# Add a panel: its box in pixels, axis ranges and labels. scale is linear or
# log (for y only), and xlabel may be empty where a panel below carries it.
proc plot::panel {name box xrange yrange xlabel ylabel {scale linear}} {
    variable panels
    lassign $box left top right bottom
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    if {$xhigh <= $xlow || $yhigh <= $ylow} {
        error "panel $name has an empty range"
    }
    if {$scale eq "log"} {
        if {$ylow <= 0} {
            error "panel $name has a log axis through zero"
        }
        set ylow [expr {log10($ylow)}]
        set yhigh [expr {log10($yhigh)}]
    }
    dict set panels $name [dict create left $left top $top right $right bottom $bottom \
        xlow $xlow xhigh $xhigh ylow $ylow yhigh $yhigh scale $scale]

    # frame and grid
    emit "push graphic-context"
    emit "fill none"
    emit "stroke #808080"
    emit "stroke-width 1"
    emit "rectangle $left,$top $right,$bottom"
    emit "pop graphic-context"

    # x ticks
    lassign [linear_ticks $xlow $xhigh 6] ticks step
    foreach tick $ticks {
        set x [to_x $name $tick]
        line $x $top $x $bottom #e4e4e4
        line $x $bottom $x [expr {$bottom - 5}]
        text $x [expr {$bottom + 15}] [tick_label $tick $step] middle 11
    }

    # y ticks, each decade on a log axis
    if {$scale eq "log"} {
        for {set decade [expr {int(floor($ylow))}]} {$decade <= $yhigh} {incr decade} {
            for {set digit 1} {$digit < 10} {incr digit} {
                set value [expr {log10($digit) + $decade}]
                if {$value < $ylow - 1e-9 || $value > $yhigh + 1e-9} {
                    continue
                }
                set y [to_y $name $value]
                if {$digit == 1} {
                    line $left $y $right $y #e4e4e4
                    line $left $y [expr {$left + 5}] $y
                    set label [tick_label [expr {10.0 ** $decade}] [expr {10.0 ** $decade}]]
                    text [expr {$left - 6}] [expr {$y + 4}] $label end 11
                } else {
                    line $left $y [expr {$left + 3}] $y
                }
            }
        }
    } else {
        set count [expr {max(3, int(($bottom - $top) / 40))}]
        lassign [linear_ticks $ylow $yhigh $count] ticks step
        foreach tick $ticks {
            set y [to_y $name $tick]
            line $left $y $right $y #e4e4e4
            line $left $y [expr {$left + 5}] $y
            text [expr {$left - 6}] [expr {$y + 4}] [tick_label $tick $step] end 11
        }
    }

    # axis labels
    if {$xlabel ne ""} {
        text [expr {($left + $right) / 2.0}] [expr {$bottom + 34}] $xlabel middle 13
    }
    emit "push graphic-context"
    emit [format "translate %.1f,%.1f" [expr {$left - 48}] [expr {($top + $bottom) / 2.0}]]
    emit "rotate -90"
    emit "stroke none"
    emit "fill black"
    emit "font [quote $::plot::font]"
    emit "font-size 13"
    emit "text-anchor middle"
    emit "text 0,0 [quote $ylabel]"
    emit "pop graphic-context"
}

# pixel of a value on a panel's axes (y already in log10 on a log axis)
proc plot::to_x {name value} {
    variable panels
    set panel [dict get $panels $name]
    dict with panel {
        return [expr {$left + ($value - $xlow) * ($right - $left) / ($xhigh - $xlow)}]
    }
}

proc plot::to_y {name value} {
    variable panels
    set panel [dict get $panels $name]
    dict with panel {
        return [expr {$bottom - ($value - $ylow) * ($bottom - $top) / ($yhigh - $ylow)}]
    }
}

# Clip a segment to the panel box (Liang and Barsky). Returns the clipped
# ends, or nothing where the segment lies outside.
proc plot::clip {box x0 y0 x1 y1} {
    lassign $box left top right bottom
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    set enter 0.0
    set leave 1.0
    foreach p [list [expr {-$dx}] $dx [expr {-$dy}] $dy] \
            q [list [expr {$x0 - $left}] [expr {$right - $x0}] [expr {$y0 - $top}] [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set r [expr {double($q) / $p}]
        if {$p < 0} {
            set enter [expr {max($enter, $r)}]
        } else {
            set leave [expr {min($leave, $r)}]
        }
        if {$enter > $leave} {
            return {}
        }
    }
    return [list [expr {$x0 + $enter * $dx}] [expr {$y0 + $enter * $dy}] \
        [expr {$x0 + $leave * $dx}] [expr {$y0 + $leave * $dy}]]
}

# Draw a curve on a panel. Points closer than half a pixel to the last one
# drawn are dropped, to keep long transients small.
proc plot::curve {name xs ys colour {dash none} {width 2}} {
    variable panels
    set panel [dict get $panels $name]
    set box [list [dict get $panel left] [dict get $panel top] [dict get $panel right] [dict get $panel bottom]]
    set log [expr {[dict get $panel scale] eq "log"}]

    # map to pixels
    set points {}
    foreach x $xs y $ys {
        if {$log} {
            set y [expr {$y > 0 ? log10($y) : -300.0}]
        }
        lappend points [to_x $name $x] [to_y $name $y]
    }

    # clip into runs
    set runs {}
    set run {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set segment [clip $box $x0 $y0 $x1 $y1]
        if {$segment eq ""} {
            lappend runs $run
            set run {}
            continue
        }
        lassign $segment a b c d
        if {[llength $run] > 0 && (abs([lindex $run end-1] - $a) > 0.01 || abs([lindex $run end] - $b) > 0.01)} {
            lappend runs $run
            set run {}
        }
        if {[llength $run] == 0} {
            set run [list $a $b]
        }
        lappend run $c $d
    }
    lappend runs $run

    # thin each run to half-pixel steps, keeping its ends
    set thinned {}
    foreach run $runs {
        if {[llength $run] < 4} {
            continue
        }
        set kept [lrange $run 0 1]
        foreach {x y} [lrange $run 2 end-2] {
            if {abs($x - [lindex $kept end-1]) >= 0.5 || abs($y - [lindex $kept end]) >= 0.5} {
                lappend kept $x $y
            }
        }
        lappend kept {*}[lrange $run end-1 end]
        lappend thinned $kept
    }
    set runs $thinned

    # draw each run, and keep its points for the legend
    variable drawn
    foreach run $runs {
        dict lappend drawn $name {*}$run
        set coordinates {}
        foreach {x y} $run {
            lappend coordinates [format "%.1f,%.1f" $x $y]
        }
        emit "push graphic-context"
        emit "fill none"
        emit "stroke $colour"
        emit "stroke-width $width"
        emit "stroke-linejoin round"
        emit "stroke-dasharray $dash"
        emit "polyline [join $coordinates { }]"
        emit "pop graphic-context"
    }
}

# horizontal or vertical marker with a label, in axis units
proc plot::hmarker {name value label {colour #606060}} {
    variable panels
    set panel [dict get $panels $name]
    if {[dict get $panel scale] eq "log"} {
        set value [expr {log10($value)}]
    }
    set y [to_y $name $value]
    line [dict get $panel left] $y [dict get $panel right] $y $colour 1 {5 3}
    text [expr {[dict get $panel right] - 4}] [expr {$y - 4}] $label end 11 $colour
}

proc plot::vmarker {name value label {colour #606060}} {
    variable panels
    set panel [dict get $panels $name]
    set x [to_x $name $value]
    line $x [dict get $panel top] $x [dict get $panel bottom] $colour 1 {5 3}
    text [expr {$x + 4}] [expr {[dict get $panel top] + 14}] $label start 11 $colour
}

# Legend in the corner of a panel that covers the fewest drawn points:
# entries of label, colour and dash.
proc plot::legend {name entries} {
    variable panels
    variable drawn
    set panel [dict get $panels $name]
    set longest 0
    foreach {label colour dash} $entries {
        set longest [expr {max($longest, [string length $label])}]
    }
    set box_width [expr {40 + 7 * $longest}]
    set box_height [expr {8 + 17 * [llength $entries] / 3}]
    set points [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : {}}]
    set best ""
    foreach corner {top_right top_left bottom_right bottom_left} {
        if {[string match *right $corner]} {
            set left [expr {[dict get $panel right] - $box_width - 8}]
        } else {
            set left [expr {[dict get $panel left] + 8}]
        }
        if {[string match top* $corner]} {
            set top [expr {[dict get $panel top] + 8}]
        } else {
            set top [expr {[dict get $panel bottom] - $box_height - 8}]
        }
        set covered 0
        foreach {px py} $points {
            if {$px >= $left - 4 && $px <= $left + $box_width + 4 && $py >= $top - 4 && $py <= $top + $box_height + 4} {
                incr covered
            }
        }
        if {$best eq "" || $covered < $best} {
            set best $covered
            set x $left
            set y $top
        }
    }
    emit "push graphic-context"
    emit "fill white"
    emit "stroke #a0a0a0"
    emit "stroke-width 1"
    emit "rectangle $x,$y [expr {$x + $box_width}],[expr {$y + $box_height}]"
    emit "pop graphic-context"
    set row [expr {$y + 15}]
    foreach {label colour dash} $entries {
        line [expr {$x + 6}] [expr {$row - 4}] [expr {$x + 30}] [expr {$row - 4}] $colour 2 $dash
        text [expr {$x + 36}] $row $label start 12
        incr row 17
    }
}

# write the figure through ImageMagick's drawing language
proc plot::finish {path} {
    variable width
    variable height
    variable items
    set drawing [file rootname $path].mvg
    set channel [open $drawing w]
    puts $channel "viewbox 0 0 $width $height"
    puts $channel "fill white"
    puts $channel "rectangle 0,0 $width,$height"
    puts $channel "stroke-antialias 1"
    puts $channel [join $items \n]
    close $channel
    set failed [catch {exec convert mvg:$drawing -strip PNG24:$path} message]
    file delete $drawing
    if {$failed} {
        error "convert failed on $path: $message"
    }
    puts "plot_curves: wrote $path ([file size $path] bytes)"
}

# Read columns of numbers, as wrdata writes them. Every line must hold the
# same number of columns, and lines that begin with # are skipped.
proc read_columns {path {least 2}} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set columns {}
    set count 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {$count == 0} {
            set count [llength $fields]
            if {$count < $least} {
                error "$path line $line_number has $count columns, not $least"
            }
            set columns [lrepeat $count {}]
        } elseif {[llength $fields] != $count} {
            error "$path line $line_number has [llength $fields] columns, not $count"
        }
        set k 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $line_number is not numeric"
            }
            lset columns $k [concat [lindex $columns $k] [list $field]]
            incr k
        }
    }
    if {$count == 0 || [llength [lindex $columns 0]] < 10} {
        error "$path holds too few samples"
    }
    return $columns
}

# slots and errors of a line read-out
proc read_line_csv {path} {
    set slots {}
    set errors {}
    foreach row [line_readout::read_csv $path 384] {
        lappend slots [lindex $row 0]
        lappend errors [lindex $row 3]
    }
    return [list $slots $errors]
}

# first time at which a signal crosses a level upward, the nth such crossing
proc rising_crossing {times values level {nth 1}} {
    set seen 0
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $previous_value < $level && $v >= $level} {
            incr seen
            if {$seen == $nth} {
                return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "no rising crossing $nth of $level"
}

# plain average of the samples in a window
proc window_average {times values start stop} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample between $start and $stop"
    }
    return [expr {$sum / $count}]
}

# check the corner=file arguments
proc corner_files {arguments} {
    set files {}
    foreach argument $arguments {
        if {![regexp {^([a-z_]+)=(.+)$} $argument -> corner path]} {
            error "expected CORNER=FILE, got $argument"
        }
        if {![dict exists $::plot::colours $corner]} {
            error "unknown corner $corner"
        }
        dict set files $corner $path
    }
    if {[dict size $files] == 0} {
        error "no data file given"
    }
    return $files
}

proc corner_label {corner} {
    return [dict get {tt "tt, 3.3 V, 27 C" ss_cold "ss, 3.0 V, -40 C" ff_hot "ff, 3.6 V, 85 C"} $corner]
}

# Bus settling of the settle bench: v(bus), v(sel_a) and v(sel_b). The gate
# closures and final levels follow the bench's own measurement.
proc plot_settle {output arguments} {
    set files [corner_files $arguments]
    plot::begin "Bus settling after a 2 V step into 3 pF (settle, extracted leaves)" 640 500
    plot::panel bus {78 40 620 220} {-10 130} {0.3 2.7} "" "v(bus) (V)"
    plot::panel error {78 250 620 440} {-10 130} {0.01 3000} "time from SEL closure (ns)" "|v(bus) - final| (mV)" log
    plot::hmarker error 1.0 "1 mV"
    plot::vmarker error 120 "120 ns"
    set entries {}
    foreach corner $::plot::corner_order {
        if {![dict exists $files $corner]} {
            continue
        }
        set path [dict get $files $corner]
        puts "plot_curves: settle at $corner from $path"
        lassign [read_columns $path 6] times bus - sel_a - sel_b
        set half [expr {[lindex $sel_a 0] / 2.0}]
        set closures [list [rising_crossing $times $sel_b $half 1] [rising_crossing $times $sel_a $half 2]]
        set finals [list [window_average $times $bus 5.10e-6 5.165e-6] [window_average $times $bus 6.10e-6 6.175e-6]]
        set colour [dict get $::plot::colours $corner]
        foreach closure $closures final $finals dash {none {6 3}} {
            set xs {}
            set levels {}
            set errors {}
            foreach t $times v $bus {
                set x [expr {($t - $closure) * 1e9}]
                if {$x < -15 || $x > 135} {
                    continue
                }
                lappend xs $x
                lappend levels $v
                lappend errors [expr {abs($v - $final) * 1e3}]
            }
            plot::curve bus $xs $levels $colour $dash
            plot::curve error $xs $errors $colour $dash 1.5
        }
        lappend entries [corner_label $corner] $colour none
    }
    lappend entries "rising step" #404040 none "falling step" #404040 {6 3}
    plot::legend bus $entries
    plot::finish $output
}

# Held output and MODE over the mode_cycle bench: v(out_a) and v(mode). The
# held level is taken just before MODE rises.
proc plot_mode_cycle {output arguments} {
    if {[llength $arguments] != 1} {
        error "mode_cycle takes one data file"
    }
    set path [lindex $arguments 0]
    puts "plot_curves: mode cycle from $path"
    lassign [read_columns $path 4] times out - mode
    set half [expr {[::tcl::mathfunc::max {*}$mode] / 2.0}]
    set rise [rising_crossing $times $mode $half]
    set fall ""
    foreach t $times v $mode {
        if {$t > $rise && $v < $half} {
            set fall $t
            break
        }
    }
    if {$fall eq ""} {
        error "MODE never fell in $path"
    }
    set held [window_average $times $out [expr {$rise - 0.5e-6}] [expr {$rise - 0.05e-6}]]
    set xs {}
    set shifts {}
    set modes {}
    foreach t $times v $out m $mode {
        lappend xs [expr {$t * 1e6}]
        lappend shifts [expr {($v - $held) * 1e3}]
        lappend modes $m
    }
    set colour [dict get $::plot::colours tt]
    plot::begin "Held output over a mode cycle (mode_cycle, tt, extracted leaves)" 640 460
    plot::panel out {78 40 620 270} {2 15.8} {-6 3} "" "v(OUT) - held level (mV)"
    plot::panel mode {78 300 620 400} {2 15.8} {-0.5 4} "time (us)" "MODE (V)"
    plot::curve out $xs $shifts $colour
    plot::curve mode $xs $modes #404040
    set rise_us [expr {$rise * 1e6}]
    set fall_us [expr {$fall * 1e6}]
    plot::text [plot::to_x out [expr {($rise_us + 2) / 2}]] 62 "hold" middle 12
    plot::text [plot::to_x out [expr {($rise_us + $fall_us) / 2}]] 62 "high-current mode" middle 12
    plot::text [plot::to_x out [expr {($fall_us + 15.8) / 2}]] 62 "hold" middle 12
    plot::vmarker out $rise_us ""
    plot::vmarker out $fall_us ""
    plot::text [plot::to_x out [expr {$fall_us - 0.5}]] 255 "slots 46 and 47" end 11 #606060
    plot::finish $output
}

# INL residual of ctia_ramp against the line that scripts/inl.tcl fits
proc plot_inl {output arguments} {
    set files [corner_files $arguments]
    set curves {}
    set all {0.0}
    foreach corner $::plot::corner_order {
        if {![dict exists $files $corner]} {
            continue
        }
        set path [dict get $files $corner]
        puts "plot_curves: ramp at $corner from $path"
        lassign [read_columns $path 2] times values
        set fit [ramp_fit $times $values]
        set slope [dict get $fit slope]
        set offset [dict get $fit offset]
        set xs {}
        set residuals {}
        foreach {x y} [dict get $fit grid] {
            set line [expr {$offset + $slope * $x}]
            lappend xs $line
            lappend residuals [expr {($y - $line) * 1e6}]
        }
        dict set curves $corner [list $xs $residuals]
        lappend all {*}$residuals
    }
    plot::begin "CTIA ramp against its best-fit line (ctia_ramp, extracted leaves)" 640 400
    plot::panel inl {78 40 620 330} {0.4 2.6} [plot::nice_range $all 6] "fitted output (V)" "residual (uV)"
    set entries {}
    dict for {corner curve} $curves {
        set colour [dict get $::plot::colours $corner]
        plot::curve inl {*}$curve $colour
        lappend entries [corner_label $corner] $colour none
    }
    plot::legend inl $entries
    plot::finish $output
}

# read-out error of every slot of a line on the model, from build/line
proc plot_line {output arguments} {
    set files [corner_files $arguments]
    set sets {}
    set low 0.0
    set high 0.0
    foreach corner $::plot::corner_order {
        if {[dict exists $files $corner]} {
            set path [dict get $files $corner]
            puts "plot_curves: line read-out at $corner from $path"
            lassign [read_line_csv $path] slots errors
            dict set sets $corner [list $slots $errors]
            set low [expr {min($low, [::tcl::mathfunc::min {*}$errors])}]
            set high [expr {max($high, [::tcl::mathfunc::max {*}$errors])}]
        }
    }
    plot::begin "Read-out error over a line (real-number model)" 640 400
    plot::panel line {78 40 620 330} {0 384} [plot::nice_range [list $low $high]] "slot" "read-out error (mV)"
    set entries {}
    dict for {corner set} $sets {
        lassign $set slots errors
        set colour [dict get $::plot::colours $corner]
        plot::curve line $slots $errors $colour none 1.5
        lappend entries [corner_label $corner] $colour none
    }
    plot::legend line $entries
    plot::finish $output
}

# Verdict of every value of a plot run. The run replaces each row's corners
# with its own, so a row held to fewer corners is printed as not judged at
# the others, whatever its value there.
proc verdicts {config_path values_path} {
    set config [read_config $config_path]
    set rows [dict get $config rows]
    set lines {}
    foreach {row entries} [read_values_file $values_path $config 0] {
        set entry [dict get $rows $row]
        set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
        foreach value $entries {
            set corner [dict get $value corner]
            set figure "[number [dict get $value value]]$unit"
            if {[dict exists $entry corners] && $corner ni [dict get $entry corners]} {
                set verdict "not judged, the row is judged at [join [dict get $entry corners] {, }] only"
            } else {
                set missed [expr {[margin $entry [dict get $value value]] < 0}]
                set verdict "[expr {$missed ? "missed" : "met"}] ([limit_text $entry])"
            }
            lappend lines "row $row at [dict get $value where]: $figure, $verdict"
        }
    }
    if {$lines eq ""} {
        error "$values_path holds no values"
    }
    return $lines
}

proc main {arguments} {
    if {[lindex $arguments 0] eq "verdicts" && [llength $arguments] == 3} {
        foreach line [verdicts {*}[lrange $arguments 1 end]] {
            puts "plots: $line"
        }
        return
    }
    if {[llength $arguments] < 3} {
        error "usage: plot_curves.tcl settle|mode_cycle|inl|line OUTPUT.png DATA..., or plot_curves.tcl verdicts CONFIG VALUES_CSV"
    }
    set arguments [lassign $arguments kind output]
    switch -- $kind {
        settle { plot_settle $output $arguments }
        mode_cycle { plot_mode_cycle $output $arguments }
        inl { plot_inl $output $arguments }
        line { plot_line $output $arguments }
        default { error "unknown plot $kind" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "plot_curves: error: $message"
        exit 1
    }
}
