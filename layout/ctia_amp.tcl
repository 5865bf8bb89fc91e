# CTIA op-amp core

source layout/draw.tcl

# start a fresh cell with stable generated names
random seed 1
drc off
load ctia_amp -force
box values 0 0 0 0

# size the cell in um from its lower left corner
set cell_width 70.0
set cell_height 93.0

# Current density
# The kit's rule is in "SG13G2 Process Specification", section 2.15 Maximum
# Current Densities: Metal1 0.36 mA for a wire of 0.16 um to 0.36 um, Metal2
# to Metal5 0.6 mA for 0.2 um to 0.3 um, 0.3 mA a contact and 0.4 mA a via.
# The output stage carries 14 uA at tt and about 20 uA at ff_hot, so its
# wires are drawn 0.3 um wide on Metal2 and Metal3 and every strip of M6 and
# M7 has its own cut, which leaves more than 20 times margin at 85 C.
set out_width 0.3

# half height of a gate contact pad, widened for the metal area rule
proc pad_half {name} { return [expr {[geometry $name l] < 1 ? 0.10 : 0.08}] }

# join the gate contacts of fingers f1 to f2 with Metal1, out to x_end if given
proc gate_bar {name r side f1 f2 {x_end {}}} {
    set half_l [expr {[geometry $name l] / 2.0 - 0.02}]
    set half_h [pad_half $name]
    set y [gate_y $name $r $side]
    set x1 [expr {[gate_x $name $f1] - $half_l}]
    set x2 [expr {[gate_x $name $f2] + $half_l}]
    if {$x_end ne ""} {
        set x1 [expr {min($x1, $x_end - 0.13)}]
        set x2 [expr {max($x2, $x_end + 0.13)}]
    }
    rect m1 $x1 [expr {$y - $half_h}] $x2 [expr {$y + $half_h}]
}

# join strip k of row r to the gate contact row beside its end
proc jog {name r k side} {
    set x [strip_x $name $k]
    set half_h [pad_half $name]
    if {$side eq "low"} {
        rect m1 [expr {$x - 0.13}] [expr {[gate_y $name $r low] - $half_h}] [expr {$x + 0.13}] [expr {[strip_low $name $r] + 0.05}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {[strip_high $name $r] - 0.05}] [expr {$x + 0.13}] [expr {[gate_y $name $r high] + $half_h}]
    }
}

# tie an end dummy's gate to its outer strip
proc tie_dummy {name r side f k} {
    gate_bar $name $r $side $f $f [strip_x $name $k]
    jog $name $r $k $side
}

# Rails
# VSS and VDD cross both edges on Metal4, with Metal1 rails inside the edges
# for the guard rings.
puts "ctia_amp: rails"
set vss_y 1.4
set vdd_y 91.5
foreach {net y} [list VSS $vss_y VDD $vdd_y] {
    hwire m4 $y 0 $cell_width 2.0
    hwire m1 $y 0.5 [expr {$cell_width - 0.5}] 1.6
    foreach x {6.0 35.0 52.0 69.0} {
        via1 $x $y h
        pad m2 $x $y 0.40 0.40
        via3 $x $y
        pad via2 $x $y 0.20 0.20
    }
    pin $net m4 0 [expr {$y - 1.0}] 0.4 [expr {$y + 1.0}]
}

# clamp levels and the reset level cross both edges on Metal4
set line_y(INP) 40.0
set line_y(VCLAMP_LO) 45.0
set line_y(VCLAMP_HI) 15.5
foreach net {INP VCLAMP_LO VCLAMP_HI} {
    hwire m4 $line_y($net) 0 $cell_width 0.4
    pin $net m4 0 [expr {$line_y($net) - 0.2}] 0.4 [expr {$line_y($net) + 0.2}]
}

# Mirror
# M3 and M4 as a 2 x 2 common-centroid quad of 3u/21u fingers. Each row
# shares its VSS strip between one M3 and one M4 finger, and the rows are
# crossed, so both halves have the same centroid.
puts "ctia_amp: mirror"
fet quad sg13_hv_nmos 1.5 3.5 3 21 2 2

# join every gate to the D3 strips between the rows
set bar_low [expr {[gate_y quad 0 high] - 0.08}]
set bar_high [expr {[gate_y quad 1 low] + 0.08}]
rect m1 [expr {[strip_x quad 0] - 0.13}] $bar_low [expr {[strip_x quad 2] + 0.13}] $bar_high
jog quad 0 0 high
jog quad 1 2 low

