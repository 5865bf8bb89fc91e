# Transmission gate

source layout/draw.tcl

# start a fresh cell with fixed generated names
random seed 1
drc off
load tgate -force
box values 0 0 0 0

# Closing across the 2 pF Cint passes about 0.5 mA for a few nanoseconds.
# The average is microamps, far inside the current density rule of "SG13G2
# Process Specification", section 2.15.

# NMOS row
# Neighbours share a side of their substrate ring, which only the pass
# device contacts, so no two contact rows overlap. Each dummy has both
# terminals on its own side's node.
puts "tgate: NMOS row"
set nmos_pitch 1.85
set mn_y 0.0
fet mnda sg13_hv_nmos 0 $mn_y 0.5 0.45 1 1 grc 0
fet mn sg13_hv_nmos $nmos_pitch $mn_y 1 0.45 1 1
fet mndb sg13_hv_nmos [expr {2 * $nmos_pitch}] $mn_y 0.5 0.45 1 1 glc 0

# PMOS row, centred over the NMOS row
puts "tgate: PMOS row"
set pmos_pitch 1.8
set mp_x 0.075
set mp_y 3.75
fet mpda sg13_hv_pmos $mp_x $mp_y 1 0.4 1 1 grc 0
fet mp sg13_hv_pmos [expr {$mp_x + $pmos_pitch}] $mp_y 2 0.4 1 1
fet mpdb sg13_hv_pmos [expr {$mp_x + 2 * $pmos_pitch}] $mp_y 1 0.4 1 1 glc 0

# strip and gate centres of the k-th device in a row
set nmos_row {mnda mn mndb}
set pmos_row {mpda mp mpdb}
proc nmos_left {k} { return [strip_x [lindex $::nmos_row $k] 0] }
proc nmos_right {k} { return [strip_x [lindex $::nmos_row $k] 1] }
proc nmos_gate {k} { return [gate_x [lindex $::nmos_row $k] 0] }
proc pmos_left {k} { return [strip_x [lindex $::pmos_row $k] 0] }
proc pmos_right {k} { return [strip_x [lindex $::pmos_row $k] 1] }
proc pmos_gate {k} { return [gate_x [lindex $::pmos_row $k] 0] }

# widen every gate contact for the metal area rule
foreach name [concat $nmos_row $pmos_row] {
    gate_pads $name
}

# A and B
# Each row carries A and B on one m2 line, split under the pass device, and
# m3 risers join the rows at the outer strips.
puts "tgate: A and B"
set a_x 0.55
set b_x 5.0
foreach y0 [list $mn_y $mp_y] left {nmos_left pmos_left} right {nmos_right pmos_right} {
    set y [expr {$y0 + 0.84}]
    hwire m2 $y [expr {$a_x - 0.15}] [expr {[$left 1] + 0.15}]
    hwire m2 $y [expr {[$right 1] - 0.15}] [expr {$b_x + 0.15}]
    foreach x [list [$left 0] [$right 0] [$left 1]] {
        via1 $x $y
    }
    foreach x [list [$right 1] [$left 2] [$right 2]] {
        via1 $x $y
    }
    via2 $a_x $y
    via2 $b_x $y
}
vwire m3 $a_x [expr {$mn_y + 0.69}] [expr {$mp_y + 0.99}] 0.3
vwire m3 $b_x [expr {$mn_y + 0.69}] [expr {$mp_y + 0.99}] 0.3

# CK: MN from its top contact, the PMOS dummies from their bottom ones
puts "tgate: clocks"
set ck_y [gate_y mp 0 low]
set centre [nmos_gate 1]
via1 $centre [gate_y mn 0 high] h
vwire m2 $centre [expr {$mn_y + 1.71}] $ck_y
hwire m2 $ck_y [expr {[pmos_gate 0] - 0.15}] [expr {[pmos_gate 2] + 0.15}]
via1 [pmos_gate 0] $ck_y h
via1 [pmos_gate 2] $ck_y h

# CK_B: the NMOS dummies from below, MP from above, joined by an m3 riser
set ckb_y [gate_y mn 0 low]
set ckb_top [gate_y mp 0 high]
hwire m2 $ckb_y [expr {[nmos_gate 0] - 0.15}] [expr {[nmos_gate 2] + 0.15}]
via1 [nmos_gate 0] $ckb_y h
via1 [nmos_gate 2] $ckb_y h
via1 [pmos_gate 1] $ckb_top h
via2 $centre $ckb_y
via2 $centre $ckb_top
pad m2 $centre $ckb_top 0.6 0.3
vwire m3 $centre [expr {$ckb_y - 0.15}] [expr {$ckb_top + 0.15}]

# label the ports
pin A m3 [expr {$a_x - 0.15}] [expr {$mn_y + 1.5}] [expr {$a_x + 0.15}] [expr {$mn_y + 2.5}]
pin B m3 [expr {$b_x - 0.15}] [expr {$mn_y + 1.5}] [expr {$b_x + 0.15}] [expr {$mn_y + 2.5}]
pin CK m2 [expr {[pmos_gate 0] - 0.15}] [expr {$ck_y - 0.1}] [expr {[pmos_gate 0] + 0.15}] [expr {$ck_y + 0.1}]
pin CK_B m3 [expr {$centre - 0.1}] [expr {$mn_y + 2.5}] [expr {$centre + 0.1}] [expr {$mn_y + 3.0}]
pin VSS m1 0.5 [expr {$mn_y - 0.08}] 1.5 [expr {$mn_y + 0.08}]
set ring_top [lindex [ring mp] 3]
pin VDD m1 [expr {$mp_x + $pmos_pitch + 0.3}] [expr {$ring_top - 0.08}] [expr {$mp_x + $pmos_pitch + 1.5}] [expr {$ring_top + 0.08}]

# fix the outline half a spacing rule beyond every shape
lassign [fix_outline 0.5] x1 y1 x2 y2

write_views tgate
puts [format "tgate: wrote build/layout/tgate.gds, %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
