# S&H op-amp core

source layout/draw.tcl

# fix the seed, so the generated cells keep their names from run to run
random seed 1
drc off
load sh_amp -force
box values 0 0 0 0

# size the cell in um from its lower left corner, BUS on the bottom edge
set cell_width 70.0
set cell_height 118.5

# Current density
# Wires and cuts that carry the high-mode currents (280 uA to 350 uA) follow
# SG13G2 Process Specification, section 2.15 Maximum Current Densities:
# Metal2 to Metal5 carry 0.6 mA up to 0.3 um wide and 2 mA/um above, and a
# Via1 to Via4 cut 0.4 mA. Every such joint has two cuts, and every such wire
# is 0.4 um wide or more, or fed from both ends.

# Abutment at the pitch
# Only VDD, VSS and INP reach the left and right edges, each at one height, so
# a neighbour in either orientation joins these lines and nothing else. Every
# other shape stays at least 0.3 um inside those edges.

# run the rails across the full width
set vss_rail {2.5 6.5}
set vdd_rail {115.0 118.0}
rect m4 0 [lindex $vss_rail 0] $cell_width [lindex $vss_rail 1]
rect m4 0 [lindex $vdd_rail 0] $cell_width [lindex $vdd_rail 1]
pin VSS m4 0 [lindex $vss_rail 0] $cell_width [lindex $vss_rail 1]
pin VDD m4 0 [lindex $vdd_rail 0] $cell_width [lindex $vdd_rail 1]

# drop a VDD spine beside the unit array, and a strap to the bus gate's well
set spine {0.3 2.7}
rect m4 [lindex $spine 0] 7.1 [lindex $spine 1] [lindex $vdd_rail 1]
hwire m4 7.4 [lindex $spine 0] 56.7 0.6

# drop two stacked m2 to m4 cuts side by side
proc stack24_double {x y} {
    stack24 $x $y
    stack24 [expr {$x + 0.66}] $y
    foreach layer {m2 m3 m4} {
        pad $layer [expr {$x + 0.33}] $y 1.06 0.40
    }
}

# drop two via2 cuts one above the other where a wide m2 leg meets an m3 trunk
proc via2_double {x y} {
    pad m2 $x $y 0.40 0.70
    pad m3 $x $y 0.40 0.70
    foreach dy {-0.23 0.23} {
        pad via2 $x [expr {$y + $dy}] 0.20 0.20
    }
}

# place the m3 trunks beside the unit array
set trunk(TAIL_SW) 43.0
set trunk(OUT_SW) 44.0
set trunk(OUT) 45.0
set trunk(TAIL) 46.0

# Mirror and stage-2 driver
# One row of 2u/0.5u NMOS fingers: a dummy at each end, eight M5 fingers on
# each side, and in the middle M3 (A) and M4 (B) as ABBA, which puts both on
# the row's centre. A drains face the outside, each shared with a dummy (MD)
# whose gate is on VSS, so both halves see the same neighbours. M5 runs at the
# mirror's current density.
puts "sh_amp: mirror and stage-2 driver"
set mirror_x 10.0
set mirror_y 3.0
fet mirror sg13_hv_nmos $mirror_x $mirror_y 2 0.5 24 1
set mirror_drains [dict create 2 OUT 4 OUT 6 OUT 8 OUT 10 ND 12 N1 14 ND 16 OUT 18 OUT 20 OUT 22 OUT]
set mirror_sources {0 1 3 5 7 9 11 13 15 17 19 21 23 24}
set m5_gates {1 2 3 4 5 6 7 8 15 16 17 18 19 20 21 22}
set mirror_gates {10 11 12 13}
set inner_dummies {9 14}
set mirror_track(VSS) [expr {$mirror_y + 0.87}]
set mirror_track(OUT) [expr {$mirror_y + 1.28}]
set mirror_track(ND) [expr {$mirror_y + 1.69}]
set mirror_track(N1) [expr {$mirror_y + 2.10}]
set mirror_gate_low [gate_y mirror 0 low]
set mirror_gate_high [gate_y mirror 0 high]
set mirror_right [lindex [ring mirror] 2]