# take VSS from the middle strips down to the rail
stack13 [strip_x quad 1] 4.6
stack13 [strip_x quad 1] 10.6
vwire m3 [strip_x quad 1] $vss_y 10.8 0.4
via3 [strip_x quad 1] $vss_y

# take X out to its trunk on the right, D3 from the gate bar
set trunk(D3) 45.7
set trunk(X) 46.3
via1 [strip_x quad 2] 5.5
via1 [strip_x quad 0] 9.5
hwire m2 5.5 [expr {[strip_x quad 2] - 0.15}] [expr {$trunk(X) + 0.15}]
hwire m2 9.5 [expr {[strip_x quad 0] - 0.15}] [expr {$trunk(X) + 0.15}]
via2 $trunk(X) 5.5
via2 $trunk(X) 9.5
via1 44.0 7.55 h
hwire m2 7.55 43.85 [expr {$trunk(D3) + 0.15}]
via2 $trunk(D3) 7.55

# Output driver
# M6 as eight 10u/2u fingers with a dummy at each end, drains on OUT.
puts "ctia_amp: output driver"
fet m6 sg13_hv_nmos 1.5 13.0 10 2 10 1
gate_bar m6 0 high 1 8
tie_dummy m6 0 low 0 0
tie_dummy m6 0 low 9 10
taps m6 {0 1 3 5 7 9 10} 14.5
hwire m2 14.5 1.35 [expr {[strip_x m6 10] + 0.15}]
via1 1.5 14.5
set trunk(OUT) 27.3
taps m6 {2 4 6 8} 22.5
hwire m2 22.5 [expr {[strip_x m6 2] - 0.15}] [expr {$trunk(OUT) + 0.2}] $out_width
up23 $trunk(OUT) 22.5
via1 20.0 [gate_y m6 0 high] h
hwire m2 [gate_y m6 0 high] 19.85 [expr {$trunk(X) + 0.15}]
via2 $trunk(X) [gate_y m6 0 high]

# Low limiter pull-down
# The diode MDL, then MOL (14 fingers), in one row of 1u/0.5u fingers on NL.
puts "ctia_amp: low limiter"
fet ns sg13_hv_nmos 47.5 3.5 1 0.5 15 1
gate_pads ns
gate_bar ns 0 high 0 14 [strip_x ns 0]
jog ns 0 0 high
lassign [ring ns] - - ns_right
taps ns {1 3 5 7 9 11 13 15} 4.35
hwire m2 4.35 [expr {[strip_x ns 1] - 0.15}] [expr {$ns_right + 0.15}]
via1 $ns_right 4.35
taps ns {2 4 6 8 10 12 14} 4.85
hwire m2 4.85 [expr {$trunk(X) - 0.15}] [expr {[strip_x ns 14] + 0.15}]
via2 $trunk(X) 4.85

# MTH, MNB, MDBL and MRL in two rows of 1u/2u fingers
# Row 0 holds a dummy, MTH x4 and MNB, row 1 a dummy, MDBL x2, two dummies
# and MRL. Every dummy sits between VSS strips.
fet nl2 sg13_hv_nmos 47.5 7.5 1 2 6 2
gate_bar nl2 0 high 1 5 [strip_x nl2 6]
jog nl2 0 6 high
gate_bar nl2 1 low 1 2
jog nl2 1 2 low
tie_dummy nl2 0 low 0 0
tie_dummy nl2 1 low 0 0
gate_bar nl2 1 low 3 4
jog nl2 1 4 low
taps nl2 {0 1 3 5} 8.35
hwire m2 8.35 47.35 [expr {[strip_x nl2 5] + 0.15}]
via1 47.5 8.35
taps nl2 {0 1 3 4 5} 10.3
hwire m2 10.3 47.35 [expr {[strip_x nl2 5] + 0.15}]
via1 47.5 10.3

# TH takes MTH's drains up its riser to MAH and MBH
set riser(TH) 56.3
taps nl2 {2 4} 8.8
hwire m2 8.8 [expr {[strip_x nl2 2] - 0.15}] [expr {[strip_x nl2 4] + 0.15}]
via2 $riser(TH) 8.8

