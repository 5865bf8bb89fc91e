# Netlist check of a leaf cell
#
# usage: tclsh check_netlist.tcl CELL.sch CELL.sym CELL.spice
# xschem can write a netlist from a schematic that it failed to read, so the
# netlist must carry the symbol's ports and one line for each device of the
# schematic before the build takes it.

lassign $argv schematic symbol netlist
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh check_netlist.tcl CELL.sch CELL.sym CELL.spice"
    exit 2
}

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "check_netlist: cannot read $path"
        exit 1
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc refuse {message} {
    global netlist
    puts stderr "check_netlist: $netlist: $message"
    exit 1
}

set cell [file rootname [file tail $schematic]]

# collect the symbol's pins in order
set pins {}
foreach line [split [slurp $symbol] "\n"] {
    if {[regexp {^B 5 .*\{.*\mname=([^ \}]+)} $line -> name]} {
        lappend pins $name
    }
}
if {[llength $pins] == 0} {
    refuse "$symbol has no pins"
}

# collect the schematic's devices: kit devices and project cells, with the
# prefix that each puts before its name in the netlist
set devices {}
foreach line [split [slurp $schematic] "\n"] {
    if {![regexp {^C \{([^\}]+)\}.*\{(.*)$} $line -> symbol_name attributes]} {
        continue
    }
    if {![string match sg13g2_pr/* $symbol_name]} {
        continue
    }
    if {![regexp {\mname=([^ \}]+)} $attributes -> name]} {
        refuse "device of $symbol_name without a name in $schematic"
    }
    set prefix ""
    regexp {\mspiceprefix=([^ \}]+)} $attributes -> prefix
    lappend devices [string toupper $prefix$name]
}

# read the netlist: the commented subcircuit line, device lines and its end
set ports {}
set lines {}
set ended 0
foreach line [split [string map {"\n+" " "} [slurp $netlist]] "\n"] {
    set line [string trim $line]
    if {[regexp -nocase "^\\*\\*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
        set ports $rest
    } elseif {[string match -nocase "\\*\\*.ends*" $line]} {
        set ended 1
    } elseif {$line ne "" && ![string match {[*.]*} $line]} {
        lappend lines [string toupper [lindex $line 0]]
    }
}

# compare ports, devices and the end of the subcircuit
if {[llength $ports] == 0} {
    refuse "no subcircuit $cell"
}
if {$ports ne $pins} {
    refuse "ports '$ports' differ from the symbol's '$pins'"
}
if {!$ended} {
    refuse "the subcircuit $cell has no end"
}
if {[lsort $lines] ne [lsort $devices]} {
    refuse "devices '[lsort $lines]' differ from the schematic's '[lsort $devices]'"
}
puts "check_netlist: $cell has [llength $pins] ports and [llength $devices] devices"