# run the drain tracks
hwire m2 $mirror_track(VSS) 7.7 [expr {$mirror_right + 1.18}]
hwire m2 $mirror_track(OUT) 11.05 [expr {$trunk(OUT) + 0.2}]
hwire m2 $mirror_track(ND) [strip_x mirror 10] 26.15
hwire m2 $mirror_track(N1) [strip_x mirror 12] 27.15
via1 $mirror_x $mirror_track(VSS)

# take stage 2's VSS down to the rail at both ends of the row
stack24_double 7.9 $mirror_track(VSS)
rect m2 [expr {$mirror_right + 0.68}] 3.0 [expr {$mirror_right + 1.18}] $mirror_track(VSS)
stack24_double [expr {$mirror_right + 0.32}] 3.1

# feed the OUT track from both ends, the left end by a return under the row
via2_double $trunk(OUT) $mirror_track(OUT)
via2 11.25 $mirror_track(OUT)
via2 11.77 $mirror_track(OUT)
rect m3 11.15 1.0 11.87 [expr {$mirror_track(OUT) + 0.15}]
rect m3 11.15 1.0 [expr {$trunk(OUT) + 0.2}] 1.4

# contact the sources and drains
foreach k $mirror_sources {
    via1 [strip_x mirror $k] $mirror_track(VSS)
}
dict for {k net} $mirror_drains {
    via1 [strip_x mirror $k] $mirror_track($net)
}

# wire M3 and M4 from the top gate contacts to ND
hwire m2 $mirror_gate_high [expr {[gate_x mirror 10] - 0.15}] 26.15
foreach f $mirror_gates {
    via1 [gate_x mirror $f] $mirror_gate_high h
}

# wire M5 from the bottom gate contacts, bridging the quad on Metal3
set left_end [gate_x mirror [lindex $m5_gates 7]]
set right_start [gate_x mirror [lindex $m5_gates 8]]
hwire m2 $mirror_gate_low [expr {[gate_x mirror 1] - 0.15}] [expr {$left_end + 0.15}]
hwire m2 $mirror_gate_low [expr {$right_start - 0.15}] [expr {[gate_x mirror 22] + 0.15}]
foreach f $m5_gates {
    via1 [gate_x mirror $f] $mirror_gate_low h
}
via2 $left_end $mirror_gate_low
via2 $right_start $mirror_gate_low
hwire m3 $mirror_gate_low [expr {$left_end - 0.1}] [expr {$right_start + 0.1}]

# tie the inner dummies' gates down to the VSS track
foreach f $inner_dummies {
    set gate [gate_x mirror $f]
    via1 $gate $mirror_gate_low h
    rect m2 [expr {$gate - 0.15}] [expr {$mirror_gate_low - 0.1}] [expr {$gate + 0.15}] $mirror_track(VSS)
}

# widen every gate contact for the metal area rule
gate_pads mirror

# tie the end dummies' gates to their outer sources
foreach {f k} {0 0 23 24} {
    set gate [gate_x mirror $f]
    set strip [strip_x mirror $k]
    rect m1 [expr {min($gate - 0.23, $strip - 0.13)}] [expr {$mirror_gate_low - 0.1}] \
        [expr {max($gate + 0.23, $strip + 0.13)}] [expr {$mirror_gate_low + 0.1}]
    rect m1 [expr {$strip - 0.13}] [expr {$mirror_gate_low - 0.08}] [expr {$strip + 0.13}] [expr {$mirror_y + 0.7}]
}

# Input pair
# Two rows of 3u/0.5u PMOS fingers in one n-well tied to TAIL, ABBA over BAAB
# with a dummy at each end of both rows. A is M1 (INN, drain ND), B is M2.
puts "sh_amp: input pair"
set pair_x 16.0
set pair_y 14.0
fet pair sg13_hv_pmos $pair_x $pair_y 3 0.5 10 2
set pair_rows [list \
    [dict create row 0 drains {ND N1 N1 ND} a_gates {1 2 7 8} b_gates {3 4 5 6} \
         a_side high b_side low \
         track [dict create TAIL 1.0 ND 1.7 N1 2.4]] \
    [dict create row 1 drains {N1 ND ND N1} a_gates {3 4 5 6} b_gates {1 2 7 8} \
         a_side low b_side high \
         track [dict create N1 5.7 ND 6.4 TAIL 7.1]]]