# NL joins MAL, MRL and the gates of MOL and MDL
set riser(NL) 62.9
via1 [strip_x nl2 6] 10.75
hwire m2 10.75 [expr {[strip_x nl2 6] - 0.15}] [expr {$riser(NL) + 0.15}]
via2 $riser(NL) 10.75
via1 60.5 [gate_y ns 0 high] h
hwire m2 [gate_y ns 0 high] 60.35 [expr {$riser(NL) + 0.15}]
via2 $riser(NL) [gate_y ns 0 high]

# NB from the gate bar of row 0, DBL from that of row 1
set riser(NB) 57.0
set riser(DBL) 54.5
via1 $riser(NB) [gate_y nl2 0 high] h
up23 $riser(NB) [gate_y nl2 0 high]
via1 $riser(DBL) [gate_y nl2 1 low] h
up23 $riser(DBL) [gate_y nl2 1 low]
via1 [gate_x nl2 5] [gate_y nl2 1 high] h
hwire m2 [gate_y nl2 1 high] [expr {$riser(DBL) - 0.15}] [expr {[gate_x nl2 5] + 0.15}]
via2 $riser(DBL) [gate_y nl2 1 high]

# tie the NMOS guard rings to each other and to the VSS rail
foreach x {3.0 30.0 48.0} {
    vwire m1 $x [expr {$vss_y + 0.7}] 3.55 0.3
}
vwire m1 10.0 11.5 13.1 0.3
vwire m1 48.0 5.6 7.6 0.3

# High limiter pull-up
# MOH as seven 2u/0.5u fingers with X on the odd strips, and the diode MDH
# (1u/0.5u) beside it, in wells on VDD. Seven wide fingers in place of 14
# narrow ones halve the gate poly over the well, which loads NH and delays
# the limiter.
puts "ctia_amp: high limiter pull-up"
fet moh sg13_hv_pmos 29.0 15.0 2 0.5 7 1
fet mdh sg13_hv_pmos 37.5 15.0 1 0.5 1 1
gate_pads moh
gate_pads mdh
gate_bar moh 0 high 0 6
gate_bar mdh 0 high 0 0 [strip_x mdh 1]
jog mdh 0 1 high
taps moh {0 2 4 6} 15.9
via1 [strip_x mdh 0] 15.9
via1 29.0 15.9
hwire m2 15.9 28.85 [expr {[strip_x mdh 0] + 0.15}]
taps moh {1 3 5 7} 16.4
hwire m2 16.4 [expr {[strip_x moh 1] - 0.15}] [expr {$trunk(X) + 0.15}]
via2 $trunk(X) 16.4

# NH leaves both gate bars above the rows
set nh_route 18.5
set nh_y 16.81
via1 [gate_x moh 3] [gate_y moh 0 high] h
vwire m2 [gate_x moh 3] [gate_y moh 0 high] $nh_route
via1 [gate_x mdh 0] [gate_y mdh 0 high] h

# square off the via pad, which would leave a notch under the gate bar
rect m1 [expr {[gate_x mdh 0] - 0.15}] [expr {[gate_y mdh 0 high] - 0.105}] [expr {[strip_x mdh 1] + 0.13}] [expr {[gate_y mdh 0 high] + 0.105}]
vwire m2 [gate_x mdh 0] [gate_y mdh 0 high] $nh_route

# MDBH and MRH beside the pull-up row
# MDBH x2 around the DBH strip, then MRH with NH on the right end, next to
# the high limiter pair, which keeps NH short.
fet mrh sg13_hv_pmos 47.2 14.5 2 2 3 1
gate_bar mrh 0 low 0 2
jog mrh 0 1 low
taps mrh {0 2} 15.5
hwire m2 15.5 47.05 [expr {[strip_x mrh 2] + 0.15}]
via1 47.2 15.5

# High limiter pair
# MAH (two 4u/1u fingers on NH) beside MRH, MBH (3.8u/1u) above it, both on TH.
puts "ctia_amp: high limiter"
fet mah sg13_hv_nmos 57.6 13.0 4 1 2 1
fet mbh sg13_hv_nmos 57.6 19.0 3.8 1 1 1
gate_bar mah 0 high 0 1

# NH joins MOH, MDH, MRH and both MAH drains
hwire m2 $nh_route [expr {[gate_x moh 3] - 0.1}] [expr {[strip_x mrh 3] + 0.1}]
vwire m2 [strip_x mrh 3] $nh_y $nh_route
via1 [strip_x mrh 3] $nh_y
taps mah {0 2} $nh_y
hwire m2 $nh_y [expr {[strip_x mrh 3] - 0.15}] [expr {[strip_x mah 2] + 0.15}]

