#!/usr/bin/env tclsh
# Parallel finger merge

# Magic's netlist of the drawn S&H core holds every finger as its own
# transistor, about 400 of them, which makes a transient about 20 times slower
# than the schematic. Fingers with the same model, nets and size become one
# instance with m, carrying the mean of their junction areas and perimeters,
# so the totals stay exactly Magic's. Every other line is kept as it is.
#
# A merged instance that stands for exactly one transistor of the schematic
# takes that transistor's name, so benches can pick out its noise (the CTIA
# input pair, for one). The schematic is the third argument, or else
# build/netlist/CELL.spice beside the extracted netlist's folder.

proc fail {message} {
    puts stderr "merge_fingers: error: $message"
    exit 1
}

# read a SPICE number with its scale
proc value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number scale]} {
        fail "cannot read the number '$text'"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: merge_fingers.tcl MAGIC_NETLIST MERGED_NETLIST ?SCHEMATIC?"
}
lassign $argv source target schematic
if {[catch {open $source} handle]} {
    fail "cannot read $source"
}
set lines [split [read $handle] "\n"]
close $handle
if {![string match "* extracted by Magic*" [lindex $lines 0]]} {
    fail "$source is not a netlist that Magic extracted"
}

# find the schematic of the cell
if {$schematic eq "" && [regexp -nocase {^\.subckt\s+(\S+)} [lsearch -inline -regexp -nocase $lines {^\.subckt}] -> cell]} {
    set beside [file join [file dirname [file dirname $source]] netlist $cell.spice]
    if {[file exists $beside]} {
        set schematic $beside
    }
}

# group the transistors; the first of each group keeps its place
set output {}
set groups [dict create]
set transistors 0
set ends 0
foreach line $lines {
    if {[string index $line 0] eq "+"} {
        fail "continuation lines are not read: '$line'"
    }
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* $line] || ![regexp -nocase {^sg13_(hv|lv)_[np]mos$} $model]} {
        if {[string match -nocase .ends* $line]} {
            incr ends
        }
        lappend output [list line $line]
        continue
    }

    # read the terminals and parameters
    lassign $words name drain gate source body
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
            fail "$name has the parameter '$word'"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    if {[dict exists $parameters m] || [dict exists $parameters nf] || [dict exists $parameters ng]} {
        fail "$name is already a multiple device"
    }
    incr transistors

    # put the drain before the source in name order, with their junctions
    set ad [value [dict get $parameters ad]]
    set as [value [dict get $parameters as]]
    set pd [value [dict get $parameters pd]]
    set ps [value [dict get $parameters ps]]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
    }

    # group by model, nets, size and any other parameter
    set others [dict remove $parameters ad as pd ps]
    set key [list $model $drain $gate $source $body [value [dict get $parameters w]] \
        [value [dict get $parameters l]] [lsort -stride 2 $others]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 others $others]
        lappend output [list group $key]
    }
    dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    foreach junction {ad as pd ps} {
        dict set groups $key $junction [expr {[dict get $groups $key $junction] + [set $junction]}]
    }
}
if {$transistors == 0 || $ends != 1} {
    fail "$source holds $transistors transistors and $ends subcircuit ends"
}

# key a transistor by model, gate, body, both ends, length and total width
proc device_key {model drain gate source body length width} {
    set ends [lsort [list [string tolower $drain] [string tolower $source]]]
    return [list $model [string tolower $gate] [string tolower $body] $ends \
        [format %.4g $length] [format %.4g $width]]
}

# name each merged instance after the one schematic transistor it stands for
if {$schematic ne ""} {
    if {[catch {open $schematic} handle]} {
        fail "cannot read $schematic"
    }
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set owners [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* $line] || ![regexp -nocase {^sg13_(hv|lv)_[np]mos$} [lindex $words 5]]} {
            continue
        }
        lassign $words name drain gate source body model
        set parameters [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([wlmWLM])=(\S+)$} $word -> key text]} {
                dict set parameters [string tolower $key] [value $text]
            }
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            fail "$schematic: $name has no w or l"
        }
        set key [device_key $model $drain $gate $source $body [dict get $parameters l] \
            [expr {[dict get $parameters w] * [dict get $parameters m]}]]
        dict lappend owners $key $name
    }
    set taken [dict create]
    dict for {key group} $groups {
        dict set taken [string tolower [dict get $group name]] 1
    }
    set renamed 0
    dict for {key group} $groups {
        lassign $key model drain gate source body width length
        set owner_key [device_key $model $drain $gate $source $body $length \
            [expr {$width * [dict get $group count]}]]
        if {![dict exists $owners $owner_key] || [llength [dict get $owners $owner_key]] != 1} {
            continue
        }
        set name [dict get $owners $owner_key]
        if {[dict exists $taken [string tolower $name]]} {
            continue
        }
        dict set taken [string tolower $name] 1
        dict set groups $key name $name
        incr renamed
    }
    puts "merge_fingers: $renamed instances named from $schematic"
}

# write the netlist
set handle [open $target w]
puts $handle "[lindex $lines 0], with parallel fingers merged"
foreach entry [lrange $output 1 end] {
    lassign $entry kind content
    if {$kind eq "line"} {
        puts $handle $content
        continue
    }
    lassign $content model drain gate source body
    set group [dict get $groups $content]
    dict with group {
        set text "$name $drain $gate $source $body $model"
        foreach key {ad as pd ps} {
            append text [format " %s=%.6g" $key [expr {[set $key] / $count}]]
        }
        dict for {key text_value} $others {
            append text " $key=$text_value"
        }
        append text " m=$count"
    }
    puts $handle $text
}
close $handle
puts "merge_fingers: $transistors transistors into [dict size $groups] instances in $target"
