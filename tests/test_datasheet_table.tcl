# Datasheet table tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases datasheet]
set work [file join $here .. build tests datasheet]
source [file join $here .. scripts datasheet_table.tcl]
file mkdir $work

# The case configuration includes limits.toml by a path from its own folder,
# as signoff reads paths from the project's root.
cd $cases

proc table_of {values {partial 0}} {
    lindex [datasheet_table $values "the test run" $partial config.toml pending] 0
}

proc row_of {values name {partial 0}} {
    foreach line [split [table_of $values $partial] \n] {
        if {[string match "| $name |*" $line]} {
            return $line
        }
    }
    error "no row $name"
}

test config {corners, then the locked rows ahead of the project's own} -body {
    set config [read_config config.toml]
    list [dict get $config corners] [dict keys [dict get $config rows]]
} -result {{tt ss_cold ff_hot} {settling settling_stretch pm_high hold_current mode_shift_mismatch bias_startup model_settling first_slot mode_window}}

test label {the run label heads the table} -body {
    lindex [split [table_of rising.csv] \n] 0
} -result {Figures from the test run.}

test header {one column for each corner} -body {
    lindex [split [table_of rising.csv] \n] 2
} -result {| Row | Characteristic | Limit | tt | ss_cold | ff_hot | Worst sample | Worst | View |}

test max-rising {a max row whose worst comes last} -body {
    row_of rising.csv settling
} -result {| settling | Settling to 1 mV | at most 120 ns | 31.4 | 42.8 | 58.1 | - | 58.1 at ff_hot | schematic |}

test max-falling {a max row whose worst comes first} -body {
    row_of falling.csv settling
} -result {| settling | Settling to 1 mV | at most 120 ns | 58.1 | 42.8 | 31.4 | - | 58.1 at tt | schematic |}

test min-rising {a min row whose worst comes first} -body {
    row_of rising.csv pm_high
} -result {| pm_high | Phase margin, high-current mode | at least 55 deg | 72.5 | 79.8 | 82.6 | - | 72.5 at tt | schematic |}

test min-falling {a min row whose worst comes last} -body {
    row_of falling.csv pm_high
} -result {| pm_high | Phase margin, high-current mode | at least 55 deg | 82.6 | 79.8 | 72.5 | - | 72.5 at ff_hot | schematic |}

test samples-rising {the worst sample comes last} -body {
    row_of rising.csv mode_shift_mismatch
} -result {| mode_shift_mismatch | Mode-cycle shift over 3 samples | at most 2 mV, 3 samples | - | - | - | 0.0524, sample 3 of 3 | 0.0524 at tt sample 3 | schematic |}

test samples-falling {the worst sample comes first} -body {
    row_of falling.csv mode_shift_mismatch
} -result {| mode_shift_mismatch | Mode-cycle shift over 3 samples | at most 2 mV, 3 samples | - | - | - | 0.0524, sample 1 of 3 | 0.0524 at tt sample 1 | schematic |}

test sweep-rising {each corner gives the worst point of its sweep} -body {
    row_of rising.csv bias_startup
} -result {| bias_startup | Bias start-up after a supply ramp | at most 10 us | 4.9 (ramp_us=100) | 6.1 (ramp_us=100) | 6.6 (ramp_us=100) | - | 6.6 at ff_hot ramp_us=100 | schematic |}

test sweep-falling {the same sweep in the other order} -body {
    row_of falling.csv bias_startup
} -result {| bias_startup | Bias start-up after a supply ramp | at most 10 us | 6.6 (ramp_us=0.1) | 6.1 (ramp_us=0.1) | 4.9 (ramp_us=0.1) | - | 6.6 at tt ramp_us=0.1 | schematic |}

test typical-only {a row held at tt alone, its larger value at ff_hot left out} -body {
    row_of rising.csv hold_current
} -result {| hold_current | Hold current | at most 12 uA, tt only | 9.98 | not held | not held | - | 9.98 at tt | extracted |}

test stretch {a stretch row says so} -body {
    row_of rising.csv settling_stretch
} -result {| settling_stretch | Stretch: the same within 80 ns | at most 80 ns (stretch) | 31.4 | 42.8 | 58.1 | - | 58.1 at ff_hot | schematic |}