# TH to the MAH and MBH sources
set th_mah 15.0
set th_mbh 20.0
via1 [strip_x mah 1] $th_mah
hwire m2 $th_mah [expr {$riser(TH) - 0.15}] [expr {[strip_x mah 1] + 0.15}]
via2 $riser(TH) $th_mah
via1 [strip_x mbh 0] $th_mbh
hwire m2 $th_mbh [expr {$riser(TH) - 0.15}] [expr {[strip_x mbh 0] + 0.15}]
via2 $riser(TH) $th_mbh
vwire m3 $riser(TH) 8.65 [expr {$th_mbh + 0.15}]

# DBH from the MBH drain to the MDBH diode
set dbh_y 22.0
set riser(DBH) [strip_x mrh 1]
stack13 $riser(DBH) 16.25
vwire m3 $riser(DBH) 16.25 $dbh_y
via1 [strip_x mbh 1] $dbh_y
hwire m2 $dbh_y [expr {$riser(DBH) - 0.15}] [expr {[strip_x mbh 1] + 0.15}]
via2 $riser(DBH) $dbh_y

# VCLAMP_HI down to the MBH gate
via1 [gate_x mbh 0] [gate_y mbh 0 low] h
up23 [gate_x mbh 0] [gate_y mbh 0 low]
vwire m3 [gate_x mbh 0] $line_y(VCLAMP_HI) [gate_y mbh 0 low]
via3 [gate_x mbh 0] $line_y(VCLAMP_HI)

# tie the MAH and MBH rings to the NMOS rings below
vwire m1 58.6 11.5 13.1 0.3
vwire m1 57.8 18.1 19.1 0.3

# Input pair
# 20 fingers of 25u/2u each for M1 (A) and M2 (B) in two rows, pairs of
# fingers around each drain in ABBAABBAAB over BAABBAABBA, with a dummy at
# each end of both rows. Each row has its own ring, because the P+ diffusion
# of one double-height array would lie more than 20 um from a well tie
# (LU.a). The wells of both rows merge into one n-well of their own on
# VCLAMP_HI, a reference that carries no supply current, so a step of VDD
# moves no charge through the pair's gates into INN. Every VDD well keeps at
# least the 1.8 um of NW.b1 away from it.
puts "ctia_amp: input pair"
fet pair0 sg13_hv_pmos 2.0 27.5 25 2 22 1
fet pair1 sg13_hv_pmos 2.0 54.28 25 2 22 1
set rows {
    {A B B A A B B A A B}
    {B A A B B A A B B A}
}
set pair_track(0) [dict create TAIL 29.0 PX 29.6 PD 30.2]
set pair_track(1) [dict create TAIL 78.8 PX 78.2 PD 77.6]
set trunk(TAIL) 10.0
set trunk(PX) 47.0
set trunk(PD) 47.6
set trunk(INP) 0.9
set inn_low [expr {[gate_y pair0 0 high] - 0.1}]
set inn_high [expr {[gate_y pair1 0 low] + 0.1}]

