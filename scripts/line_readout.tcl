#!/usr/bin/env tclsh
# Line read-out table

namespace eval line_readout {}

# slots of a read-out: a list of {slot held_v read_v error_mv}
# Lines that begin with # are skipped.
proc line_readout::read_csv {path slots} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header ""
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne "slot,held_v,read_v,error_mv"} {
                error "$path line $number is not the header slot,held_v,read_v,error_mv"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "$path line $number has [llength $fields] fields, not 4"
        }
        foreach field $fields check {integer double double double} {
            if {![string is $check -strict $field]} {
                error "$path holds '$field' where a number belongs, so line $number does not parse"
            }
        }
        if {[lindex $fields 0] != [llength $rows]} {
            error "$path line $number holds slot [lindex $fields 0], expected [llength $rows]"
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "$path has no header"
    }
    if {[llength $rows] != $slots} {
        error "$path holds [llength $rows] slots, not $slots"
    }
    return $rows
}

# one value of a parameter file
proc line_readout::parameter {path name} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$path gives no number for $name"
    }
    return $value
}

# Worst error, worst error less the offset, and the slots that miss the band
# about their settled value (held value plus offset), all in mV.
proc line_readout::summary {rows offset_mv band_mv} {
    set worst ""
    set worst_settled ""
    set misses {}
    foreach row $rows {
        lassign $row slot held read error
        set settled_error [expr {$error - $offset_mv}]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $slot $error]
        }
        if {$worst_settled eq "" || abs($settled_error) > abs([lindex $worst_settled 1])} {
            set worst_settled [list $slot $settled_error]
        }
        if {abs($settled_error) > $band_mv} {
            lappend misses $slot
        }
    }
    return [dict create worst_slot [lindex $worst 0] worst_mv [lindex $worst 1] \
        settled_slot [lindex $worst_settled 0] settled_mv [lindex $worst_settled 1] misses $misses]
}