test views {a row run on two netlists names both} -body {
    row_of rising.csv first_slot
} -result {| first_slot | First slot of a group | at most 0.5 mV | 0.12 | 0.25 | 0.39 | - | 0.39 at ff_hot | schematic, extracted |}

test pending {a pending row without values stands as pending} -body {
    row_of rising.csv model_settling
} -result {| model_settling | Model against the transistors | at most 10 % | pending | pending | pending | pending | pending | pending |}

test missing-row {a row with no value that is not pending fails} -body {
    table_of missing.csv
} -returnCodes error -result {row pm_high has no value and is not on the pending list}

test partial {a partial table lists the row as not run} -body {
    lassign [datasheet_table missing.csv "the test run" 1 config.toml pending] table missing
    list $missing [row_of missing.csv pm_high 1]
} -result {pm_high {| pm_high | Phase margin, high-current mode | at least 55 deg | not run | not run | not run | not run | not run | not run |}}

foreach {name file message} {
    short-line short_line.csv {short_line.csv line 2 has 4 fields, not 5}
    word-value word_value.csv {word_value.csv line 2 holds the value fast, which does not parse}
    nan-value nan_value.csv {nan_value.csv line 2 holds the value nan, which does not parse}
    bad-where bad_where.csv {bad_where.csv line 2 holds where tt/s3, which does not parse}
    unknown-corner unknown_corner.csv {unknown_corner.csv line 2 holds where sf_hot, which does not parse}
    unknown-row unknown_row.csv {unknown_row.csv line 2 names row settle_time, which no configuration holds}
    wrong-unit wrong_unit.csv {wrong_unit.csv line 2 gives settling in 'us', not 'ns'}
    repeated repeated.csv {repeated.csv line 3 repeats settling at ss_cold}
    bad-header bad_header.csv {bad_header.csv does not begin with the header row,where,value,unit,netlist}
    no-values absent.csv {cannot read absent.csv}
} {
    test $name "a garbled or missing values file fails ($file)" -body {
        table_of $file
    } -returnCodes error -result $message
}

test no-config {a missing configuration fails} -body {
    datasheet_table rising.csv "the test run" 0 absent.toml pending
} -returnCodes error -result {cannot read absent.toml}

test no-pending {a missing pending list fails} -body {
    datasheet_table rising.csv "the test run" 0 config.toml absent
} -returnCodes error -result {cannot read absent}

test no-label {an empty run label fails} -body {
    datasheet_table rising.csv " " 0 config.toml pending
} -returnCodes error -result {no run label}

test replace {the table goes between the markers, the rest stays} -body {
    set document [file join $work document.md]
    file copy -force document.md $document
    replace_table $document "| new | table |"
    read_file $document
} -result "# Test document

Text before the table.

[begin_marker "electrical table"]
| new | table |
[end_marker "electrical table"]

Text after the table.
"

test no-markers {a document without the markers fails} -body {
    set document [file join $work no_markers.md]
    file copy -force no_markers.md $document
    replace_table $document "| new | table |"
} -returnCodes error -match glob -result {*has no pair of table markers}

test plain-numbers {numbers in plain notation, four digits or every digit of a whole number} -body {
    lmap value {49396 49396.4 2.228e-05 0.0006131 351.0 42.81 -3.46 9.99996 0 -0.00001} {number $value}
} -result {49396 49396 0.00002228 0.0006131 351 42.81 -3.46 10 0 -0.00001}

# a whole run: the channel's values and run folders, and one leaf
set run [file join $cases run]

proc run_tables_of {{window 52} {line 434}} {
    global run
    lindex [run_tables [file join $run signoff] "the test run" [file join $run channel.toml] \
        [file join $run pending] [list [file join $run leaf.toml]] $window $line] 0
}

proc line_of {table start} {
    foreach line [split $table \n] {
        if {[string match "| $start |*" $line]} {
            return $line
        }
    }
    error "no line $start"
}