for {set r 0} {$r < 2} {incr r} {
    set name pair$r
    set tracks $pair_track($r)
    set drains [dict create PX {} PD {}]
    set inp_gates {}
    set inn_gates {}
    foreach device [lindex $rows $r] j {0 1 2 3 4 5 6 7 8 9} {
        set k [expr {2 * $j + 2}]
        set fingers [list [expr {2 * $j + 1}] [expr {2 * $j + 2}]]
        if {$device eq "A"} {
            dict lappend drains PX $k
            lappend inp_gates {*}$fingers
        } else {
            dict lappend drains PD $k
            lappend inn_gates {*}$fingers
        }
    }

    # contact the sources, the outer dummy strips and the drains
    set sources {0 22}
    for {set k 1} {$k < 22} {incr k 2} {
        lappend sources $k
    }
    set y [dict get $tracks TAIL]
    taps $name $sources $y
    hwire m2 $y [expr {[strip_x $name 0] - 0.15}] [expr {[strip_x $name 22] + 0.15}]
    via2 $trunk(TAIL) $y
    dict for {net ks} $drains {
        set y [dict get $tracks $net]
        taps $name $ks $y
        set x1 [expr {min([strip_x $name [lindex $ks 0]], $trunk($net)) - 0.15}]
        set x2 [expr {max([strip_x $name [lindex $ks end]], $trunk($net)) + 0.15}]
        hwire m2 $y $x1 $x2
        via2 $trunk($net) $y
    }

    # INP takes the outer gate contacts, INN the inner ones
    set inp_side [expr {$r == 0 ? "low" : "high"}]
    set inn_side [expr {$r == 0 ? "high" : "low"}]
    foreach f $inp_gates {
        via1 [gate_x $name $f] [gate_y $name 0 $inp_side] h
    }
    foreach f $inn_gates {
        via1 [gate_x $name $f] [gate_y $name 0 $inn_side] h
    }
    set y [gate_y $name 0 $inp_side]
    hwire m2 $y [expr {$trunk(INP) - 0.15}] [expr {[gate_x $name [lindex [lsort -integer $inp_gates] end]] + 0.15}]
    via2 $trunk(INP) $y

    # tie the end dummies to the outer strips
    tie_dummy $name 0 $inp_side 0 0
    tie_dummy $name 0 $inp_side 21 22
}
rect m2 [expr {[gate_x pair0 1] - 0.15}] $inn_low [expr {[gate_x pair0 20] + 0.15}] $inn_high
vwire m3 $trunk(INP) [expr {[gate_y pair0 0 low] - 0.15}] [expr {[gate_y pair1 0 high] + 0.15}]
via3 $trunk(INP) $line_y(INP)

# join the rings of both rows, and tie them to VCLAMP_HI
foreach x {3.0 20.0 40.0} {
    vwire m1 $x 53.6 54.36 0.3
}
lassign [ring pair0] - ring_low riser(VCLAMP_HI)
via3 $riser(VCLAMP_HI) $line_y(VCLAMP_HI)
vwire m3 $riser(VCLAMP_HI) $line_y(VCLAMP_HI) $ring_low
up23 $riser(VCLAMP_HI) $ring_low
via1 $riser(VCLAMP_HI) $ring_low h

# bring INN out on Metal3 for the level above
set inn_x 51.0
via2 $inn_x [expr {($inn_low + $inn_high) / 2.0}]
vwire m3 $inn_x $inn_low 56.0 0.4
pin INN m3 [expr {$inn_x - 0.2}] 55.2 [expr {$inn_x + 0.2}] 56.0

# join the drains of both rows
vwire m3 $trunk(PX) [expr {[dict get $pair_track(0) PX] - 0.15}] [expr {[dict get $pair_track(1) PX] + 0.15}]
vwire m3 $trunk(PD) [expr {[dict get $pair_track(0) PD] - 0.15}] [expr {[dict get $pair_track(1) PD] + 0.15}]

# Cascodes
# MC1 (PX to X) and MC2 (PD to D3) as four 10u/0.5u fingers each, side by
# side right of row 1 with a dummy at each outer end, in rings of their own
# whose wells merge with the pair's well on VCLAMP_HI. No two fingers of
# different cascodes can share a strip, because their sources differ.
puts "ctia_amp: cascodes"
set casc_y 69.28
fet mc1 sg13_hv_pmos 55.9 $casc_y 10 0.5 5 1
fet mc2 sg13_hv_pmos 61.9 $casc_y 10 0.5 5 1
gate_pads mc1
gate_pads mc2
gate_bar mc1 0 low 1 4
gate_bar mc2 0 low 0 3
tie_dummy mc1 0 high 0 0
tie_dummy mc2 0 high 4 5

# tie both rings to the pair's ring on Metal1 as well as through the well
foreach y {72.0 78.0} {
    hwire m1 $y [lindex [ring pair1] 2] [lindex [ring mc1] 0] 0.3
    hwire m1 $y [lindex [ring mc1] 2] [lindex [ring mc2] 0] 0.3
}

# take PX and PD along the tracks of row 1 to the sources
set casc_track(X) 71.0
set casc_track(D3) 71.6
foreach {net name ks} {PX mc1 {0 1 3 5} PD mc2 {0 2 4 5}} {
    set y [dict get $pair_track(1) $net]
    taps $name $ks $y
    hwire m2 $y [expr {$trunk($net) - 0.15}] [expr {[strip_x $name 5] + 0.15}]
}

