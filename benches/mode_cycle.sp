S&H mode-cycle shift

.include ../spice/sample_hold.spice
.include ../spice/bus_load.spice

* pick the held levels
* The judged channel holds the bottom of the output range and its neighbour
* the high clamp of the CTIA. Of the two extreme pairs this one shifts the
* held output more at every corner. The mirror pair (2.5 V against 0.35 V)
* drives INN about 0.25 V below ground and can be run with
* own_level=2.5 neighbour_level=0.35.
.param own_level=0.5
.param neighbour_level=2.65

* follow the line schedule
* MODE rises 4 cycles before slot 0 of the group. The neighbour takes slot
* 46 and the judged channel slot 47, the last, whose end drops MODE.
.param tcyc=160n
.param tmode=3u
.param tgroup={tmode+4*tcyc}
.param tslot_b={tgroup+46*tcyc}
.param tslot_a={tgroup+47*tcyc}
.param tmode_end={tslot_a+tcyc}

* set supplies, common mode and held level
vdd vdd 0 {vdd}
vcm vcm_src 0 1.5
rcm vcm_src vcm 1k
vheld held_src 0 1.5
rheld held_src held 1k

* bias each channel on its own
xbias_a vdd 0 vbp_ctia_a vbp_a bias_gm
xbias_b vdd 0 vbp_ctia_b vbp_b bias_gm

* feed the inputs through the CTIA's output impedance
vin_a vin_a_src 0 {own_level}
rin_a vin_a_src vin_a 10k
vin_b vin_b_src 0 {neighbour_level}
rin_b vin_b_src vin_b 10k

* track from the start, then hold
vaz az_src 0 PULSE({vdd} 0 1u 1n 1n 1 2)
raz az_src az 200
vazb azb_src 0 PULSE(0 {vdd} 1u 1n 1n 1 2)
razb azb_src az_b 200
vsmp smp_src 0 PULSE({vdd} 0 1.03u 1n 1n 1 2)
rsmp smp_src smp 200
vsmpb smpb_src 0 PULSE(0 {vdd} 1.03u 1n 1n 1 2)
rsmpb smpb_src smp_b 200
vflp flp_src 0 PULSE(0 {vdd} 1.06u 1n 1n 1 2)
rflp flp_src flp 200
vflpb flpb_src 0 PULSE({vdd} 0 1.06u 1n 1n 1 2)
rflpb flpb_src flp_b 200

* open the group window for both
vmode mode_src 0 PWL(0 0 {tmode} 0 {tmode+1n} {vdd} {tmode_end} {vdd} {tmode_end+1n} 0)
rmode mode_src mode 200
vmodeb modeb_src 0 PWL(0 {vdd} {tmode} {vdd} {tmode+1n} 0 {tmode_end} 0 {tmode_end+1n} {vdd})
rmodeb modeb_src mode_b 200

* close each slot's gate from 10 ns into the slot to its end
* The neighbour also holds the bus while both channels track, to give the
* operating point a driven bus.
vselb selb_src 0 PWL(0 {vdd} 0.9u {vdd} 0.901u 0 {tslot_b+10n} 0 {tslot_b+11n} {vdd}
+ {tslot_b+tcyc} {vdd} {tslot_b+tcyc+1n} 0)
rselb selb_src sel_b 200
vselbb selbb_src 0 PWL(0 0 0.9u 0 0.901u {vdd} {tslot_b+10n} {vdd} {tslot_b+11n} 0
+ {tslot_b+tcyc} 0 {tslot_b+tcyc+1n} {vdd})
rselbb selbb_src sel_b_b 200
vsela sela_src 0 PWL(0 0 {tslot_a+10n} 0 {tslot_a+11n} {vdd} {tslot_a+tcyc} {vdd}
+ {tslot_a+tcyc+1n} 0)
rsela sela_src sel_a 200
vselab selab_src 0 PWL(0 {vdd} {tslot_a+10n} {vdd} {tslot_a+11n} 0 {tslot_a+tcyc} 0
+ {tslot_a+tcyc+1n} {vdd})
rselab selab_src sel_a_b 200

* place the judged channel, neighbour and bus
xsh_a vdd 0 vin_a vcm vbp_a smp smp_b az az_b flp flp_b sel_a sel_a_b mode mode_b out_a bus sample_hold
xsh_b vdd 0 vin_b vcm vbp_b smp smp_b az az_b flp flp_b sel_b sel_b_b mode mode_b out_b bus sample_hold

* load the bus with the other 46 open gates and the rest of 3 pF
xbus bus held vdd 0 output_bus channels=2

.control
save v(out_a) v(vbp_a) v(xsh_a.inn) v(bus) v(vin_a_src) v(mode) v(vdd)
echo "mode_cycle: hold, group window, hold; transient to 15.8 us"
tran 2n 15.8u

* average the held output before and after the window
* The windows assume tmode = 3 us, which puts slot 47 at 11.16 us.
meas tran out_before avg v(out_a) from=2.5u to=2.95u
meas tran out_after avg v(out_a) from=14.3u to=14.7u
meas tran out_later avg v(out_a) from=15.3u to=15.7u
meas tran out_high avg v(out_a) from=10.6u to=10.99u
meas tran bus_own find v(bus) at=11.3u

* refuse a channel that did not hold or drive its level
let own = v(vin_a_src)[0]
if abs(out_before - own) > 0.02 or abs(bus_own - own) > 0.02
  echo "mode_cycle: error: held $&out_before V and drove the bus to $&bus_own V"
  quit 1
end

* compare before and after
let shift_mv = abs(out_after - out_before)*1e3
let drift_mv = (out_later - out_after)*1e3
let offset_high_mv = (out_high - out_before)*1e3

* read the output when the group's first slot is judged
* That is 4 cycles after MODE rises, 10.3 ns into the slot for SEL and 120 ns
* of settling, while VBP_SH still recovers from the MODE edge.
let half_supply = v(vdd)[0]/2
let mode_rise = -1
meas tran mode_rise when v(mode)=$&half_supply rise=1
if mode_rise < 0
  echo "mode_cycle: error: MODE never rose"
  quit 1
end
let first_time = mode_rise + 4*160n + 10.3n + 120n
let out_first = -1
meas tran out_first find v(out_a) at=$&first_time
if out_first < 0
  echo "mode_cycle: error: no read-out at the first slot"
  quit 1
end
let offset_first_mv = (out_first - out_before)*1e3
let first_slot_mv = abs(offset_first_mv - offset_high_mv)

* track INN over the cycle
meas tran inn_min_v min v(xsh_a.inn) from=2.95u to=15.8u
meas tran inn_max_v max v(xsh_a.inn) from=2.95u to=15.8u

* time the bias back to within 1 mV of its late value
meas tran vbp_settled avg v(vbp_a) from=10.6u to=10.99u
meas tran vbp_early avg v(vbp_a) from=3.45u to=3.55u
let vbp_error = abs(v(vbp_a) - vbp_settled)
meas tran vbp_back when vbp_error=1m cross=last from=3u to=10.6u
let vbp_recovery_ns = (vbp_back - 3u)*1e9
let vbp_shift_mv = (vbp_early - vbp_settled)*1e3

* report the figures, then diagnostics
print shift_mv first_slot_mv inn_min_v inn_max_v vbp_recovery_ns
print drift_mv offset_high_mv offset_first_mv vbp_shift_mv out_before out_after
wrdata mode_cycle.dat v(out_a) v(mode)
.endc

.end
