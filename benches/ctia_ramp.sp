CTIA ramp linearity and output limiter

.include ../spice/ctia.spice

* build one integrator with its own bias, references and detector pair
* The far ends of the pair sit at vfar, so (vrst - vfar)/500 kOhm leaves DET,
* the two 1 MOhm resistors in parallel.
* At 0.435 V that is 130 nA at tt, so that at ss_cold, with rppd and Cint both
* about 10 % high, the output still rises 2 V before INT falls.
.subckt ramp_case VDD VSS VDD_CTIA RST RST_B INT INT_B OUT vrst=0.5 vfar=0.435 vlo=0.35 vhi=2.65
xbias VDD VSS vbp vbp_sh bias_gm
vvrst vrst_src VSS {vrst}
rvrst vrst_src vrst 1k
vclo clo_src VSS {vlo}
rclo clo_src vclamp_lo 1k
vchi chi_src VSS {vhi}
rchi chi_src vclamp_hi 1k
vfar far_src VSS {vfar}
rfar far_src far 1k
xrref far det VSS rppd w=0.5u l=1946u m=1 b=0
xrdet det far VSS rppd w=0.5u l=1946u m=1 b=0
xctia VDD_CTIA VSS det vrst vclamp_lo vclamp_hi vbp RST RST_B INT INT_B OUT ctia
xwire OUT VSS cparasitic c=15f
.ends ramp_case

* supply and line clocks: reset until 2.24 us, integration until 42.24 us
vdd vdd 0 {vdd}
vrstck rst_src 0 PWL(0 {vdd} 2.24u {vdd} 2.241u 0)
rrst rst_src RST 200
vrstbck rstb_src 0 PWL(0 0 2.24u 0 2.241u {vdd})
rrstb rstb_src RST_B 200
vintck int_src 0 PWL(0 {vdd} 42.24u {vdd} 42.241u 0)
rint int_src INT 200
vintbck intb_src 0 PWL(0 0 42.24u 0 42.241u {vdd})
rintb intb_src INT_B 200

* ramp with the limiter, and the same ramp with both limiters parked
* The limited ramp meters its CTIA supply. The gates in ctia share the
* metered pin but draw only well leakage.
vmeter vdd vdd_ctia 0
xramp vdd 0 vdd_ctia RST RST_B INT INT_B out_ramp ramp_case
xfree vdd 0 vdd RST RST_B INT INT_B out_free ramp_case vlo=0 vhi={vdd}

* no input current, for the switch charge injection
xquiet vdd 0 vdd RST RST_B INT INT_B out_quiet ramp_case vfar=0.5

* 3.6 uA into and out of DET, to drive the output into each limit
xsink vdd 0 vdd RST RST_B INT INT_B out_low ramp_case vrst=1.5 vfar={vdd}
xsource vdd 0 vdd RST RST_B INT INT_B out_high ramp_case vrst=1.5 vfar=0

.save v(out_ramp) v(out_free) v(out_quiet) v(out_low) v(out_high) i(vmeter)

.control
echo "ctia_ramp: transient to 42.6 us"
tran 10n 42.7u 0 20n

* write the ramps for the line fit
set wr_singlescale
wrdata ramp.dat v(out_ramp)
wrdata ramp_free.dat v(out_free)

* span of the judged window
let ramp_start = -1
let ramp_stop = -1
meas tran ramp_start find v(out_ramp) at=2.54u
meas tran ramp_stop find v(out_ramp) at=42.2u
if ramp_start < 0
  echo "ctia_ramp: error: no ramp start"
  quit 1
end
if ramp_stop < 0
  echo "ctia_ramp: error: no ramp end"
  quit 1
end
let span_v = ramp_stop - ramp_start

* charge into INN as RST and INT open, from the OUT step on Cint = 2 pF
let quiet_before_rst = -1
let quiet_after_rst = -1
let quiet_before_int = -1
let quiet_after_int = -1
meas tran quiet_before_rst find v(out_quiet) at=2.2u
meas tran quiet_after_rst find v(out_quiet) at=2.7u
meas tran quiet_before_int find v(out_quiet) at=42.2u
meas tran quiet_after_int find v(out_quiet) at=42.6u
if quiet_before_rst < 0 | quiet_after_rst < 0 | quiet_before_int < 0 | quiet_after_int < 0
  echo "ctia_ramp: error: no injection levels"
  quit 1
end
* OUT drifts with the op-amp offset across the detector pair until INT opens
let drift = (quiet_before_int - quiet_after_rst)/39.5u
let q_rst_fc = -(quiet_after_rst - quiet_before_rst - drift*0.46u)*2e-12*1e15
let q_int_fc = -(quiet_after_int - quiet_before_int - drift*0.04u)*2e-12*1e15
let reset_v = quiet_before_rst

* limiter levels and overshoot while driven into each limit
let clamp_lo_v = -1
let clamp_hi_v = -1
let clamp_lo_min_v = -1
let clamp_hi_max_v = -1
meas tran clamp_lo_v find v(out_low) at=42.2u
meas tran clamp_hi_v find v(out_high) at=42.2u
meas tran clamp_lo_min_v min v(out_low) from=2.24u to=42.6u
meas tran clamp_hi_max_v max v(out_high) from=2.24u to=42.6u
if clamp_lo_v < 0 | clamp_hi_v < 0 | clamp_lo_min_v < 0 | clamp_hi_max_v < 0
  echo "ctia_ramp: error: no limiter levels"
  quit 1
end

* op-amp supply current on the ramp, limiters included
* The window ends at 25 us, where OUT is still below 2.5 V at every corner,
* so that neither limiter conducts.
let ctia_a = -1
let ramp_mid = -1
meas tran ctia_a avg i(vmeter) from=2.54u to=25u
meas tran ramp_mid find v(out_ramp) at=25u
if ramp_mid > 2.5
  echo "ctia_ramp: error: OUT reached $&ramp_mid V in the current window"
  quit 1
end
let ctia_ua = ctia_a*1e6
if ctia_ua < 5
  echo "ctia_ramp: error: the CTIA op-amp draws $&ctia_ua uA"
  quit 1
end

print ctia_ua
print span_v reset_v q_rst_fc q_int_fc
print clamp_lo_v clamp_hi_v clamp_lo_min_v clamp_hi_max_v
.endc

.end