# run the X and D3 trunks from the mirror to the drains
foreach {net name ks} {X mc1 {2 4} D3 mc2 {1 3}} {
    set y $casc_track($net)
    taps $name $ks $y
    hwire m2 $y [expr {$trunk($net) - 0.15}] [expr {[strip_x $name [lindex $ks end]] + 0.15}]
    via2 $trunk($net) $y
}
vwire m3 $trunk(X) 4.7 [expr {$casc_track(X) + 0.15}]
vwire m3 $trunk(D3) 7.4 [expr {$casc_track(D3) + 0.15}]

# VCLAMP_LO up between the cascodes to both gate bars
set riser(VCLAMP_LO) 61.6
set gate_low [gate_y mc1 0 low]
via1 [gate_x mc1 4] $gate_low h
via1 [gate_x mc2 0] $gate_low h
hwire m2 $gate_low [expr {[gate_x mc1 4] - 0.15}] [expr {[gate_x mc2 0] + 0.15}]
up23 $riser(VCLAMP_LO) $gate_low
vwire m3 $riser(VCLAMP_LO) $line_y(VCLAMP_LO) $gate_low
via3 $riser(VCLAMP_LO) $line_y(VCLAMP_LO)

# Low limiter pair
# MAL (two 8u/1u fingers on NL) and MBL (8.5u/1u) in wells tied to TL.
puts "ctia_amp: low limiter pair"
fet mal sg13_hv_pmos 58.8 28.0 8 1 2 1
fet mbl sg13_hv_pmos 58.8 39.5 8.5 1 1 1
set riser(TL) 58.2
set riser(OUT_LO) 60.0

# MAL: gates on OUT, drains on NL, source and ring on TL
gate_bar mal 0 low 0 1
via1 $riser(OUT_LO) [gate_y mal 0 low] h
up23 $riser(OUT_LO) [gate_y mal 0 low]
taps mal {0 2} 35.5
hwire m2 35.5 [expr {[strip_x mal 0] - 0.15}] [expr {$riser(NL) + 0.15}]
via2 $riser(NL) 35.5
vwire m3 $riser(NL) [expr {[gate_y ns 0 high] - 0.15}] 35.65
via1 [strip_x mal 1] 30.0
via1 58.8 30.0
hwire m2 30.0 [expr {$riser(TL) - 0.15}] [expr {[strip_x mal 1] + 0.15}]
via2 $riser(TL) 30.0

# MBL: gate on VCLAMP_LO, drain on DBL, source and ring on TL
via1 [gate_x mbl 0] [gate_y mbl 0 low] h
up23 [gate_x mbl 0] [gate_y mbl 0 low]
vwire m3 [gate_x mbl 0] [gate_y mbl 0 low] $line_y(VCLAMP_LO)
via3 [gate_x mbl 0] $line_y(VCLAMP_LO)
via1 [strip_x mbl 0] 41.0
via1 58.8 41.0
hwire m2 41.0 [expr {$riser(TL) - 0.15}] [expr {[strip_x mbl 0] + 0.15}]
via2 $riser(TL) 41.0
via1 [strip_x mbl 1] 47.0
hwire m2 47.0 [expr {$riser(DBL) - 0.15}] [expr {[strip_x mbl 1] + 0.15}]
via2 $riser(DBL) 47.0
vwire m3 $riser(DBL) [expr {[gate_y nl2 1 low] - 0.15}] 47.15

# OUT to the MAL and MAH gates along Metal4
set out_y 20.0
hwire m4 $out_y $trunk(OUT) $riser(OUT_LO) $out_width
via3 $trunk(OUT) $out_y
via3 $riser(OUT_LO) $out_y
via1 $riser(OUT_LO) [gate_y mah 0 high] h
up23 $riser(OUT_LO) [gate_y mah 0 high]
vwire m3 $riser(OUT_LO) [gate_y mah 0 high] [gate_y mal 0 low]

# Nulling resistor
puts "ctia_amp: nulling resistor"
resistor rz 66.5 27.0 0.5 28
set rz_x [head_x rz 0]
set rz_low [head_y rz low]
set rz_high [head_y rz high]

# X reaches the low end along Metal4
set x_y 26.0
via3 $trunk(X) $x_y
hwire m4 $x_y $trunk(X) $rz_x
via3 $rz_x $x_y
vwire m3 $rz_x $x_y $rz_low
up23 $rz_x $rz_low

# tie the resistor's ring to the VSS rail
vwire m1 66.7 [expr {$vss_y + 0.7}] 27.1 0.3