# run INP across the cell below the pair and again above it, and INN between its rows
set inp_low [gate_y pair 0 low]
set inp_high [gate_y pair 1 high]
set inn_low [gate_y pair 0 high]
set inn_high [gate_y pair 1 low]
set inn_mid [expr {($inn_low + $inn_high) / 2.0}]
hwire m2 $inp_low 0 $cell_width
hwire m2 $inp_high 14.35 [expr {[gate_x pair 8] + 0.15}]
rect m2 [expr {[gate_x pair 1] - 0.15}] [expr {$inn_low - 0.15}] [expr {[gate_x pair 8] + 0.15}] [expr {$inn_high + 0.15}]
hwire m2 $inn_mid 1.0 [expr {[gate_x pair 1] - 0.1}] 0.3
vwire m3 14.5 [expr {$inp_low - 0.15}] [expr {$inp_high + 0.15}]
via2 14.5 $inp_low
via2 14.5 $inp_high
pin INP m2 0 [expr {$inp_low - 0.1}] $cell_width [expr {$inp_low + 0.1}]
pin INN m2 1.0 [expr {$inn_mid - 0.15}] 2.0 [expr {$inn_mid + 0.15}]

# widen every gate contact for the metal area rule
gate_pads pair

foreach row_wiring $pair_rows {
    dict with row_wiring {}
    set ends [dict create TAIL [expr {$trunk(TAIL) + 0.15}] ND 26.15 N1 27.15]
    dict for {net y} $track {
        set y [expr {$pair_y + $y}]
        set start [expr {$net eq "TAIL" ? $pair_x - 0.15 : [strip_x pair 2] - 0.15}]
        hwire m2 $y $start [dict get $ends $net]
    }

    # contact the sources, well tie and drains
    set tail_y [expr {$pair_y + [dict get $track TAIL]}]
    foreach k {0 1 3 5 7 9 10} {
        via1 [strip_x pair $k] $tail_y
    }
    via1 $pair_x $tail_y
    via2 $trunk(TAIL) $tail_y
    foreach net $drains k {2 4 6 8} {
        via1 [strip_x pair $k] [expr {$pair_y + [dict get $track $net]}]
    }
    via2 26.0 [expr {$pair_y + [dict get $track ND]}]
    via2 27.0 [expr {$pair_y + [dict get $track N1]}]

    # wire the gates
    foreach f $a_gates {
        via1 [gate_x pair $f] [gate_y pair $row $a_side] h
    }
    foreach f $b_gates {
        via1 [gate_x pair $f] [gate_y pair $row $b_side] h
    }

    # tie the end dummies' gates to their outer sources, on B's side
    set contact [gate_y pair $row $b_side]
    set strip_end [expr {$b_side eq "low" ? [strip_low pair $row] + 0.14 : [strip_high pair $row] - 0.12}]
    foreach {f k} {0 0 9 10} {
        set gate [gate_x pair $f]
        set strip [strip_x pair $k]
        rect m1 [expr {min($gate - 0.23, $strip - 0.13)}] [expr {$contact - 0.1}] \
            [expr {max($gate + 0.23, $strip + 0.13)}] [expr {$contact + 0.1}]
        vwire m1 $strip $contact $strip_end 0.26
    }
}

# drop ND and N1 from the pair to the mirror
vwire m3 26.0 [expr {$mirror_track(ND) - 0.15}] [expr {$pair_y + 6.55}] 0.3
vwire m3 27.0 [expr {$mirror_gate_low - 0.15}] 34.6 0.3
via2 26.0 $mirror_track(ND)
via2 26.0 $mirror_gate_high
via2 27.0 $mirror_track(N1)
via2 27.0 $mirror_gate_low

