CTIA loop stability, reset and integrating loops

.include ../spice/ctia.spice
.include ../spice/sample_hold.spice
.include ../spice/bus_load.spice

* build one case with static clocks
* The op-amp output is split from the network at the probe (AMP to NET), and
* the S&H tracks, so the CTIA drives SMP and Ch as it does when sampling.
.subckt loop_case VDD VSS AMP NET rst=0 level=1.5
xbias VDD VSS vbp vbp_sh bias_gm

* references through 1 kOhm
vvrst vrst_src VSS 1.5
rvrst vrst_src vrst 1k
vclo clo_src VSS 0.35
rclo clo_src vclamp_lo 1k
vchi chi_src VSS 2.65
rchi chi_src vclamp_hi 1k
vvcm vcm_src VSS 1.5
rvcm vcm_src vcm 1k

* detector pair, 1 MOhm each, 500 kOhm at DET
vrefhi refhi_src VSS 2.5
rrefhi refhi_src vref_hi 1k
vdetlo detlo_src VSS 0.5
rdetlo detlo_src vdet_lo 1k
xrref vref_hi det VSS rppd w=0.5u l=1946u m=1 b=0
xrdet det vdet_lo VSS rppd w=0.5u l=1946u m=1 b=0

* clocks held at their level through 200 Ohm
vrstck rst_src VSS {rst*vdd}
rrstck rst_src rst 200
vrstbck rstb_src VSS {(1-rst)*vdd}
rrstbck rstb_src rst_b 200
vintck int_src VSS {vdd}
rintck int_src int 200
vintbck intb_src VSS 0
rintbck intb_src int_b 200
vsmpck smp_src VSS {vdd}
rsmpck smp_src smp 200
vsmpbck smpb_src VSS 0
rsmpbck smpb_src smp_b 200
vazck az_src VSS {vdd}
razck az_src az 200
vazbck azb_src VSS 0
razbck azb_src az_b 200
vflpck flp_src VSS 0
rflpck flp_src flp 200
vflpbck flpb_src VSS {vdd}
rflpbck flpb_src flp_b 200
vselck sel_src VSS 0
rselck sel_src sel 200
vselbck selb_src VSS {vdd}
rselbck selb_src sel_b 200
vmodeck mode_src VSS 0
rmodeck mode_src mode 200
vmodebck modeb_src VSS {vdd}
rmodebck modeb_src mode_b 200

* integrator split at the op-amp output
xamp VDD VSS vrst inn AMP vbp vclamp_lo vclamp_hi ctia_amp
xfb VDD VSS det inn NET rst rst_b int int_b ctia_fb

* DC-only path around Cint
* With RST open, a 1 GH choke holds NET at level - VRST above INN for the
* operating point and is open at every frequency of the sweep.
lhold NET hold 1g
vhold hold inn {(1-rst)*(level-1.5)}

* S&H tracking on the CTIA output, bus held by another channel
xwire NET VSS cparasitic c=15f
xsh VDD VSS NET vcm vbp_sh smp smp_b az az_b flp flp_b sel sel_b mode mode_b
+ sh_out bus sample_hold
xbus bus bus_src VDD VSS output_bus
vbus bus_src VSS 1.5
rbus bus_src bus 10k
.ends loop_case

vdd vdd 0 {vdd}

* reset loop, then the integrating loop at three output levels
xreset vdd 0 amp_reset net_reset loop_case rst=1
xint_lo vdd 0 amp_int_lo net_int_lo loop_case rst=0 level=0.5
xint_mid vdd 0 amp_int_mid net_int_mid loop_case rst=0 level=1.5
xint_hi vdd 0 amp_int_hi net_int_hi loop_case rst=0 level=2.5

* Tian probes, voltage in series and current into the network side
vinj_reset net_reset amp_reset dc 0 ac 0
iinj_reset 0 net_reset dc 0 ac 0
vinj_int_lo net_int_lo amp_int_lo dc 0 ac 0
iinj_int_lo 0 net_int_lo dc 0 ac 0
vinj_int_mid net_int_mid amp_int_mid dc 0 ac 0
iinj_int_mid 0 net_int_mid dc 0 ac 0
vinj_int_hi net_int_hi amp_int_hi dc 0 ac 0
iinj_int_hi 0 net_int_hi dc 0 ac 0

.control
set cases = ( reset int_lo int_mid int_hi )

* check the operating point of every case
echo "ctia_loop: operating point"
op
let level_reset = 1.5
let level_int_lo = 0.5
let level_int_mid = 1.5
let level_int_hi = 2.5
foreach case $cases
  let error = v(net_$case) - level_$case
  if abs(error) > 0.02
    echo "ctia_loop: error: case $case sits $&error V off its level"
    quit 1
  end
end

* inject voltage, then current
echo "ctia_loop: voltage injection"
foreach case $cases
  alter vinj_$case ac=1
end
ac dec 50 1k 1g
echo "ctia_loop: current injection"
foreach case $cases
  alter vinj_$case ac=0
  alter iinj_$case ac=1
end
ac dec 50 1k 1g

* combine the two runs and find each crossover
foreach case $cases
  let v1 = ac1.v(net_$case)
  let i1 = ac1.i(vinj_$case)
  let v2 = ac2.v(net_$case)
  let i2 = ac2.i(vinj_$case)
  let t_$case = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tdb_$case = db(t_$case)
  let tph_$case = 180/pi*cph(t_$case)
  let ugf_$case = -1
  let phase_$case = 1
  meas ac ugf_$case when tdb_$case=0 fall=1
  meas ac phase_$case find tph_$case when tdb_$case=0 fall=1
  let found = ugf_$case
  let phase = phase_$case
  if found < 0
    echo "ctia_loop: error: no crossover found in case $case"
    quit 1
  end
  if phase > 0
    echo "ctia_loop: error: no phase found at the crossover of case $case"
    quit 1
  end
  let pm_$case = 180 + phase_$case
  let ugf_mhz_$case = ugf_$case/1e6
  let gain_$case = -1000
  meas ac gain_$case find tdb_$case at=1k
  let gain = gain_$case
  if gain < 20
    echo "ctia_loop: error: case $case has only $&gain dB of loop gain at 1 kHz"
    quit 1
  end
end

* report the worst integrating level and the worse loop
let pm_reset_deg = pm_reset
let ugf_mhz = ugf_mhz_reset
let pm_int_deg = pm_int_mid
let ugf_int_mhz = ugf_mhz_int_mid
if pm_int_lo < pm_int_deg
  let pm_int_deg = pm_int_lo
  let ugf_int_mhz = ugf_mhz_int_lo
end
if pm_int_hi < pm_int_deg
  let pm_int_deg = pm_int_hi
  let ugf_int_mhz = ugf_mhz_int_hi
end
let pm_deg = pm_reset_deg
if pm_int_deg < pm_deg
  let pm_deg = pm_int_deg
end
print pm_deg pm_reset_deg pm_int_deg ugf_mhz ugf_int_mhz
foreach case $cases
  print pm_$case ugf_mhz_$case gain_$case
end
.endc

.end