# PMOS unit rows
# 2u/2u fingers on VBP. Row 0 holds MT x8 and M7 x8. Row 1 holds three
# dummies, MTL x2, M7 x6, three more dummies, and MBN1 and MBN2 in series on
# NBM. Every dummy sits between VDD strips.
puts "ctia_amp: PMOS units"
set pu_y 84.0
fet pu sg13_hv_pmos 2.0 $pu_y 2 2 16 2
gate_bar pu 0 low 0 15
gate_bar pu 1 low 0 2
jog pu 1 2 low
gate_bar pu 1 low 11 13
jog pu 1 12 low
gate_bar pu 1 high 3 10
gate_bar pu 1 high 14 15

# set the strip tracks of both rows
foreach {net offset} {VDD0 1.0 TAIL 1.5 OUT0 2.0 VDD1 3.9 OUT1 4.45 STACK 5.15} {
    set pu_track($net) [expr {$pu_y + $offset}]
}

# row 0 strips
taps pu {0 2 4 6 8 10 12 14 16} $pu_track(VDD0)
hwire m2 $pu_track(VDD0) 1.85 [expr {[strip_x pu 16] + 0.15}]
via1 2.0 $pu_track(VDD0)
taps pu {1 3 5 7} $pu_track(TAIL)
hwire m2 $pu_track(TAIL) [expr {[strip_x pu 1] - 0.15}] [expr {[strip_x pu 7] + 0.15}]
via2 $trunk(TAIL) $pu_track(TAIL)
taps pu {9 11 13 15} $pu_track(OUT0)
hwire m2 $pu_track(OUT0) [expr {[strip_x pu 9] - 0.15}] [expr {[strip_x pu 15] + 0.15}] $out_width
up23 $trunk(OUT) $pu_track(OUT0)

# row 1 strips
lassign [ring pu] - - pu_right pu_top
taps pu {0 1 2 3 5 7 9 11 12 13 14} $pu_track(VDD1)
hwire m2 $pu_track(VDD1) [expr {[strip_x pu 0] - 0.15}] [expr {$pu_right + 0.15}]
via1 $pu_right $pu_track(VDD1)
taps pu {6 8 10} $pu_track(OUT1)
hwire m2 $pu_track(OUT1) [expr {[strip_x pu 6] - 0.15}] [expr {$trunk(OUT) + 0.15}] $out_width
up23 $trunk(OUT) $pu_track(OUT1)
vwire m3 $trunk(OUT) $out_y [expr {$pu_track(OUT1) + 0.15}] $out_width
vwire m3 $trunk(TAIL) [expr {[dict get $pair_track(0) TAIL] - 0.15}] [expr {$pu_track(TAIL) + 0.15}]

# VBP joins the gate bars of both rows
set trunk(VBP) 24.0
set vbp_high [gate_y pu 1 high]
via1 $trunk(VBP) [gate_y pu 0 low] h
up23 $trunk(VBP) [gate_y pu 0 low]
via1 $trunk(VBP) $vbp_high h
up23 $trunk(VBP) $vbp_high
via1 [gate_x pu 14] $vbp_high h
hwire m2 $vbp_high $trunk(VBP) [expr {[gate_x pu 14] + 0.15}]
vwire m3 $trunk(VBP) [expr {[gate_y pu 0 low] - 0.15}] [expr {$vbp_high + 0.15}]

# TL and NB leave row 1 on Metal3, cross on Metal4 and drop at the right
set stack_y $pu_track(STACK)
foreach {net k y} {TL 4 66.0 NB 16 60.0} {
    set x [strip_x pu $k]
    stack13 $x $stack_y
    vwire m3 $x $y $stack_y
    via3 $x $y
    hwire m4 $y $x $riser($net)
    via3 $riser($net) $y
}
vwire m3 $riser(TL) 29.85 66.0
vwire m3 $riser(NB) [expr {[gate_y nl2 0 high] - 0.15}] 60.0

# tie the PMOS rings to the VDD rail
foreach x {3.0 20.0 38.0} {
    vwire m1 $x [expr {$pu_top - 0.1}] [expr {$vdd_y - 0.7}] 0.3
}