# Bus gate
# MBN and MBP sit on the BUS edge. BUS takes the inner strips, so the bus
# sees as little junction as the fingers allow.
puts "sh_amp: bus gate"
set mbn_x 50.0
set mbp_x 56.5
set gate_y 2.0
fet mbn sg13_hv_nmos $mbn_x $gate_y 5 0.45 2 1 conn_gates 1
fet mbp sg13_hv_pmos $mbp_x $gate_y 5 0.4 4 1 conn_gates 1
set bus_y 3.0
set bus_out_y 5.0
set bus_gate_y [gate_y mbn 0 high]

# wire BUS and OUT
hwire m2 $bus_y [expr {[strip_x mbn 1] - 0.15}] [expr {[strip_x mbp 3] + 0.15}]
hwire m2 $bus_out_y [expr {$trunk(OUT) - 0.15}] [expr {[strip_x mbp 4] + 0.15}]
via1 [strip_x mbn 1] $bus_y
via1 [strip_x mbp 1] $bus_y
via1 [strip_x mbp 3] $bus_y
foreach x [list [strip_x mbn 0] [strip_x mbn 2] [strip_x mbp 0] [strip_x mbp 2] [strip_x mbp 4]] {
    via1 $x $bus_out_y
}
via2 $trunk(OUT) $bus_out_y
via2 55.0 $bus_y
vwire m3 55.0 0 [expr {$bus_y + 0.15}]
pin BUS m3 54.9 0 55.1 0.3

# bring SEL and SEL_B down to the bottom edge
foreach {x end net} [list [strip_x mbn 1] 53.5 SEL [strip_x mbp 2] 61.5 SEL_B] {
    via1 $x $bus_gate_y h
    hwire m2 $bus_gate_y [expr {$x - 0.15}] [expr {$end + 0.15}]
    via2 $end $bus_gate_y
    vwire m3 $end 0 [expr {$bus_gate_y + 0.15}]
    pin $net m3 [expr {$end - 0.1}] 0 [expr {$end + 0.1}] 0.3
}

# tie the substrate ring and the well ring
stack14 $mbn_x 6.2
stack14 $mbp_x 7.4

# Nulling resistor
puts "sh_amp: nulling resistor"
set rz_x 40.0
set rz_y 1.0
resistor rz $rz_x $rz_y 1 6
set rz_low [list [head_x rz 0] [head_y rz low]]
set rz_high [list [head_x rz 0] [head_y rz high]]
stack14 $rz_x 6.2

# wire the OUT end
hwire m2 [lindex $rz_low 1] [expr {[lindex $rz_low 0] - 0.3}] [expr {$trunk(OUT) + 0.15}]
via2 $trunk(OUT) [lindex $rz_low 1]

# start the NZ end up to Cc's bottom plate
set nz_x [lindex $rz_high 0]
via2 $nz_x [lindex $rz_high 1]

# run the OUT trunk down to the return under the mirror
vwire m3 $trunk(OUT) 1.0 70.45 0.4
pin OUT m3 [expr {$trunk(OUT) - 0.2}] 10.0 [expr {$trunk(OUT) + 0.2}] 11.0

# Unit array
# 350 PMOS units of 2u/2u in 25 rows of 14 fingers on one VBP gate line.
# Each drain strip serves two units. MT0 sits at the center, M6 around it, and
# MT1 on the diagonals where (row + drain) is a multiple of 5, which spreads it
# evenly with its centroid on the array's center.
puts "sh_amp: unit array"
set array_x 7.0
set array_y 30.0
set rows 25
fet units sg13_hv_pmos $array_x $array_y 2 2 14 $rows conn_gates 1 viagate 100
set row_pitch [geometry units row]
set array_right [lindex [ring units] 2]

proc unit_net {row drain} {
    if {$row == 12 && $drain == 3} {
        return TAIL
    }
    if {($row == 12 && ($drain == 2 || $drain == 4)) || (($row == 11 || $row == 13) && $drain == 3)} {
        return OUT
    }
    if {($row + $drain) % 5 == 0} {
        return TAIL_SW
    }
    return OUT_SW
}