test plain-in-table {a large count and a small figure print in plain notation} -body {
    set table [dict get [run_tables_of] "electrical table"]
    list [line_of $table seq_checks] [line_of $table startup_match]
} -result {{| seq_checks | Checks made | at least 100, tt only | 49396 | not held | not held | - | 49396 at tt | configured |} {| startup_match | Bias current against the operating point | at most 3 % | 0.00002228 | 0.0006131 | 0.0001828 | - | 0.0006131 at ss_cold | configured |}}

test leaf-table {the leaf configuration's rows} -body {
    set table [dict get [run_tables_of] "leaf table"]
    line_of $table bus_gate_c
} -result {| bus_gate_c | Open bus gate at BUS | at most 40 fF | 11.1 | 11.4 | 10.9 | - | 11.4 at ss_cold | configured |}

test two-sided {a row with both limits is worst where it comes closest to either, in both orders} -body {
    set table [dict get [run_tables_of] "leaf table"]
    list [line_of $table injection_low] [line_of $table injection_high]
} -result {{| injection_low | Injected charge, worst below zero | from -2 to 2 fC | 0.19 | -1.5 | 1.2 | - | -1.5 at ss_cold | configured |} {| injection_high | Injected charge, worst above zero | from -2 to 2 fC | 1.5 | -0.4 | -1.2 | - | 1.5 at tt | configured |}}

test results-table {the README's table, tt and the worst of each row, leaves after the channel} -body {
    set table [dict get [run_tables_of] "results table"]
    set lines [split $table \n]
    list [lindex $lines 0] [lindex $lines 2] [line_of $table settling] [line_of $table mode_shift_mismatch] \
        [line_of $table bus_gate_c] [lindex $lines end]
} -result {{Figures from the test run.} {| Row | Characteristic | Limit | tt | Worst | View |} {| settling | Settling to 1 mV | at most 120 ns | 42.81 | 58.07 at ss_cold | configured |} {| mode_shift_mismatch | Mode-cycle shift over 2 samples | at most 2 mV, 2 samples | 0.0592, sample 1 of 2 | 0.0592 at tt sample 1 | configured |} {| bus_gate_c | Open bus gate at BUS | at most 40 fF | 11.1 | 11.4 at ss_cold | configured |} {| injection_high | Injected charge, worst above zero | from -2 to 2 fC | 1.5 | 1.5 at tt | configured |}}

test line-average {hold 10 uA and high 350 uA with MODE high for 52 of 434 cycles} -body {
    set table [dict get [run_tables_of] "line average"]
    list [line_of $table "Average over a line, MODE high for 52 of 434 cycles"] \
        [line_of $table "The average against an op-amp that stays in high-current mode"] \
        [line_of $table "S&H op-amp current in high-current mode (high_current)"]
} -result {{| Average over a line, MODE high for 52 of 434 cycles | 50.74 uA |} {| The average against an op-amp that stays in high-current mode | 14.5 % |} {| S&H op-amp current in high-current mode (high_current) | 350 uA |}}

test line-window {a shorter window lowers the average} -body {
    line_of [dict get [run_tables_of 12 434] "line average"] "Average over a line, MODE high for 12 of 434 cycles"
} -result {| Average over a line, MODE high for 12 of 434 cycles | 19.4 uA |}

test line-no-fit {a window as long as the line fails} -body {
    run_tables_of 434 434
} -returnCodes error -result {a MODE window of 434 cycles in a line of 434 does not fit}

test model-table {each corner's printed figures, the worse direction in both orders} -body {
    set table [dict get [run_tables_of] "model table"]
    list [line_of $table "Rising step, transistors (ns)"] [line_of $table "Worse direction of the two (%)"] \
        [line_of $table "ugf_high_mhz, pm_high_deg"] [line_of $table "offset_high_mv"]
} -result {{| Rising step, transistors (ns) | 42.82 | 58.07 | 31.4 |} {| Worse direction of the two (%) | 1.13 | 1.96 | 1.49 |} {| ugf_high_mhz, pm_high_deg | 33.9, 82.6 | 29.2, 86.1 | 40.9, 79.8 |} {| offset_high_mv | -3.47 | -2.44 | -4.87 |}}

