#!/usr/bin/env tclsh
# Channel output noise

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise_combine.tcl]

proc fail {message} {
    puts stderr "noise: error: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set celsius $env(SIGNOFF_TEMP)

# integration window and detector conductance
set tint 40e-6
set cint 2e-12
set conductance 2e-6
set detector {*.xrref.* *.xrdet.*}

# S&H auto-zero to read-out delay
# The auto-zero subtracts the op-amp's noise at AZ opening (65.20 us into the
# line) from that at the read of the longest hold, slot 383 of the next line.
# Its SEL closes 10.3 ns into cycle 391 of that line and the bus is judged
# 120 ns later, so the delay is 66.93 us.
set cycle 160e-9
set az_delay [expr {(434 + 391) * $cycle + 10.3e-9 + 120e-9 - 65.20e-6}]

# every deck starts with the corner's models and the leaf cells
set preamble "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice ctia.spice]
.include [file join $root spice sample_hold.spice]
.include [file join $root spice bus_load.spice]
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbp_sh bias_gm
"

# CTIA around its own op-amp, with a choke for a DC path around Cint
# The 1e15 H choke puts the L-C resonance near 3 mHz, far below the 1 Hz
# where the noise integrals start, and adds no noise of its own.
set ctia_block {
vvrst vrst_src 0 dc 1.5 ac 1
rvrst vrst_src vrst 1k
vclo clo_src 0 0.35
rclo clo_src vclamp_lo 1k
vchi chi_src 0 2.65
rchi chi_src vclamp_hi 1k
vrefhi refhi_src 0 2.5
rrefhi refhi_src vref_hi 1k
vdetlo detlo_src 0 0.5
rdetlo detlo_src vdet_lo 1k
xrref vref_hi det 0 rppd w=0.5u l=1946u m=1 b=0
xrdet det vdet_lo 0 rppd w=0.5u l=1946u m=1 b=0
vrstck rst_src 0 {RST*vdd}
rrstck rst_src rst 200
vrstbck rstb_src 0 {(1-RST)*vdd}
rrstbck rstb_src rst_b 200
vintck int_src 0 {INT*vdd}
rintck int_src int 200
vintbck intb_src 0 {(1-INT)*vdd}
rintbck intb_src int_b 200
xamp vdd 0 vrst inn out vbp vclamp_lo vclamp_hi ctia_amp
xfb vdd 0 det inn out rst rst_b int int_b ctia_fb
xwire out 0 cparasitic c=15f
lhold out inn 1e15
}

# S&H clocks as levels through 200 Ohm
proc sh_clocks {smp az flp sel mode} {
    set text ""
    foreach {name level} [list smp $smp az $az flp $flp sel $sel mode $mode] {
        append text "v${name}ck ${name}_src 0 {[expr {$level}]*vdd}\nr${name}ck ${name}_src $name 200\n"
        append text "v${name}bck ${name}b_src 0 {[expr {1 - $level}]*vdd}\nr${name}bck ${name}b_src ${name}_b 200\n"
    }
    return $text
}

# S&H with its own references and the 3 pF bus
# The bus carries the open gates of the group's other 47 channels, whose held
# outputs sit at 1.5 V, and a cap_cmim for the rest of 3 pF. While SEL is
# open, another channel holds the bus at 1.5 V through 10 kOhm.
proc sh_block {vin smp az flp sel mode {cell sample_hold}} {
    set holder [expr {$sel ? "" : "vbus bus_src 0 1.5\nrbus bus_src bus 10k"}]
    return "
vvcm vcm_src 0 1.5
rvcm vcm_src vcm 1k
vheld held_src 0 1.5
rheld held_src held 1k
[sh_clocks $smp $az $flp $sel $mode]
xsh vdd 0 $vin vcm vbp_sh smp smp_b az az_b flp flp_b sel sel_b mode mode_b sh_out bus $cell
xbus bus held vdd 0 output_bus
$holder
"
}

# copy of sample_hold with a choke from OUT to INN
# In the flip-around hold INN has no DC path, so its operating point would
# rest on switch leakage. The choke holds OUT at INN for DC only.
proc sample_hold_held {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices {^\.subckt sample_hold\M} $text start]
            || ![regexp -line -indices -start [lindex $start 0] {^\.ends.*$} $text end]} {
        error "no sample_hold subcircuit in $path"
    }
    set body [string range $text [lindex $start 0] [expr {[lindex $end 0] - 1}]]
    regsub {^\.subckt sample_hold} $body {.subckt sample_hold_held} body
    return "${body}lhold OUT INN 1e15\n.ends sample_hold_held\n"
}

# analysis: operating point check, optional gain, noise, rawfile
proc analysis {name output checks {gain ""}} {
    set text ".control\nset num_threads=1\nset sqrnoise\nset filetype=ascii\nop\n"
    foreach {node low high} $checks {
        append text "let level = v($node)\nif level < $low | level > $high\n  echo \"noise: error: $node sits at \$&level V\"\n  quit 1\nend\n"
    }
    if {$gain ne ""} {
        append text "ac dec 50 1 100meg\nlet gain_ac = mag($gain)^2\n"
        append text "noise $output vvrst dec 50 1 100meg 1\nsetplot noise1\nlet h2 = ac1.gain_ac\n"
    } else {
        append text "noise $output vvrst dec 20 1 1g 1\nsetplot noise1\n"
    }
    append text "write $name.raw\n.endc\n.end\n"
    return $text
}