# figures of a fit log line: "model CORNER: name=value, ..."
proc line_readout::fit_figures {path corner} {
    if {![file readable $path]} {
        error "no fit log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^model $corner: (.*)$" $text -> list]} {
        error "$path has no figures of the model bench at $corner"
    }
    set figures [dict create]
    foreach item [split $list ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# write the page from the runs in a folder
proc line_readout::page {folder corners} {
    set parameters {c_out_pf c_bus_pf slew_high_rise_v_per_us slew_high_fall_v_per_us slew_hold_v_per_us
        ugf_high_mhz pm_high_deg ugf_hold_mhz pm_hold_deg offset_high_mv overshoot_high_rise_mv
        overshoot_high_fall_mv mode_ns}
    set settling "| Corner | Rising step, transistors | Rising step, model | settle_rise_error_pct | Falling step, transistors | Falling step, model | settle_fall_error_pct | settle_error_pct |\n"
    append settling "|---|---|---|---|---|---|---|---|\n"
    set results "| Corner | Worst error | Worst error less the offset | Slots outside 1 mV of their settled value |\n"
    append results "|---|---|---|---|\n"
    set table "| Parameter | [join $corners " | "] |\n|---|[string repeat ---| [llength $corners]]\n"
    foreach name $parameters {
        set values {}
        foreach corner $corners {
            lappend values [format %.4g [parameter [file join $folder $corner.params] $name]]
        }
        append table "| $name | [join $values " | "] |\n"
    }
    set missed_any 0
    set slower_steps {}
    set hold_spread 0.0
    foreach corner $corners {
        set offset [parameter [file join $folder $corner.params] offset_high_mv]
        set rows [read_csv [file join $folder $corner.csv] 384]
        set summary [summary $rows $offset 1.0]
        set fit [fit_figures [file join $folder $corner.fit.log] $corner]
        foreach name {settle_rise_ns model_rise_ns settle_rise_error_pct settle_fall_ns model_fall_ns
                settle_fall_error_pct settle_error_pct slew_high_rise_v_per_us slew_high_fall_v_per_us
                slew_hold_rise_v_per_us slew_hold_fall_v_per_us} {
            if {![dict exists $fit $name] || ![string is double -strict [dict get $fit $name]]} {
                error "the fit log at $corner gives no number for $name"
            }
        }
        lappend slower_steps [expr {[dict get $fit slew_high_rise_v_per_us] <= [dict get $fit slew_high_fall_v_per_us] ? "rising" : "falling"}]
        set hold_rise [dict get $fit slew_hold_rise_v_per_us]
        set hold_fall [dict get $fit slew_hold_fall_v_per_us]
        set hold_spread [expr {max($hold_spread, 100 * abs($hold_rise - $hold_fall) / min($hold_rise, $hold_fall))}]
        append settling [format "| %s | %s ns | %s ns | %s%% | %s ns | %s ns | %s%% | %s%% |\n" $corner \
            [dict get $fit settle_rise_ns] [dict get $fit model_rise_ns] [dict get $fit settle_rise_error_pct] \
            [dict get $fit settle_fall_ns] [dict get $fit model_fall_ns] [dict get $fit settle_fall_error_pct] \
            [dict get $fit settle_error_pct]]
        set misses [dict get $summary misses]
        set missed [expr {[llength $misses] == 0 ? "none" : "[llength $misses]: [join $misses {, }]"}]
        if {[llength $misses] > 0} {
            set missed_any 1
        }
        append results [format "| %s | %.3f mV (slot %d) | %.4f mV (slot %d) | %s |\n" \
            $corner [dict get $summary worst_mv] [dict get $summary worst_slot] \
            [dict get $summary settled_mv] [dict get $summary settled_slot] $missed]
    }
    if {$missed_any} {
        append results "\nThe slots listed in the last column are still settling when they are read, so their error exceeds the offset by more than 1 mV.\n"
    } else {
        append results "\nEvery slot is within 1 mV of its settled value when it is read, at every corner, so the worst error is the high-current offset.\n"
    }
    set slower_steps [lsort -unique $slower_steps]
    if {[llength $slower_steps] == 1} {
        set slower "the $slower_steps one at every corner here"
    } else {
        set slower "which differs between the corners here"
    }
    return [string map [list @SETTLING@ $settling @RESULTS@ $results @TABLE@ $table @SLOWER@ $slower \
        @HOLD@ [format %.1f $hold_spread]] {# Line read-out on the S&H model

This page is generated by make line (scripts/line_readout.tcl). Edit the script, not the page.

The real-number model of the S&H (model/sh_model.sv) reads out a whole line of 384 slots in Icarus (model/line_tb.sv), once with the parameters fitted at each corner. Every channel holds its own level and drives the one 3 pF bus in its slot. The line follows the channel's timing. A cycle is 160 ns, slot k takes cycle 8 + k, and SEL is closed from 10.3 ns into the cycle to its end. A group's MODE rises 4 cycles before its first slot and falls at the end of its last slot. The held levels span 0.5 V to 2.5 V in a fixed-seed pattern, and every eighth slot starts a full-scale step up and back down between neighbouring slots.

The bus is read 25 ps before SEL opens, at the end of each slot. The error is the read-out less the held value, which is the ideal transfer of the S&H. In high-current mode the model settles at the held value plus offset_high_mv, the offset that the transistors show in that mode, so the error less that offset tells you how far a slot is from settling. build/line/CORNER.csv holds every slot (slot, held_v, read_v, error_mv).

## How the parameters are made

Each corner's parameters come from one run of the model bench in the same make run (`signoff sim signoff/channel.toml model --corner CORNER --samples 0`), which simulates the extracted S&H core with the schematic bias and gates at that corner. Its transient repeats the settling bench's bus steps. From the rising and the falling step it takes a slew and an overshoot each, and from the slower step (@SLOWER@), whose ramp is straight, the output-node capacitance that shares charge with the bus at closure. The same transient gives the hold-mode slew of the held outputs before MODE rises, and the high-current offset and mode time of a third channel. Its .ac gives the loop's unity-gain frequency and phase margin in each mode with the gate closed onto the bus, and the bus capacitance.

The bench then runs the model on the same steps and compares the settling time of each direction with that of the transistors (settle_rise_error_pct and settle_fall_error_pct). The model_settling row of the specification judges settle_error_pct, which compares the slower direction of each and must be at most 10%.

## Results

All settling times below come from the model bench at each corner, the transistors' from the extracted S&H core and the model's from its fitted parameters.

@SETTLING@
The line read-out on the model gives:

@RESULTS@
## Limits of the model

The model slews each direction on a straight ramp from the charge-shared level to its peak past the target. The rising step of the transistors is nearly straight, because the closure turns the output transistor off and the output stage's source current charges the bus. On a falling step the closure turns it hard on, so the bus falls fastest just after closure and slows as the Miller node returns. The model's falling bus therefore lies above that of the transistors between closure and the peak, while the peak and the settling time agree. For the same reason the line of the faster step meets the closure off the charge-shared level, so the model takes the output-node capacitance of the slower step for both directions.

The model takes each direction's overshoot from the 2 V step for every step that it slews in that direction, which makes smaller steps settle later than they would on the transistors. In hold mode it has one slew, the lower of the held outputs' two ramps, which differ by at most @HOLD@% here. It does not show the shift of a group's first slot while VBP_SH recovers from the MODE edge (the first-slot row of the mode-cycle bench, under 0.5 mV), nor the kick that the MODE edge gives the held output, because SEL is open while MODE rises. mode_ns is the time after MODE rises until the held output stays within 1 mV of its high-mode level, which is far shorter than the 4 cycles of lead.

## Fitted parameters

@TABLE@}]
}

if {[info exists argv0] && [file tail $argv0] eq "line_readout.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: line_readout.tcl FOLDER CORNER..."
        exit 2
    }
    if {[catch {puts -nonewline [line_readout::page [lindex $argv 0] [lrange $argv 1 end]]} message]} {
        puts stderr "line_readout: error: $message"
        exit 1
    }
}
