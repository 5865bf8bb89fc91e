#!/usr/bin/env tclsh
# Self-contained channel netlist

proc fail {message} {
    puts stderr "channel_netlist: error: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    return $lines
}

# take the one subcircuit of a leaf netlist, with xschem's commented top cell restored
proc leaf_cell {path} {
    set lines [read_lines $path]
    set cell {}
    set inside 0
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\*\*(\.subckt\s.*)$} $line -> restored]} {
            set line $restored
        } elseif {[regexp -nocase {^\*\*\.ends\s*$} $line]} {
            set line .ends
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$inside} {
                fail "$path: .subckt $name inside another subcircuit"
            }
            set inside 1
            lappend names $name
        }
        if {$inside} {
            lappend cell $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[string trim $line] ne "" && ![string match {\**} $line] && ![regexp -nocase {^\.end\s*$} $line]} {
            fail "$path: line outside the subcircuit: '$line'"
        }
    }
    if {[llength $names] != 1 || $inside} {
        fail "$path holds [llength $names] complete subcircuits, not one"
    }
    return [list [lindex $names 0] [lindex $lines 0] $cell]
}

# copy a SPICE level with its includes in place
proc level {path {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} {
        fail "$path includes itself"
    }
    lappend seen $path
    set text {}
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            lappend text "* $name"
            lappend text {*}[level $included $seen]
            continue
        }
        if {[regexp -nocase {^\.(lib|include|control|end)\M} $line]} {
            fail "$path: '$line' has no place in a netlist for a user's bench"
        }
        lappend text $line
    }
    return $text
}

if {[llength $argv] < 3} {
    fail "usage: channel_netlist.tcl OUTPUT TOP_LEVEL LEAF_NETLIST..."
}
set leaves [lassign $argv target top]
set kit_models [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice models]
if {![file isdirectory $kit_models]} {
    fail "no kit models in $kit_models: set PDK_ROOT to the folder that holds ihp-sg13g2"
}

# gather the leaves and the levels above them
set output [list \
    "* Column readout channel, every drawn leaf as extracted" \
    "* Include this file after the kit's models." \
    ""]
set defined [dict create]
foreach path $leaves {
    lassign [leaf_cell $path] name title cell
    if {[dict exists $defined [string tolower $name]]} {
        fail "$name is given twice"
    }
    dict set defined [string tolower $name] $path
    puts "channel_netlist: $name from $path"
    if {![string match "* extracted by Magic*" $title]} {
        set title "* $name, schematic"
    }
    lappend output $title {*}$cell ""
}
set above [level $top]
lappend output {*}$above

# check that every called subcircuit is here or in the kit
set joined {}
foreach line $output {
    if {[string index $line 0] eq "+"} {
        lset joined end "[lindex $joined end] [string range $line 1 end]"
    } else {
        lappend joined $line
    }
}
foreach line $joined {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        dict set defined [string tolower $name] $top
    }
}
set kit_cells [dict create]
foreach library [glob -nocomplain -directory $kit_models *.lib] {
    foreach line [read_lines $library] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            dict set kit_cells [string tolower $name] 1
        }
    }
}
set called [dict create]
foreach line $joined {
    if {![string match -nocase x* $line]} {
        continue
    }
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend words $word
    }
    set name [string tolower [lindex $words end]]
    if {[llength $words] < 2} {
        fail "cannot read the instance '$line'"
    }
    if {[dict exists $defined $name] || [dict exists $called $name]} {
        continue
    }
    if {![dict exists $kit_cells $name]} {
        fail "[lindex $words 0] calls $name, which neither this netlist nor the kit's models define"
    }
    dict set called $name 1
}
puts "channel_netlist: kit cells called: [lsort [dict keys $called]]"

# write it in one go
set handle [open $target.new w]
puts $handle [join $output "\n"]
close $handle
file rename -force $target.new $target
puts "channel_netlist: wrote $target ([llength $output] lines)"