# Supply of the high limiter
# The wells of MOH, MDH and MRH took VDD through the input pair's ring. They
# now take it from the VDD rail down a Metal3 riser at the right and along a
# Metal4 strap under the OUT line. The riser runs beside the right edge, so no
# VDD wire lies over one cascode and not the other.
set riser(VDD) 69.0
set strap_y 17.4
via3 $riser(VDD) $vdd_y
vwire m3 $riser(VDD) $strap_y $vdd_y 0.4
hwire m4 $strap_y 28.8 [expr {$riser(VDD) + 0.2}] 0.8
via3 $riser(VDD) $strap_y
stack14 [lindex [ring moh] 0] $strap_y
stack14 [lindex [ring mrh] 0] [lindex [ring mrh] 3]
hwire m1 16.5 [lindex [ring moh] 2] [lindex [ring mdh] 0] 0.3

# Miller capacitor
# Cc lies over the pair and the output driver: top plate OUT, bottom plate
# CZ. The bottom plate faces the input pair's gates, and on OUT it coupled
# 6.7 fF from INN to OUT in parallel with Cint, a gain error of 0.34%. CZ sits
# near X, which hardly moves while the output ramps. The kit's generator stops
# at 30 um, so its limits are raised to draw the 51.6 um square as one device.
# Both plates leave the MIM before they drop.
puts "ctia_amp: Miller capacitor"
device cc cap_cmim 1.0 1.0 {w 51.6 l 51.6 wmax 60 lmax 60}

# top plate to the OUT line
rect m6 52.0 19.0 56.5 21.0
via5 55.5 $out_y
via4 55.5 $out_y

# bottom plate to the high end of Rz
rect m5 53.0 49.0 68.2 51.0
rect m5 66.4 49.0 68.2 56.6
via4 $rz_x $rz_high
via3 $rz_x $rz_high
up23 $rz_x $rz_high

# VBP decoupling
# CB lies over row 1 of the input pair with the same width and left edge as
# Cc over row 0, so both halves lie under MIM alike. Both bottom plates are
# wider than 10 um and run side by side for 52.8 um, so Mn.f asks 0.6 um of
# Metal5 between them; CB's starts 0.65 um above Cc's. With Metal5 0.6 um
# round each MIM, that leaves the lowest 0.18 um of row 1's gates, 3.6 um2
# of each half, outside CB. Top plate VDD, bottom plate VBP, both taken up
# past the MIM to the rail and the VBP line.
puts "ctia_amp: VBP decoupling"
set cb_y 54.45
device cb cap_cmim 1.0 $cb_y {w 51.6 l 25.75 wmax 60 lmax 60}
set cb_top [expr {$cb_y + 25.75 + 1.2}]
rect m6 37.0 [expr {$cb_top - 2.0}] 41.8 92.6
via5 41.0 $vdd_y
via4 41.0 $vdd_y
set vbp_y [expr {$pu_y + 2.0}]
rect m5 38.5 [expr {$cb_top - 0.5}] 40.4 [expr {$vbp_y + 0.4}]
via4 40.0 $vbp_y
hwire m4 $vbp_y $trunk(VBP) 40.2 0.4
via3 $trunk(VBP) $vbp_y
pin VBP m4 30.0 [expr {$vbp_y - 0.2}] 31.0 [expr {$vbp_y + 0.2}]

# Gate shield
# A Metal4 plane on VCLAMP_HI lies between the pair's gates and the bottom
# plates of Cc (CZ) and CB (VBP). Without it INN coupled 5.1 fF to CZ, which
# follows VSS through X, and 5.2 fF to VBP, which follows VDD, and a held
# output moved with either rail. The plane stops 0.6 um (Mn.f) short of the
# lines that cross it and leaves the INN pin open above. Each piece drops to
# the pair's ring at its left side.
puts "ctia_amp: gate shield"
set shield_x1 1.5
set shield_x2 55.6
foreach {y1 y2 y_tie} {27.3 39.2 33.0  40.8 44.2 42.5  45.8 59.2 50.0  60.8 65.2 63.0  66.8 80.4 73.0} {
    rect m4 $shield_x1 $y1 $shield_x2 $y2
    stack14 [lindex [ring pair0] 0] $y_tie
}
# open the plane over the INN pin
box values 50.2 54.6 $shield_x2 59.2
erase m4

# label OUT on its trunk
pin OUT m3 [expr {$trunk(OUT) - 0.2}] 50.0 [expr {$trunk(OUT) + 0.2}] 51.0

# fix the outline at the full pitch
box values 0 0 $cell_width $cell_height
units internal
property FIXED_BBOX [box values]
units microns

write_views ctia_amp
puts "ctia_amp: wrote build/layout/ctia_amp.gds, $cell_width x $cell_height um"
quit -noprompt
