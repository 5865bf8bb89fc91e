CTIA held output against steps of VDD and VSS

.include ../spice/ctia.spice

* build one integrator with its own bias on its own supply pair
* References, detector ends and clocks come from ground, as they reach a
* channel in the array from the edge, so a step of the channel's rails moves
* them only through the channel's own couplings.
.subckt hold_case VDD VSS RST RST_B INT INT_B OUT
xbias VDD VSS vbp vbp_sh bias_gm
vvrst vrst_src 0 1.5
rvrst vrst_src vrst 1k
vclo clo_src 0 0.35
rclo clo_src vclamp_lo 1k
vchi chi_src 0 2.65
rchi chi_src vclamp_hi 1k
vrefhi refhi_src 0 3.0
rrefhi refhi_src ref_hi 1k
vdetlo detlo_src 0 0.5
rdetlo detlo_src det_lo 1k
xrref ref_hi det VSS rppd w=0.5u l=1946u m=1 b=0
xrdet det det_lo VSS rppd w=0.5u l=1946u m=1 b=0
xctia VDD VSS det vrst vclamp_lo vclamp_hi vbp RST RST_B INT INT_B OUT ctia
xwire OUT VSS cparasitic c=15f
.ends hold_case

* reset until 2.24 us, integration until 4.24 us, then hold
vrstck rst_src 0 PWL(0 {vdd} 2.24u {vdd} 2.241u 0)
rrst rst_src RST 200
vrstbck rstb_src 0 PWL(0 0 2.24u 0 2.241u {vdd})
rrstb rstb_src RST_B 200
vintck int_src 0 PWL(0 {vdd} 4.24u {vdd} 4.241u 0)
rint int_src INT 200
vintbck intb_src 0 PWL(0 0 4.24u 0 4.241u {vdd})
rintb intb_src INT_B 200

* steady rails, VDD 50 mV down and VSS 50 mV up at 5 us
vdd vdd 0 {vdd}
vdd_low vdd_low 0 PWL(0 {vdd} 5u {vdd} 5.1u {vdd-0.05})
vss_high vss_high 0 PWL(0 0 5u 0 5.1u 0.05)
xref vdd 0 RST RST_B INT INT_B out_ref hold_case
xvdd vdd_low 0 RST RST_B INT INT_B out_vdd hold_case
xvss vdd vss_high RST RST_B INT INT_B out_vss hold_case

.save v(out_ref) v(out_vdd) v(out_vss)

.control
echo "ctia_supply: transient to 8 us"
tran 10n 8u 0 20n

* held levels before and 2.8 us after the steps
let ref_before = -1
let ref_after = -1
let vdd_before = -1
let vdd_after = -1
let vss_before = -1
let vss_after = -1
meas tran ref_before find v(out_ref) at=4.9u
meas tran ref_after find v(out_ref) at=7.9u
meas tran vdd_before find v(out_vdd) at=4.9u
meas tran vdd_after find v(out_vdd) at=7.9u
meas tran vss_before find v(out_vss) at=4.9u
meas tran vss_after find v(out_vss) at=7.9u
if ref_before < 0 | ref_after < 0 | vdd_before < 0 | vdd_after < 0 | vss_before < 0 | vss_after < 0
  echo "ctia_supply: error: no held level"
  quit 1
end

* every copy must hold the same charge before the steps
let drift_mv = (ref_after - ref_before)*1000
if abs(drift_mv) > 1
  echo "ctia_supply: error: the reference copy is not holding, it moved $&drift_mv mV"
  quit 1
end
if abs(vdd_before - ref_before) > 1e-3 | abs(vss_before - ref_before) > 1e-3
  echo "ctia_supply: error: the copies differ before the steps"
  quit 1
end

* change against the steady copy, and the worse of the two steps
let vdd_step_mv = (vdd_after - vdd_before)*1000 - drift_mv
let vss_step_mv = (vss_after - vss_before)*1000 - drift_mv
let hold_mv = abs(vdd_step_mv)
if abs(vss_step_mv) > hold_mv
  let hold_mv = abs(vss_step_mv)
end
let held_v = ref_before
print held_v drift_mv
print vdd_step_mv vss_step_mv hold_mv
.endc

.end