# give each drain net its track in a row; row 12 has no MT1, so TAIL takes that track
set track_offset(VDD) 0.825
set track_offset(TAIL_SW) 1.235
set track_offset(TAIL) 1.235
set track_offset(OUT_SW) 1.645
set track_offset(OUT) 2.055

set unit_count [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$array_y + $row * $row_pitch}]

    # join both gate lines of the row to the VBP trunk
    foreach side {low high} {
        set y [gate_y units $row $side]
        rect m2 4.35 [expr {$y - 0.145}] [strip_x units 0] [expr {$y + 0.145}]
        via2 4.5 $y
    }

    # take the sources to the VDD spine, through the well tie
    set y [expr {$base + $track_offset(VDD)}]
    hwire m2 $y 1.0 [expr {[strip_x units 14] + 0.15}]
    stack24 1.2 $y
    via1 $array_x $y
    for {set k 0} {$k <= 14} {incr k 2} {
        via1 [strip_x units $k] $y
    }

    # take the drains to their trunks
    set nets {}
    for {set drain 0} {$drain < 7} {incr drain} {
        set net [unit_net $row $drain]
        dict incr unit_count $net 2
        via1 [strip_x units [expr {2 * $drain + 1}]] [expr {$base + $track_offset($net)}]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    foreach net $nets {
        set y [expr {$base + $track_offset($net)}]
        hwire m2 $y [expr {[strip_x units 1] - 0.15}] [expr {$trunk($net) + 0.15}]
        via2 $trunk($net) $y
    }
}

# check the units of each leg against the schematic
foreach {net units} {TAIL 2 TAIL_SW 68 OUT 8 OUT_SW 272} {
    if {[dict get $unit_count $net] != $units} {
        error "the unit array gives $net [dict get $unit_count $net] units, not $units"
    }
}

# run the trunks
set array_top [expr {$array_y + ($rows - 1) * $row_pitch}]
vwire m3 4.5 [expr {$array_y + 0.2}] $cell_height 0.4
vwire m3 $trunk(TAIL_SW) [expr {$array_y + 1.0}] [expr {$array_top + 2.2}] 0.4
vwire m3 $trunk(OUT_SW) [expr {$array_y + 1.4}] [expr {$array_top + 2.2}] 0.4
vwire m3 $trunk(TAIL) [expr {$pair_y + 0.85}] [expr {$array_y + 12 * $row_pitch + 1.4}] 0.4

# Mode switches
# MST and MS2 stand beside the array at the drain side, in wells tied to the
# array's own well ring.
puts "sh_amp: mode switches"
set mst_x 48.0
set ms2_x 54.5
set switch_y 31.8
fet mst sg13_hv_pmos $mst_x $switch_y 10 0.4 2 1 conn_gates 1
fet ms2 sg13_hv_pmos $ms2_x $switch_y 10 0.4 8 1 conn_gates 1

# run the legs to the switches in the gaps between the array's rows
foreach net {TAIL_SW TAIL OUT_SW OUT} row {0 1 2 3} {
    set leg_y($net) [expr {$array_y + 2.91 + $row * $row_pitch}]
}
hwire m2 $leg_y(TAIL_SW) [expr {$trunk(TAIL_SW) - 0.15}] [expr {[strip_x mst 2] + 0.15}]
hwire m2 $leg_y(TAIL) [expr {$trunk(TAIL) - 0.15}] [expr {[strip_x mst 1] + 0.15}]
hwire m2 $leg_y(OUT_SW) [expr {$trunk(OUT_SW) - 0.2}] [expr {[strip_x ms2 8] + 0.2}] 0.7
hwire m2 $leg_y(OUT) [expr {$trunk(OUT) - 0.2}] [expr {[strip_x ms2 7] + 0.2}] 0.7
foreach net {TAIL_SW TAIL} {
    via2 $trunk($net) $leg_y($net)
}
foreach net {OUT_SW OUT} {
    via2_double $trunk($net) $leg_y($net)
}
via1 [strip_x mst 0] $leg_y(TAIL_SW)
via1 [strip_x mst 2] $leg_y(TAIL_SW)
via1 [strip_x mst 1] $leg_y(TAIL)
foreach k {0 2 4 6 8} {
    via1 [strip_x ms2 $k] $leg_y(OUT_SW)
}
foreach k {1 3 5 7} {
    via1 [strip_x ms2 $k] $leg_y(OUT)
}

