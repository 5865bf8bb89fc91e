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

test verdicts {a row judged at tt only is not judged at the other corners, whatever its value} -body {
    verdicts [case verdicts.toml] [case verdicts.csv]
} -result {{row ctia_current at tt: 26.58 uA, met (at most 28 uA, tt only)} {row ctia_current at ss_cold: 19.9 uA, not judged, the row is judged at tt only} {row ctia_current at ff_hot: 36 uA, not judged, the row is judged at tt only} {row ctia_inl at tt: 0.002819 %, met (at most 0.1 %)} {row ctia_inl at ss_cold: 0.1204 %, missed (at most 0.1 %)} {row ctia_inl at ff_hot: 0.00521 %, met (at most 0.1 %)} {row ctia_pm at tt: 70.04 deg, met (at least 55 deg)} {row ctia_pm at ss_cold: 54.2 deg, missed (at least 55 deg)} {row ctia_pm at ff_hot: 66.25 deg, met (at least 55 deg)} {row injection at tt: 0.19 fC, met (from -2 to 2 fC)} {row injection at ss_cold: -2.5 fC, missed (from -2 to 2 fC)} {row injection at ff_hot: 2.1 fC, missed (from -2 to 2 fC)}}

foreach {name file message} {
    verdicts-short verdicts_short.csv {*line 2 has 4 fields, not 5}
    verdicts-corner verdicts_corner.csv {*line 2 holds where sf_hot, which does not parse}
    verdicts-empty verdicts_empty.csv {*holds no values}
    verdicts-missing absent.csv {cannot read *}
} {
    test $name "a garbled, empty or missing values file fails ($file)" -body {
        verdicts [case verdicts.toml] [case $file]
    } -returnCodes error -match glob -result $message
}

test verdicts-command {the verdicts print through main with the plots prefix} -body {
    exec tclsh [file join $here .. scripts plot_curves.tcl] verdicts [case verdicts.toml] [case verdicts.csv] 2>@1
} -match glob -result {plots: row ctia_current at tt: 26.58 uA, met*plots: row ctia_current at ff_hot: 36 uA, not judged, the row is judged at tt only*}

# Layout pictures: a small cell drawn here with KLayout, its pins crowded at
# the bottom edge, a rail across the left edge and one pin inside.
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set picture_script [file join $here .. scripts plot_layout.py]

proc small_layout {path labels} {
    set script {
import sys
import klayout.db as db
path, labels = sys.argv[1], sys.argv[2] == "1"
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("pins")
metal1, metal3, metal4 = layout.layer(8, 0), layout.layer(30, 0), layout.layer(50, 0)
cell.shapes(metal1).insert(db.DBox(0, 0, 20, 10))
cell.shapes(metal4).insert(db.DBox(0, 1, 20, 2))
for x in (9, 9.5, 10):
    cell.shapes(metal3).insert(db.DBox(x - 0.1, 0, x + 0.1, 3))
cell.shapes(metal3).insert(db.DBox(14.5, 5.5, 15.5, 6.5))
if labels:
    cell.shapes(layout.layer(50, 25)).insert(db.DText("VSS", db.DTrans(db.DVector(10, 1.5))))
    for name, x in (("SEL", 9), ("SEL_B", 9.5), ("MODE_B", 10)):
        cell.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, 0.1))))
    cell.shapes(layout.layer(30, 25)).insert(db.DText("OUT", db.DTrans(db.DVector(15, 6))))
layout.write(path)
}
    exec $::python -c $script $path $labels
}

# label boxes and the outline, in pixels, from the script's report
proc picture_boxes {output} {
    set labels {}
    set outline {}
    foreach line [split $output \n] {
        if {[regexp {^plot_layout: label (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> name edge left top right bottom]} {
            dict set labels $name [list $edge $left $top $right $bottom]
        } elseif {[regexp {^plot_layout: outline (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> left top right bottom]} {
            set outline [list $left $top $right $bottom]
        }
    }
    return [list $labels $outline]
}

proc boxes_meet {a b} {
    lassign $a left top right bottom
    lassign $b other_left other_top other_right other_bottom
    expr {$left < $other_right && $other_left < $right && $top < $other_bottom && $other_top < $bottom}
}

test layout-picture {labels outside the outline, apart from each other, in a small picture} -body {
    set gds [file join $work pins.gds]
    set png [file join $work pins.png]
    file delete $png
    small_layout $gds 1
    set output [exec $python $picture_script $gds pins $png 400 2>@1]
    lassign [picture_boxes $output] labels outline
    lassign [exec identify -format "%w %h" $png] width height
    set edges [dict map {name box} $labels {lindex $box 0}]
    set outside 1
    set inside 1
    dict for {name box} $labels {
        if {[boxes_meet [lrange $box 1 end] $outline]} {
            set outside 0
        }
        lassign [lrange $box 1 end] left top right bottom
        if {$left < 0 || $top < 0 || $right > $width || $bottom > $height} {
            set inside 0
        }
    }
    set apart 1
    set names [dict keys $labels]
    foreach a $names {
        foreach b $names {
            if {$a ne $b && [boxes_meet [lrange [dict get $labels $a] 1 end] [lrange [dict get $labels $b] 1 end]]} {
                set apart 0
            }
        }
    }
    list $edges $outside $apart $inside [expr {$width >= 400 && $height >= 200}] [expr {[file size $png] < 300000}]
} -result {{VSS left SEL bottom SEL_B bottom MODE_B bottom OUT top} 1 1 1 1 1}

test layout-bottom-order {pins crowded at an edge keep their order} -body {
    lassign [picture_boxes [exec $python $picture_script [file join $work pins.gds] pins [file join $work pins.png] 400 2>@1]] labels
    set lefts [lmap name {SEL SEL_B MODE_B} {lindex [dict get $labels $name] 1}]
    expr {[lindex $lefts 0] < [lindex $lefts 1] && [lindex $lefts 1] < [lindex $lefts 2]}
} -result 1

test layout-no-labels {a cell without pin labels fails} -body {
    set gds [file join $work bare.gds]
    small_layout $gds 0
    exec $python $picture_script $gds pins [file join $work bare.png] 400 2>@1
} -returnCodes error -match glob -result {*pins has no pin labels*}

test layout-no-cell {a cell that the layout does not hold fails} -body {
    exec $python $picture_script [file join $work pins.gds] other [file join $work other.png] 400 2>@1
} -returnCodes error -match glob -result {*holds no cell other*}

test layout-no-file {a missing layout fails} -body {
    exec $python $picture_script [file join $work absent.gds] pins [file join $work absent.png] 400 2>@1
} -returnCodes error -match glob -result {*no layout *absent.gds*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
