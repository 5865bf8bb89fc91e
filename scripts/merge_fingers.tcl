#!/usr/bin/env tclsh
# Parallel finger merge

# Magic's netlist of the drawn S&H core holds every finger as its own
# transistor, about 400 of them, which makes a transient about 20 times slower
# than the schematic. Fingers with the same model, nets and size become one
# instance with m, carrying the mean of their junction areas and perimeters,
# so the totals stay exactly Magic's. Every other line is kept as it is.
#
# Magic leaves the body of each poly resistor as a net that only capacitors
# reach, tied to ground through Rfloat of 1e15 Ohm. That 1e-15 S lies below
# ngspice's absolute pivot tolerance, and the sparse solver then orders the
# matrix with several times the fill-in. Each body is folded into its own
# resistor, found by its coupling to the resistor's two ends: half of each of
# its capacitors goes to each end, and the Rfloat tie is dropped. A half that
# lands on the net it came from stays as a capacitor from that net to itself,
# which carries no current, so the capacitance totals stay Magic's.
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

# read a line other than a transistor
proc read_line {line} {
    global resistors
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index $line 0] in {* .}} {
        return [list line $line]
    }
    switch -nocase -- [string index $line 0] {
        c {
            if {[llength $words] != 4} {
                fail "cannot read the capacitor '$line'"
            }
            lassign $words name first second text
            return [list capacitor [list $name $first $second [value $text]] $line]
        }
        r {
            if {[llength $words] != 4} {
                fail "cannot read the resistor '$line'"
            }
            lassign $words name first second text
            value $text
            if {[string match -nocase rfloat* $name]} {
                if {$second ne "0"} {
                    fail "$name ties $first to $second, not to ground"
                }
                return [list float $first]
            }
            return [list line $line]
        }
        x {
            if {[regexp -nocase {^r(ppd|high|sil)$} [lindex $words 4]]} {
                lappend resistors [lrange $words 0 3]
            }
            return [list line $line]
        }
    }
    fail "cannot read the line '$line'"
}

# group the transistors; the first of each group keeps its place
set output {}
set groups [dict create]
set resistors {}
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
        lappend output [read_line $line]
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

# find the floating bodies
set bodies [dict create]
foreach entry $output {
    lassign $entry kind content
    if {$kind eq "float"} {
        if {[dict exists $bodies [string tolower $content]]} {
            fail "$content is tied to ground twice"
        }
        dict set bodies [string tolower $content] $content
    }
}

# check that only capacitors reach a body
foreach entry $output {
    lassign $entry kind content
    switch -- $kind {
        line {
            if {[string index $content 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $content]
            set nets [lrange $words 1 end]
            set device [lindex $words 0]
        }
        group {
            set nets [lrange $content 1 4]
            set device [dict get $groups $content name]
        }
        default {
            continue
        }
    }
    foreach net $nets {
        if {[dict exists $bodies [string tolower $net]]} {
            fail "the floating net $net is reached by $device, not by capacitors alone"
        }
    }
}

# add up each body's coupling to the nets around it
set coupling [dict create]
foreach entry $output {
    lassign $entry kind content
    if {$kind ne "capacitor"} {
        continue
    }
    lassign $content name first second capacitance
    foreach {body other} [list $first $second $second $first] {
        set body [string tolower $body]
        set other [string tolower $other]
        if {[dict exists $bodies $body] && ![dict exists $bodies $other]} {
            set sum 0.0
            if {[dict exists $coupling $body,$other]} {
                set sum [dict get $coupling $body,$other]
            }
            dict set coupling $body,$other [expr {$sum + $capacitance}]
        }
    }
}

# match bodies to resistors one to one, strongest coupling first. A candidate
# couples to both ends, and coupling through the resistor's own bulk net is
# left out of its score, because every body couples to the substrate below it.
set candidates {}
dict for {body net} $bodies {
    foreach resistor $resistors {
        lassign $resistor name first second bulk
        set score 0.0
        foreach end [list $first $second] {
            set key $body,[string tolower $end]
            if {![dict exists $coupling $key]} {
                set score ""
                break
            }
            if {![string equal -nocase $end $bulk]} {
                set score [expr {$score + [dict get $coupling $key]}]
            }
        }
        if {$score ne ""} {
            lappend candidates [list $score $body $name [list $first $second]]
        }
    }
}
set folds [dict create]
set taken [dict create]
set candidates [lsort -real -decreasing -index 0 $candidates]
foreach candidate $candidates {
    lassign $candidate score body name pair
    if {[dict exists $folds $body] || [dict exists $taken $name]} {
        continue
    }
    foreach other $candidates {
        lassign $other other_score other_body other_name
        if {$other_score == $score && $other_name eq $name && $other_body ne $body
                && ![dict exists $folds $other_body]} {
            fail "the floating nets [dict get $bodies $body] and [dict get $bodies $other_body] lie beside $name alike"
        }
    }
    dict set folds $body $pair
    dict set taken $name 1
}
dict for {body net} $bodies {
    if {![dict exists $folds $body]} {
        fail "the floating net $net has no resistor beside it"
    }
}

# split a capacitor at each folded body, half to each end of its resistor
proc fold_capacitor {capacitor} {
    global folds
    set parts [list $capacitor]
    foreach side {1 2} {
        set next {}
        foreach part $parts {
            set net [string tolower [lindex $part $side]]
            if {![dict exists $folds $net]} {
                lappend next $part
                continue
            }
            lassign $part name first second capacitance
            foreach end [dict get $folds $net] suffix {a b} {
                lappend next [lreplace [list $name$suffix $first $second [expr {$capacitance / 2}]] $side $side $end]
            }
        }
        set parts $next
    }
    return $parts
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
set split 0
if {[dict size $folds] > 0} {
    puts $handle "[lindex $lines 0], with parallel fingers merged and resistor bodies folded"
} else {
    puts $handle "[lindex $lines 0], with parallel fingers merged"
}
foreach entry [lrange $output 1 end] {
    lassign $entry kind content
    switch -- $kind {
        line {
            puts $handle $content
            continue
        }
        float {
            continue
        }
        capacitor {
            set parts [fold_capacitor $content]
            if {[llength $parts] == 1} {
                puts $handle [lindex $entry 2]
                continue
            }
            incr split
            foreach part $parts {
                puts $handle [format "%s %s %s %.8g" {*}$part]
            }
            continue
        }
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
if {[dict size $folds] > 0} {
    puts "merge_fingers: resistor bodies folded: [dict size $folds], capacitors split: $split"
}
puts "merge_fingers: $transistors transistors into [dict size $groups] instances in $target"
