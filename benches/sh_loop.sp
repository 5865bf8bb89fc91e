S&H loop stability, both modes

.include ../spice/bus_load.spice

* build one case with static clocks
* The network is that of sample_hold, with INN split at the op-amp pin.
.subckt loop_case VDD VSS CM_SRC IN_SRC INN_AMP INN_NET OUT BUS
+ mode=0 sel=0 flp=0 az=0 smp=0
xbias VDD VSS vbp_ctia vbp bias_gm
rcm CM_SRC vcm 1k
rin IN_SRC vin 10k
vmode mode_src VSS {mode*vdd}
rmode mode_src mode 200
vmodeb modeb_src VSS {(1-mode)*vdd}
rmodeb modeb_src mode_b 200
vsel sel_src VSS {sel*vdd}
rsel sel_src sel 200
vselb selb_src VSS {(1-sel)*vdd}
rselb selb_src sel_b 200
vflp flp_src VSS {flp*vdd}
rflp flp_src flp 200
vflpb flpb_src VSS {(1-flp)*vdd}
rflpb flpb_src flp_b 200
vaz az_src VSS {az*vdd}
raz az_src az 200
vazb azb_src VSS {(1-az)*vdd}
razb azb_src az_b 200
vsmp smp_src VSS {smp*vdd}
rsmp smp_src smp 200
vsmpb smpb_src VSS {(1-smp)*vdd}
rsmpb smpb_src smp_b 200
xamp VDD VSS vcm INN_AMP OUT BUS sel sel_b mode mode_b vbp sh_amp
xch INN_NET top cap_cmim w=36.5e-6 l=36.5e-6 m=1
xsmp vin top smp smp_b VDD VSS tgate
xaz OUT INN_NET az az_b VDD VSS tgate
xflp top OUT flp flp_b VDD VSS tgate
xwire_top top VSS cparasitic c=10f
xwire_inn INN_NET VSS cparasitic c=5f
xwire_out OUT VSS cparasitic c=10f
.ends loop_case

* set supplies and references
vdd vdd 0 {vdd}
vcm cm_src 0 1.5
vin in_src 0 1.5
vbus bus_src 0 1.5
vheld held_src 0 1.5

* hold 0.5 V and 2.5 V in high-current mode into the bus
* Each bus carries the open gates of the group's other 47 channels, whose
* held outputs sit at 1.5 V, and a cap_cmim for the rest of 3 pF.
* Where AZ is open, a 1 GH choke from OUT sets INN's operating point and the
* held level, and is open at the frequencies of interest.
xhigh_lo vdd 0 cm_src in_src inn_amp_high_lo inn_net_high_lo out_high_lo bus_high_lo loop_case
+ mode=1 sel=1 flp=1
xbus_high_lo bus_high_lo held_high_lo vdd 0 output_bus
rheld_high_lo held_src held_high_lo 1k
ldc_high_lo out_high_lo dc_high_lo 1g
vdc_high_lo dc_high_lo inn_net_high_lo -1
xhigh_hi vdd 0 cm_src in_src inn_amp_high_hi inn_net_high_hi out_high_hi bus_high_hi loop_case
+ mode=1 sel=1 flp=1
xbus_high_hi bus_high_hi held_high_hi vdd 0 output_bus
rheld_high_hi held_src held_high_hi 1k
ldc_high_hi out_high_hi dc_high_hi 1g
vdc_high_hi dc_high_hi inn_net_high_hi 1

* hold 0.5 V and 2.5 V in hold mode, bus held by another channel
xhold_lo vdd 0 cm_src in_src inn_amp_hold_lo inn_net_hold_lo out_hold_lo bus_hold_lo loop_case
+ flp=1
xbus_hold_lo bus_hold_lo held_hold_lo vdd 0 output_bus
rheld_hold_lo held_src held_hold_lo 1k
rbus_hold_lo bus_src bus_hold_lo 1k
ldc_hold_lo out_hold_lo dc_hold_lo 1g
vdc_hold_lo dc_hold_lo inn_net_hold_lo -1
xhold_hi vdd 0 cm_src in_src inn_amp_hold_hi inn_net_hold_hi out_hold_hi bus_hold_hi loop_case
+ flp=1
xbus_hold_hi bus_hold_hi held_hold_hi vdd 0 output_bus
rheld_hold_hi held_src held_hold_hi 1k
rbus_hold_hi bus_src bus_hold_hi 1k
ldc_hold_hi out_hold_hi dc_hold_hi 1g
vdc_hold_hi dc_hold_hi inn_net_hold_hi 1

