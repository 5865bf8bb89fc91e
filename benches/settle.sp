S&H bus settling, both directions

.include ../spice/sample_hold.spice
.include ../spice/bus_load.spice

* set supplies, common mode and held level
vdd vdd 0 {vdd}
vcm vcm_src 0 1.5
rcm vcm_src vcm 1k
vheld held_src 0 1.5
rheld held_src held 1k

* bias each channel on its own
xbias_a vdd 0 vbp_ctia_a vbp_a bias_gm
xbias_b vdd 0 vbp_ctia_b vbp_b bias_gm

* feed the held levels through the CTIA's output impedance
vin_a vin_a_src 0 0.5
rin_a vin_a_src vin_a 10k
vin_b vin_b_src 0 2.5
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

* switch both to high-current mode 2.5 us before the first slot
vmode mode_src 0 PULSE(0 {vdd} 1.5u 1n 1n 1 2)
rmode mode_src mode 200
vmodeb modeb_src 0 PULSE({vdd} 0 1.5u 1n 1n 1 2)
rmodeb modeb_src mode_b 200

* drive the bus in turn
* A holds the bus while both cells track, to give the operating point a
* driven bus. A then sets it to 0.5 V in one slot, and B drives it up and A
* back down for 1 us each, so the final value is taken with the gate closed.
vsela sela_src 0 PWL(0 {vdd} 0.9u {vdd} 0.901u 0 4.01u 0 4.011u {vdd} 4.16u {vdd} 4.161u 0
+ 5.18u 0 5.181u {vdd} 6.18u {vdd} 6.181u 0)
rsela sela_src sel_a 200
vselab selab_src 0 PWL(0 0 0.9u 0 0.901u {vdd} 4.01u {vdd} 4.011u 0 4.16u 0 4.161u {vdd}
+ 5.18u {vdd} 5.181u 0 6.18u 0 6.181u {vdd})
rselab selab_src sel_a_b 200
vselb selb_src 0 PWL(0 0 4.17u 0 4.171u {vdd} 5.17u {vdd} 5.171u 0)
rselb selb_src sel_b 200
vselbb selbb_src 0 PWL(0 {vdd} 4.17u {vdd} 4.171u 0 5.17u 0 5.171u {vdd})
rselbb selbb_src sel_b_b 200

* place two channels on one bus
xsh_a vdd 0 vin_a vcm vbp_a smp smp_b az az_b flp flp_b sel_a sel_a_b mode mode_b out_a bus sample_hold
xsh_b vdd 0 vin_b vcm vbp_b smp smp_b az az_b flp flp_b sel_b sel_b_b mode mode_b out_b bus sample_hold

* load the bus with the rest of the group
xbus bus held vdd 0 output_bus channels=2

.control
save v(bus) v(sel_a) v(sel_b) v(vdd)

* Limit the step to 0.5 ns, because the 1 mV band sits in a slow tail where
* coarser steps move the exit by about 1 ns.
echo "settle: bus steps, transient to 6.2 us"
tran 0.5n 6.2u

* measure final values well after closure
meas tran final_rise avg v(bus) from=5.10u to=5.165u
meas tran final_fall avg v(bus) from=6.10u to=6.175u
let step_v = final_rise - final_fall
print step_v

* find the gate closures
let half_supply = v(vdd)[0]/2
meas tran closed_rise when v(sel_b)=$&half_supply rise=1
meas tran closed_fall when v(sel_a)=$&half_supply rise=2

* find the last exit from the 1 mV band
let error_rise = abs(v(bus) - final_rise)
let error_fall = abs(v(bus) - final_fall)
meas tran left_rise when error_rise=1m cross=last from=4.17u to=5.165u
meas tran left_fall when error_fall=1m cross=last from=5.18u to=6.175u

* refuse a bus that did not step by 2 V
if abs(step_v - 2) > 0.1
  echo "settle: error: the bus stepped by $&step_v V, not 2 V"
  quit 1
end

* report the slower direction
let settle_rise_ns = (left_rise - closed_rise)*1e9
let settle_fall_ns = (left_fall - closed_fall)*1e9
if settle_rise_ns > settle_fall_ns
  let settle_ns = settle_rise_ns
else
  let settle_ns = settle_fall_ns
end
print settle_ns settle_rise_ns settle_fall_ns
wrdata settle.dat v(bus) v(sel_a) v(sel_b)
.endc

.end