# write the decks
set decks [dict create]
dict set decks integrate "Noise, CTIA integrating\n$preamble[string map {RST 0 INT 1} $ctia_block]
[analysis integrate v(out) {out 1.4 1.6 inn 1.4 1.6} v(out)]"
dict set decks reset "Noise, CTIA reset\n$preamble[string map {RST 1 INT 1} $ctia_block]
[analysis reset v(out,inn) {out 1.4 1.6}]"
dict set decks sample "Noise, S&H sampling the holding CTIA\n$preamble[string map {RST 0 INT 0} $ctia_block][sh_block out 1 1 0 0 0]
[analysis sample v(xsh.top,xsh.inn) {out 1.4 1.6 xsh.inn 1.3 1.7}]"
if {[catch {sample_hold_held [file join $root spice sample_hold.spice]} held]} {
    fail $held
}
dict set decks bus "Noise, S&H driving the bus\n${preamble}$held\nvvrst vin_src 0 dc 1.5 ac 1\nrvin vin_src vin 10k\n[sh_block vin 0 0 1 1 1 sample_hold_held]
[analysis bus v(bus) {bus 1.3 1.7 sh_out 1.3 1.7}]"

# run each deck in the run folder, one ngspice thread, default solver
cd $folder
set columns [dict create]
dict for {name deck} $decks {
    set path [file join $folder noise_$name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    puts "noise: running $name"
    set log [file join $folder noise_$name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $name ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*(error|fatal)\b.*$} $text line] || [regexp -line {noise: error.*$} $text line]} {
        fail "$name: $line"
    }
    if {[string first "Using KLU" $text] >= 0} {
        fail "$name ran on KLU, which breaks .noise"
    }
    if {[catch {
        set raw [noise::read_raw [file join $folder $name.raw]]
        noise::check_positive $raw $name
    } message]} {
        fail $message
    }
    dict set columns $name $raw
}

# integrating phase, referred to the input and weighted by the window
set raw [dict get $columns integrate]
set frequencies [dict get $raw frequency]
set gains [dict get $raw h2]
set variances [dict create]
foreach part {total flicker white} {
    set input [noise::refer [noise::spectrum $raw -exclude $detector -part $part] $gains]
    dict set variances $part [noise::window_variance $frequencies $input $conductance $tint $cint]
}

# the input pair must show flicker noise, or the kit's flicker model is off
set pair_flicker [noise::integrate $frequencies [noise::spectrum $raw -include {*.xamp.xm1.* *.xamp.xm2.*} -part flicker]]
if {$pair_flicker <= 0} {
    fail "the CTIA input pair shows no flicker noise"
}

# the detector pair must make its thermal noise
set input [noise::refer [noise::spectrum $raw -include $detector -part white] $gains]
set detector_variance [noise::window_variance $frequencies $input $conductance $tint $cint]
set expected [expr {[noise::thermal_current $conductance $celsius] * $tint / (2 * $cint * $cint)}]
set ratio [expr {$detector_variance / $expected}]
if {$ratio < 0.8 || $ratio > 1.25} {
    fail [format "the detector pair makes %.3g of its thermal noise" $ratio]
}

# CTIA reset and sampling parts, integrated from 1 Hz
proc part_variance {raw args} {
    return [noise::integrate [dict get $raw frequency] [noise::spectrum $raw {*}$args]]
}
set reset [part_variance [dict get $columns reset] -exclude $detector]
set ctia_sample [part_variance [dict get $columns sample] -exclude [concat $detector *.xsh.*]]

# S&H parts, sampled at AZ opening and at the read
proc sh_variance {raw delay args} {
    return [noise::difference_variance [dict get $raw frequency] [noise::spectrum $raw {*}$args] $delay]
}
set sh_sample [sh_variance [dict get $columns sample] $az_delay -include *.xsh.*]
set sh_bus [sh_variance [dict get $columns bus] $az_delay]

# report in uV rms
proc uv {variance} {
    return [format %.2f [expr {1e6 * sqrt($variance)}]]
}
set parts [list [dict get $variances total] $reset $ctia_sample $sh_sample $sh_bus]
puts "noise: estimate from .noise; the clocked circuit is taken one phase at a time"
puts "out_uv = [uv [expr {pow([noise::rss [lmap v $parts {expr {sqrt($v)}}]], 2)}]]"
puts "out_int_uv = [uv [dict get $variances total]]"
puts "out_1f_uv = [uv [dict get $variances flicker]]"
puts "out_white_uv = [uv [dict get $variances white]]"
puts "reset_uv = [uv $reset]"
puts "ctia_sample_uv = [uv $ctia_sample]"
puts "sh_sample_uv = [uv $sh_sample]"
puts "sh_bus_uv = [uv $sh_bus]"
puts "detector_uv = [uv $detector_variance]"
puts [format "detector_ratio = %.3f" $ratio]
