# Constant-gm bias

source layout/draw.tcl

# start a fresh cell with fixed generated names
random seed 1
drc off
load bias_gm -force
box values 0 0 0 0

# Every branch carries about 1 uA, far inside the current density rule of
# "SG13G2 Process Specification", section 2.15, on minimum wires and single cuts.

# the m3 trunks between the PMOS and NMOS columns
set trunk(VBP_CTIA) 3.55
set trunk(VBP_SH) 4.0
set trunk(VBN) 4.45
set trunk(VBP_CORE) 4.9

# run an m2 stub from a strip to its trunk
proc stub {net x y} {
    via1 $x $y
    hwire m2 $y $x $::trunk($net)
    via2 $::trunk($net) $y
}

# PMOS column
# Six 2u/2u units stacked on shared well-ring sides, the core mirror in the
# middle and a dummy at each end. Sources are on the left, drains face the
# trunks. Only the upper unit contacts a shared ring side.
puts "bias_gm: PMOS column"
set pmos_x 0.0
set pmos_y 1.3
set pmos_pitch 3.18
set pmos_units {dummy M6 M3 M4 M8 dummy}
foreach unit $pmos_units j {0 1 2 3 4 5} {
    set top [expr {$j == 5 ? 1 : 0}]
    fet pmos$j sg13_hv_pmos $pmos_x [expr {$pmos_y + $j * $pmos_pitch}] 2 2 1 1 gtc $top
}
proc pmos_base {j} { return [expr {$::pmos_y + $j * $::pmos_pitch}] }
set pmos_source [strip_x pmos0 0]
set pmos_drain [strip_x pmos0 1]

foreach unit $pmos_units j {0 1 2 3 4 5} {
    set base [pmos_base $j]

    # tie the source to the well ring
    rect m1 [expr {$pmos_x - 0.08}] [expr {$base + 1.2}] [expr {$pmos_x + 0.64}] [expr {$base + 1.98}]

    # tie the dummies' gate and drain to the ring, and make the diodes
    if {$unit eq "dummy"} {
        rect m1 [expr {$pmos_x + 1.5}] [expr {$base - 0.08}] [expr {$pmos_x + 1.9}] [expr {$base + 0.45}]
        rect m1 [expr {$pmos_x + 2.76}] [expr {$base + 1.2}] [expr {$pmos_x + 3.48}] [expr {$base + 1.98}]
    } elseif {$unit ne "M3"} {
        rect m1 [expr {$pmos_x + 2.5}] [expr {$base + 2.4}] [expr {$pmos_x + 3.02}] [expr {$base + 2.89}]
    }
}

# take the drains and M3's gate to the trunks, clear of the NMOS stubs
stub VBP_CTIA $pmos_drain 6.5
stub VBN $pmos_drain 8.7
stub VBP_CORE $pmos_drain 13.0
stub VBP_SH $pmos_drain 15.26
set m3_gate_y [gate_y pmos2 0 high]
via1 [gate_x pmos2 0] $m3_gate_y h
hwire m2 $m3_gate_y [expr {$pmos_x + 1.55}] $trunk(VBP_CORE)
via2 $trunk(VBP_CORE) $m3_gate_y

# NMOS column
# Nine 1u/4u units: M2 split about M1 in common centroid, M5 and M7 beside
# M1, a dummy at each end. Drains face the trunks, sources face the
# resistor, and one m2 spine takes every gate to VBN.
puts "bias_gm: NMOS column"
set nmos_x 5.0
set nmos_y 2.18
set nmos_pitch 2.18
set nmos_units {dummy M2 M2 M5 M1 M7 M2 M2 dummy}
foreach unit $nmos_units k {0 1 2 3 4 5 6 7 8} {
    fet nmos$k sg13_hv_nmos $nmos_x [expr {$nmos_y + $k * $nmos_pitch}] 1 4 1 1 gbc 0
}
proc nmos_base {k} { return [expr {$::nmos_y + $k * $::nmos_pitch}] }
set nmos_drain [strip_x nmos0 0]
set nmos_source [strip_x nmos0 1]
set nmos_right [lindex [ring nmos0] 2]
set spine [gate_x nmos0 0]
set degen_x [expr {$nmos_right + 0.35}]
set nmos_drain_net {M1 VBN M2 VBP_CORE M5 VBP_CTIA M7 VBP_SH}

foreach unit $nmos_units k {0 1 2 3 4 5 6 7 8} {
    set base [nmos_base $k]
    set middle [expr {([strip_low nmos$k 0] + [strip_high nmos$k 0]) / 2.0}]
    if {$unit eq "dummy"} {
        # tie both strips and the gate to the substrate ring
        rect m1 [expr {$nmos_x - 0.08}] [expr {$base + 0.8}] [expr {$nmos_x + 0.64}] [expr {$base + 1.38}]
        rect m1 [expr {$nmos_x + 4.76}] [expr {$base + 0.8}] [expr {$nmos_right + 0.08}] [expr {$base + 1.38}]
        rect m1 [expr {$nmos_x + 3.2}] [expr {$base + 1.73}] [expr {$nmos_x + 3.6}] [expr {$base + 2.26}]
        continue
    }

    # drain to its trunk, gate to the spine
    stub [dict get $nmos_drain_net $unit] $nmos_drain $middle
    via1 $spine [gate_y nmos$k 0 high] h

    # source to the ring, or to DEGEN for M2
    if {$unit eq "M2"} {
        via1 $nmos_source $middle
        hwire m2 $middle $nmos_source $degen_x
        via2 $degen_x $middle
    } else {
        rect m1 [expr {$nmos_x + 4.76}] [expr {$base + 0.8}] [expr {$nmos_right + 0.08}] [expr {$base + 1.38}]
    }

    # close M1 as the diode
    if {$unit eq "M1"} {
        rect m1 [expr {$nmos_x + 0.38}] [expr {$base + 1.45}] [expr {$nmos_x + 0.9}] [expr {$base + 1.89}]
    }
}