test offset-table {corners and the range over the samples, given in either order} -body {
    set table [dict get [run_tables_of] "offset table"]
    list [lindex [split $table \n] 2] [line_of $table "Read-out against the held value, bias settled (offset_high_mv)"]
} -result {{| Figure | tt | ss_cold | ff_hot | 2 samples at tt |} {| Read-out against the held value, bias settled (offset_high_mv) | -3.46 | -2.44 | -4.85 | -5.12 to -2.76 |}}

test noise-table {the noise parts at tt} -body {
    set table [dict get [run_tables_of] "noise table"]
    list [line_of $table "Total (uV rms)"] [line_of $table "of which 1/f (uV rms)"]
} -result {{| Total (uV rms) | 253.8 |} {| of which 1/f (uV rms) | 102.4 |}}

test missing-figure {a figure that the bench did not print fails} -body {
    figure_table [file join $run signoff channel spec] {bench noise points tt samples 0 caption x figures {x {one out_mv}}} "the test run"
} -returnCodes error -match glob -result {*noise/tt: noise printed no out_mv}

test missing-corner {a corner with no run folder fails} -body {
    figure_table [file join $run signoff channel spec] {bench noise points {tt ff_hot} samples 0 caption x figures {x {one out_uv}}} "the test run"
} -returnCodes error -match glob -result {no run folder *noise/ff_hot}

test missing-samples {a table that asks for samples where none ran fails} -body {
    figure_table [file join $run signoff channel spec] {bench noise points tt samples 1 caption x figures {x {one out_uv}}} "the test run"
} -returnCodes error -match glob -result {no mismatch samples of noise in *}

test missing-leaf {a leaf with no values fails} -body {
    run_tables [file join $run signoff] "the test run" [file join $run channel.toml] [file join $run pending] \
        [list [file join $run leaf.toml] [file join $run absent.toml]] 52 434
} -returnCodes error -match glob -result {cannot read *absent.toml}

test whole-run {one call writes every table into both documents and names the run} -body {
    file copy -force [file join $run datasheet.md] [file join $run readme.md] $work
    set datasheet [file join $work datasheet.md]
    set readme [file join $work readme.md]
    exec tclsh [file join $here .. scripts datasheet_table.tcl] --config [file join $run channel.toml] \
        --pending [file join $run pending] --leaves [file join $run leaf.toml] --window 52 --line 434 \
        [file join $run signoff] "the CI run at commit 0000000" $datasheet $readme 2>@1
    set text [read_file $datasheet]
    list [regexp -all {Figures from the CI run at commit 0000000\.} $text] \
        [regexp -all {Figures printed by the (model|mode_cycle|noise) bench in the CI run at commit 0000000} $text] \
        [string match "*an old table*" $text] [string match "*\nText after the tables.\n" $text] \
        [regexp -all {Figures from the CI run at commit 0000000\.} [read_file $readme]]
} -result {2 3 0 1 1}

test document-without-markers {a document without any markers fails and nothing is written} -body {
    file copy -force [file join $run datasheet.md] $work
    file copy -force no_markers.md [file join $work no_markers.md]
    set before [read_file [file join $work datasheet.md]]
    set status [catch {exec tclsh [file join $here .. scripts datasheet_table.tcl] --config [file join $run channel.toml] \
        --pending [file join $run pending] --leaves [file join $run leaf.toml] --window 52 --line 434 \
        [file join $run signoff] "the test run" [file join $work datasheet.md] [file join $work no_markers.md] 2>@1} message]
    list $status [string match "*no_markers.md has no pair of table markers*" $message] \
        [expr {[read_file [file join $work datasheet.md]] eq $before}]
} -result {1 1 1}

test table-without-document {a table whose markers are in no document fails} -body {
    file copy -force [file join $run readme.md] $work
    catch {exec tclsh [file join $here .. scripts datasheet_table.tcl] --config [file join $run channel.toml] \
        --pending [file join $run pending] --leaves [file join $run leaf.toml] --window 52 --line 434 \
        [file join $run signoff] "the test run" [file join $work readme.md] 2>@1} message
    set message
} -match glob -result {*no document holds the electrical table markers*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
