Hold-mode S&H op-amp current on the self-contained channel netlist

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include channel_extracted.spice

.option method=gear reltol=1e-4
.temp 27
.param vdd=3.3

* meter the S&H supply alone
* The bias generator has its own supply, as in the sh_current bench.
vdd vdd 0 {vdd}
vmeter vdd vdd_sh 0
vcm vcm_src 0 1.5
rcm vcm_src vcm 1k
xbias vdd 0 vbp_ctia vbp_sh bias_gm

* feed the held level through 10 kOhm
vin vin_src 0 1.5
rin vin_src vin 10k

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

* stay in hold mode with the bus gate open
vmode mode 0 0
vmodeb mode_b 0 {vdd}
vsel sel 0 0
vselb sel_b 0 {vdd}

* place the S&H and a bus that another channel holds
xsh vdd_sh 0 vin vcm vbp_sh smp smp_b az az_b flp flp_b sel sel_b mode mode_b out bus sample_hold
xbus bus 0 cap_cmim w=44.7e-6 l=44.7e-6 m=1
vbus bus_src 0 1.5
rbus bus_src bus 1k

.control
set num_threads=1
save i(vmeter) v(out)
tran 2n 4u

* average the hold current 2.5 us after the hold began
meas tran hold_a avg i(vmeter) from=3.5u to=3.95u
meas tran out_hold avg v(out) from=3.5u to=3.95u
if abs(out_hold - 1.5) > 0.02
  echo "hold_current: error: the output does not hold 1.5 V"
  quit 1
end
let hold_ua = hold_a*1e6
echo "hold_ua = $&hold_ua"
quit 0
.endc

.end