# Start-up
# MS1 and MS2 sit under the NMOS column on its ring. The KICK node joins
# MS1's gate, MS2's drain and an m4 riser to CS.
puts "bias_gm: start-up"
set ms1_x $nmos_x
set ms2_x [expr {$nmos_x + 2.4}]
fet ms1 sg13_hv_nmos $ms1_x 0 1 1 1 1 grc 0
fet ms2 sg13_hv_nmos $ms2_x 0 1 1 1 1
stub VBP_CORE [strip_x ms1 0] 0.81
stub VBN [strip_x ms1 1] 1.37

set kick_x [expr {$ms2_x + 0.9}]
via1 [gate_x ms1 0] [gate_y ms1 0 low] h
via1 [strip_x ms2 0] 0.81
hwire m2 [gate_y ms1 0 low] [expr {[gate_x ms1 0] - 0.15}] [expr {$kick_x + 0.2}]
rect m2 [expr {$ms2_x + 0.36}] 0.17 [expr {$kick_x + 0.2}] 0.91
stack24 $kick_x [gate_y ms1 0 low]

# MS2's gate to the spine, its source to the ring
via1 [gate_x ms2 0] [gate_y ms2 0 high] h
hwire m2 [gate_y ms2 0 high] [expr {$spine - 0.1}] [expr {[gate_x ms2 0] + 0.15}]
rect m1 [expr {$ms2_x + 1.76}] 0.8 [expr {$ms2_x + 2.48}] 1.38

# run the VBN spine and the trunks
vwire m2 $spine 1.71 [expr {[nmos_base 7] + 1.91}]
set trunk_top 21.3
vwire m3 $trunk(VBP_CTIA) 6.35 $trunk_top
vwire m3 $trunk(VBP_SH) 14.02 $trunk_top
vwire m3 $trunk(VBN) 1.22 12.14
vwire m3 $trunk(VBP_CORE) 0.66 18.68

# R1
# Fourteen straight 0.5u/19.08u segments in one guard ring, joined in
# series at alternate ends. They give the bent resistor's 137.6 kOhm at tt
# within 0.03%, the extra contact heads taken into the segment length.
puts "bias_gm: R1"
set r1_x $nmos_right
set r1_y 0.0
resistor r1 $r1_x $r1_y 0.5 19.08 14 glc 0
set head_low [head_y r1 low]
set head_high [head_y r1 high]
for {set k 0} {$k < 13} {incr k} {
    set y [expr {$k % 2 == 0 ? $head_low : $head_high}]
    hwire m2 $y [expr {[head_x r1 $k] - 0.18}] [expr {[head_x r1 [expr {$k + 1}]] + 0.18}] 0.37
}

# DEGEN from the M2 sources to the first segment, the last one to the ring
vwire m3 $degen_x [expr {[nmos_base 1] + 0.94}] [expr {$head_high + 0.15}]
via2 $degen_x $head_high
hwire m2 $head_high $degen_x [head_x r1 0] 0.37
rect m1 [expr {[head_x r1 13] - 0.23}] [expr {$head_high + 0.1}] [expr {[head_x r1 13] + 0.23}] [expr {$r1_y + 21.14}]
pad m2 [head_x r1 13] $head_high 0.4 0.4

# CS
# The start-up capacitor lies over R1. Both plates leave the MIM before they
# drop, so no via lands under it.
puts "bias_gm: CS"
set cs_x 15.5
set cs_y 11.5
device cs cap_cmim $cs_x $cs_y {w 7 l 7}

# take the bottom plate down to KICK on m4
set kick_y 10.2
rect m5 [expr {$cs_x + 0.5}] [expr {$kick_y - 0.3}] [expr {$cs_x + 1.3}] $cs_y
via4 [expr {$cs_x + 0.9}] $kick_y
hwire m4 $kick_y [expr {$kick_x - 0.2}] [expr {$cs_x + 1.1}] 0.4
vwire m4 $kick_x 0.17 [expr {$kick_y + 0.2}] 0.4

# take the top plate to the well ring of the PMOS column on m4
set vdd_y 15.6
set vdd_x [expr {$cs_x - 0.9}]
rect m6 [expr {$cs_x - 1.6}] [expr {$vdd_y - 1.0}] [expr {$cs_x + 1.5}] [expr {$vdd_y + 1.0}]
via5 $vdd_x $vdd_y
via4 $vdd_x $vdd_y
hwire m4 $vdd_y $pmos_x $vdd_x 0.4
stack14 $pmos_x $vdd_y

# label the ports and the inner nets
pin VDD m1 [expr {$pmos_x + 0.5}] [expr {$pmos_y - 0.08}] [expr {$pmos_x + 2.5}] [expr {$pmos_y + 0.08}]
pin VSS m1 [expr {$ms1_x + 0.3}] -0.08 [expr {$ms1_x + 1.5}] 0.08
pin VBP_CTIA m3 [expr {$trunk(VBP_CTIA) - 0.1}] [expr {$trunk_top - 1.0}] [expr {$trunk(VBP_CTIA) + 0.1}] $trunk_top
pin VBP_SH m3 [expr {$trunk(VBP_SH) - 0.1}] [expr {$trunk_top - 1.0}] [expr {$trunk(VBP_SH) + 0.1}] $trunk_top

# fix the outline half a spacing rule beyond every shape
lassign [fix_outline 0.5] x1 y1 x2 y2

write_views bias_gm
puts [format "bias_gm: wrote build/layout/bias_gm.gds, %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