# tie the well rings to the array's ring
hwire m1 $switch_y [expr {$array_right - 0.08}] [expr {$mst_x + 0.08}] 0.3
hwire m1 $switch_y [expr {$mst_x + 2.5}] [expr {$ms2_x + 0.08}] 0.3

# run MODE and MODE_B down to the bottom edge
set mode_track(MODE_B) 43.6
set mode_track(MODE) 44.6
set mode_x(MODE) 65.0
set mode_x(MODE_B) 66.2
foreach net {MODE_B MODE} {
    hwire m2 $mode_track($net) 47.5 [expr {$mode_x($net) + 0.15}]
    via2 $mode_x($net) $mode_track($net)
    vwire m3 $mode_x($net) 0 [expr {$mode_track($net) + 0.15}]
    pin $net m3 [expr {$mode_x($net) - 0.1}] 0 [expr {$mode_x($net) + 0.1}] 0.3
}

# leg switch gates: the net that closes each switch in high-current mode
set switch_gate [dict create MST MODE_B MS2 MODE_B]
set switch_gate_x [dict create MST [strip_x mst 1] MS2 [strip_x ms2 4]]
set switch_gate_y [gate_y mst 0 high]
dict for {switch net} $switch_gate {
    set x [dict get $switch_gate_x $switch]
    via1 $x $switch_gate_y h
    via2 $x $switch_gate_y
    pad m2 $x $switch_gate_y 0.6 0.3
    vwire m3 $x [expr {$switch_gate_y - 0.15}] [expr {$mode_track($net) + 0.15}]
    via2 $x $mode_track($net)
}

# Miller capacitor
# Cc lies over the unit array: top plate N1 on TopMetal1, bottom plate NZ on
# Metal5. Both plates leave the MIM before they drop, so no via lands under it.
puts "sh_amp: Miller capacitor"
set cc_x 8.0
set cc_y 36.0
device cc cap_cmim $cc_x $cc_y {w 28 l 28}

# take the top plate down to the N1 riser
rect m6 26.0 33.8 28.0 37.0
via5 27.0 34.6
via4 27.0 34.6
via3 27.0 34.6

# take the bottom plate out to the NZ riser
rect m5 [expr {$cc_x + 29.0}] 36.6 39.0 37.4
via4 38.6 37.0
hwire m4 37.0 38.4 [expr {$nz_x + 0.2}] 0.4
via3 $nz_x 37.0
vwire m3 $nz_x [expr {[lindex $rz_high 1] - 0.15}] 37.2 0.3

# VBP charge compensation
puts "sh_amp: VBP charge compensation"
set ck_x 8.0
set ck_y 106.0
device ck cap_cmim $ck_x $ck_y {w 7.8 l 7.8}

# join the top plate to the VBP trunk, which leaves at the top edge
rect m6 3.5 108.5 9.0 110.5
via5 4.5 109.5
via4 4.5 109.5
via3 4.5 109.5
pin VBP m3 4.3 [expr {$cell_height - 0.3}] 4.7 $cell_height

# take the bottom plate to the MODE riser
rect m5 [expr {$ck_x + 8.8}] 106.6 19.0 107.4
via4 18.6 107.0
via3 18.6 107.0
via2 18.6 107.0
hwire m2 107.0 18.45 [expr {$mode_x(MODE) + 0.15}]
via2 $mode_x(MODE) 107.0
vwire m3 $mode_x(MODE) [expr {$mode_track(MODE) - 0.15}] 107.15

# fix the outline at the full pitch, then write the GDS and the LEF abstract
box values 0 0 $cell_width $cell_height
units internal
property FIXED_BBOX [box values]
units microns
write_views sh_amp
puts "sh_amp: wrote build/layout/sh_amp.gds and build/lef/sh_amp.lef, $cell_width x $cell_height um"
quit -noprompt