* sample in hold mode, AZ closing the loop
xsample vdd 0 cm_src in_src inn_amp_sample inn_net_sample out_sample bus_sample loop_case
+ az=1 smp=1
xbus_sample bus_sample held_sample vdd 0 output_bus
rheld_sample held_src held_sample 1k
rbus_sample bus_src bus_sample 1k

* inject at each op-amp's INN pin
* The loop gain comes from Middlebrook's double injection, one .ac run with a
* series voltage and one with a shunt current, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds with loading on both sides.
vinj_high_lo inn_amp_high_lo inn_net_high_lo dc 0 ac 0
iinj_high_lo 0 inn_amp_high_lo dc 0 ac 0
vinj_high_hi inn_amp_high_hi inn_net_high_hi dc 0 ac 0
iinj_high_hi 0 inn_amp_high_hi dc 0 ac 0
vinj_hold_lo inn_amp_hold_lo inn_net_hold_lo dc 0 ac 0
iinj_hold_lo 0 inn_amp_hold_lo dc 0 ac 0
vinj_hold_hi inn_amp_hold_hi inn_net_hold_hi dc 0 ac 0
iinj_hold_hi 0 inn_amp_hold_hi dc 0 ac 0
vinj_sample inn_amp_sample inn_net_sample dc 0 ac 0
iinj_sample 0 inn_amp_sample dc 0 ac 0

.control
set cases = ( high_lo high_hi hold_lo hold_hi sample )

* check every held level first
echo "sh_loop: operating point"
op
let level_high_lo = 0.5
let level_high_hi = 2.5
let level_hold_lo = 0.5
let level_hold_hi = 2.5
let level_sample = 1.5
foreach case $cases
  let offset = v(out_$case) - level_$case
  if abs(offset) > 0.05
    echo "sh_loop: error: case $case holds its output $&offset V off its level"
    quit 1
  end
end

* inject voltage, then current
echo "sh_loop: voltage injection"
foreach case $cases
  alter vinj_$case ac=1
end
ac dec 50 10k 1g
echo "sh_loop: current injection"
foreach case $cases
  alter vinj_$case ac=0
  alter iinj_$case ac=1
end
ac dec 50 10k 1g

* find each crossover and margin
foreach case $cases
  let tv_$case = -ac1.v(inn_net_$case)/ac1.v(inn_amp_$case)
  let ti_$case = ac2.i(vinj_$case)/(1 - ac2.i(vinj_$case))
  let t_$case = (tv_$case*ti_$case - 1)/(tv_$case + ti_$case + 2)
  let tdb_$case = db(t_$case)
  let tph_$case = 180/pi*cph(t_$case)
  meas ac gain_10k_db_$case find tdb_$case at=10k
  meas ac ugf_$case when tdb_$case=0 fall=1
  meas ac phase_$case find tph_$case when tdb_$case=0 fall=1
  let pm_$case = 180 + phase_$case
  let ugf_mhz_$case = ugf_$case/1e6
  let gain = gain_10k_db_$case
  if gain < 40
    echo "sh_loop: error: case $case has only $&gain dB of loop gain at 10 kHz"
    quit 1
  end
end

* report the worst case of each mode
if pm_high_lo < pm_high_hi
  let pm_high_deg = pm_high_lo
  let ugf_high_mhz = ugf_mhz_high_lo
else
  let pm_high_deg = pm_high_hi
  let ugf_high_mhz = ugf_mhz_high_hi
end
if pm_hold_lo < pm_hold_hi
  let pm_holdloop_deg = pm_hold_lo
  let ugf_holdloop_mhz = ugf_mhz_hold_lo
else
  let pm_holdloop_deg = pm_hold_hi
  let ugf_holdloop_mhz = ugf_mhz_hold_hi
end
let pm_sample_deg = pm_sample
let ugf_sample_mhz = ugf_mhz_sample
if pm_sample_deg < pm_holdloop_deg
  let pm_hold_deg = pm_sample_deg
  let ugf_hold_mhz = ugf_sample_mhz
else
  let pm_hold_deg = pm_holdloop_deg
  let ugf_hold_mhz = ugf_holdloop_mhz
end
print pm_high_deg pm_hold_deg pm_sample_deg pm_holdloop_deg
print ugf_high_mhz ugf_hold_mhz ugf_sample_mhz ugf_holdloop_mhz
foreach case $cases
  print pm_$case ugf_mhz_$case gain_10k_db_$case
end
.endc

.end
