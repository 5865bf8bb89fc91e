# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases plots]
set work [file join $here .. build tests plots]
source [file join $here .. scripts plot_curves.tcl]
file mkdir $work

proc case {name} {
    file join $::cases $name
}

# write a small file of columns into the work folder
proc columns_file {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test tick-steps {about the asked count of 1, 2 or 5 steps} -body {
    list [plot::tick_step 2.4 4] [plot::tick_step 140 6] [plot::tick_step 0.3 3] [plot::tick_step 12 4]
} -result {0.5 20.0 0.1 5.0}

test ticks {ticks on whole steps inside the range} -body {
    lassign [plot::linear_ticks -10 130 6] ticks step
    list $step [lmap tick $ticks {plot::tick_label $tick $step}]
} -result {20.0 {0 20 40 60 80 100 120}}

test tick-labels {decimals follow the step, no minus zero} -body {
    list [plot::tick_label 0.5 0.5] [plot::tick_label -0.0 0.5] [plot::tick_label 2 1] [plot::tick_label 0.01 0.01]
} -result {0.5 0.0 2 0.01}

test nice-range {a range on whole ticks around the values} -body {
    plot::nice_range {-3.7 -2.4 -5.2} 5
} -result {-5.5 -2.0}

test clip-through {a segment through the box is cut at its edges} -body {
    lmap value [plot::clip {0 0 100 100} -50 50 150 50] {expr {round($value)}}
} -result {0 50 100 50}

test clip-outside {a segment outside the box is dropped} -body {
    plot::clip {0 0 100 100} -50 150 150 150
} -result {}

test clip-inside {a segment inside the box is kept} -body {
    lmap value [plot::clip {0 0 100 100} 10 20 30 40] {expr {round($value)}}
} -result {10 20 30 40}

test crossing {the second rising crossing, falling ones ignored} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 2 2 0 0 4 4 0}
    list [rising_crossing $times $values 1.0 1] [rising_crossing $times $values 1.0 2]
} -result {0.5 4.25}

test no-crossing {a signal that never rises fails} -body {
    rising_crossing {0 1 2} {2 1 0} 1.5
} -returnCodes error -result {no rising crossing 1 of 1.5}

test average {samples inside the window only} -body {
    window_average {0 1 2 3 4} {10 1 2 3 10} 1 3
} -result 2.0

test columns {wrdata columns, comment lines skipped} -body {
    set text "# made-up\n"
    for {set k 0} {$k < 12} {incr k} {
        append text "$k [expr {2 * $k}] $k [expr {-$k}]\n"
    }
    set columns [read_columns [columns_file four.dat $text] 4]
    list [llength $columns] [lindex $columns 1 5] [lindex $columns 3 11]
} -result {4 10 -11}

test columns-ragged {a line with another column count fails} -body {
    set text ""
    for {set k 0} {$k < 12} {incr k} {
        append text "$k [expr {2 * $k}]\n"
    }
    append text "12\n"
    read_columns [columns_file ragged.dat $text] 2
} -returnCodes error -match glob -result {*line 13 has 1 columns, not 2}

test columns-word {a word among the numbers fails} -body {
    set text ""
    for {set k 0} {$k < 12} {incr k} {
        append text "$k [expr {$k == 6 ? "x" : $k}]\n"
    }
    read_columns [columns_file word.dat $text] 2
} -returnCodes error -match glob -result {*line 7 is not numeric}

test columns-missing {a missing data file fails} -body {
    read_columns [case absent.dat]
} -returnCodes error -match glob -result {cannot read *}

test line-csv {every slot of the made-up read-out} -body {
    lassign [read_line_csv [case line_tt.csv]] slots errors
    list [llength $slots] [lindex $slots end] [lindex $errors 0] [lindex $errors 1]
} -result {384 383 -3.750 -3.493}

foreach {name file message} {
    line-header line_header.csv {*line 2 is not the header slot,held_v,read_v,error_mv}
    line-fields line_fields.csv {*line 5 has 3 fields, not 4}
    line-word line_word.csv {*line 4 does not parse}
    line-gap line_gap.csv {*line 5 holds slot 3, expected 2}
    line-short line_short.csv {*holds 3 slots, not 384}
    line-missing absent.csv {cannot read *}
} {
    test $name "a garbled or missing read-out file fails ($file)" -body {
        read_line_csv [case $file]
    } -returnCodes error -match glob -result $message
}

test corner-arguments {an unknown corner or a bare file fails} -body {
    list [catch {corner_files {sf_hot=a.dat}} one] $one [catch {corner_files {a.dat}} two] $two
} -result {1 {unknown corner sf_hot} 1 {expected CORNER=FILE, got a.dat}}

test line-plot {the made-up line read-out draws a small picture} -body {
    set png [file join $work line.png]
    file delete $png
    main [list line $png tt=[case line_tt.csv] ss_cold=[case line_ss_cold.csv] ff_hot=[case line_ff_hot.csv]]
    list [exec identify -format %wx%h $png] [expr {[file size $png] < 100000}]
} -result {640x400 1}

test plot-unknown {an unknown plot fails} -body {
    main [list scatter [file join $work scatter.png] tt=[case line_tt.csv]]
} -returnCodes error -result {unknown plot scatter}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
