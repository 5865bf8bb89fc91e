# Drawing procedures for the layout scripts

# paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# draw wires of a given width about a center line
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# paint a pad about a point, width along x and height along y
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# drop a via1 cut; m1 runs vertically (v) or horizontally (h), m2 horizontally
proc via1 {x y {m1 v}} {
    if {$m1 eq "v"} {
        pad m1 $x $y 0.22 0.30
    } else {
        pad m1 $x $y 0.30 0.21
    }
    pad m2 $x $y 0.30 0.20
    pad via1 $x $y 0.20 0.20
}

# drop a via2 cut from a horizontal m2 wire to a vertical m3 wire
proc via2 {x y} {
    pad m2 $x $y 0.30 0.20
    pad m3 $x $y 0.20 0.30
    pad via2 $x $y 0.20 0.20
}

# drop a via2 cut with m2 and m3 pads large enough for the area rules
proc up23 {x y} {
    pad m2 $x $y 0.40 0.40
    pad m3 $x $y 0.40 0.40
    pad via2 $x $y 0.20 0.20
}

# stack cuts from m2 up to m4
proc stack24 {x y} {
    up23 $x $y
    pad m4 $x $y 0.40 0.40
    pad via3 $x $y 0.20 0.20
}

# stack cuts from m1 up to m3
proc stack13 {x y {m1 v}} {
    via1 $x $y $m1
    up23 $x $y
}

# stack cuts from m1 up to m4
proc stack14 {x y {m1 v}} {
    via1 $x $y $m1
    stack24 $x $y
}

# drop a via3 cut
proc via3 {x y} {
    pad m3 $x $y 0.40 0.40
    pad m4 $x $y 0.40 0.40
    pad via3 $x $y 0.20 0.20
}

# drop a via4 cut
proc via4 {x y} {
    pad m4 $x $y 0.40 0.40
    pad m5 $x $y 0.40 0.40
    pad via4 $x $y 0.20 0.20
}

# drop a TopVia1 cut from m5; the TopMetal1 (m6) around it is drawn apart
proc via5 {x y} {
    pad m5 $x $y 0.80 0.80
    pad via5 $x $y 0.62 0.62
}

# place one of the kit's device generators with its outline's lower left at x, y
proc device {instance name x y parameters} {
    box values $x $y $x $y
    magic::gencell sg13g2::$name $instance {*}$parameters doports 0
}

# Device geometry
# Offsets of the kit's MOS and rppd generators (guard ring on, as every leaf
# draws them), measured from the outline's lower left corner. Every leaf reads
# its strip, gate, contact and ring positions from here, so a change of the
# generator is made once.

# place a transistor and keep its geometry; options override the usual ones
proc fet {name type x y w l nf m args} {
    set options [dict merge {conn_gates 0 topc 1 botc 1 guard 1 viasrc 0 viadrn 0 viagate 0} $args]
    device $name $type $x $y [list w $w l $l nf $nf m $m {*}$options]

    # The generator spaces rows 0.02 um further apart when it draws gate vias.
    set row [expr {$w + 0.92 + ([dict get $options viagate] > 0 ? 0.02 : 0.0)}]
    set ::geometry($name) [dict create x $x y $y w $w l $l nf $nf m $m \
        pitch [expr {$l + 0.38}] row $row]
}
proc geometry {name key} { return [dict get $::geometry($name) $key] }

# strip k and gate f centers along x
proc strip_x {name k} { return [expr {[geometry $name x] + 0.51 + [geometry $name pitch] * $k}] }
proc gate_x {name f} {
    return [expr {[geometry $name x] + 0.70 + [geometry $name l] / 2.0 + [geometry $name pitch] * $f}]
}

# gate contact centers of row r, below and above the channel
proc gate_y {name r side} {
    set base [expr {[geometry $name y] + $r * [geometry $name row]}]
    if {$side eq "low"} {
        return [expr {$base + 0.37}]
    }
    return [expr {$base + [geometry $name w] + 0.81}]
}

# ends of the source and drain strips of row r
proc strip_low {name r} { return [expr {[geometry $name y] + $r * [geometry $name row] + 0.66}] }
proc strip_high {name r} {
    return [expr {[geometry $name y] + $r * [geometry $name row] + [geometry $name w] + 0.52}]
}

# guard ring center lines
proc ring {name} {
    set x [geometry $name x]
    set y [geometry $name y]
    return [list $x $y [expr {$x + [geometry $name nf] * [geometry $name pitch] + 1.02}] \
        [expr {$y + [geometry $name m] * [geometry $name row] + 0.26}]]
}

# widen every gate contact of a short device for the Metal1 area rule
proc gate_pads {name} {
    if {[geometry $name l] >= 1} {
        return
    }
    for {set r 0} {$r < [geometry $name m]} {incr r} {
        for {set f 0} {$f < [geometry $name nf]} {incr f} {
            foreach side {low high} {
                pad m1 [gate_x $name $f] [gate_y $name $r $side] 0.46 0.20
            }
        }
    }
}

# drop a via1 on each listed strip at height y
proc taps {name ks y} {
    foreach k $ks {
        via1 [strip_x $name $k] $y
    }
}

# place an rppd resistor of nx straight segments and keep its geometry
proc resistor {name x y w l {nx 1} args} {
    device $name rppd $x $y [list w $w l $l nx $nx bar 0 {*}$args]
    set ::geometry($name) [dict create x $x y $y w $w l $l nx $nx pitch [expr {$w + 0.48}]]
}

# head contact centers of segment k, along x and at the low or high end
proc head_x {name k} {
    return [expr {[geometry $name x] + 0.56 + [geometry $name w] / 2.0 + [geometry $name pitch] * $k}]
}
proc head_y {name side} {
    if {$side eq "low"} {
        return [expr {[geometry $name y] + 0.75}]
    }
    return [expr {[geometry $name y] + [geometry $name l] + 1.23}]
}

# label a port on metal and make it a pin of the LEF abstract
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# write the GDS and the LEF abstract of the cell
# Magic leaves EXTBlock off rppd; the make rule adds it with KLayout.
proc write_views {cell} {
    file mkdir build/layout build/lef
    gds write build/layout/$cell.gds
    lef write build/lef/$cell.lef
}

# fix the outline a margin beyond every shape, for the LEF size
proc fix_outline {margin} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set outline [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    box values {*}$outline
    units internal
    property FIXED_BBOX [box values]
    units microns
    return $outline
}
