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

$begin_marker
| new | table |
$end_marker

Text after the table.
"

test no-markers {a document without the markers fails} -body {
    set document [file join $work no_markers.md]
    file copy -force no_markers.md $document
    replace_table $document "| new | table |"
} -returnCodes error -match glob -result {*has no pair of table markers}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
