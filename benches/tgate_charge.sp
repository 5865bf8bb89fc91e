Transmission gate charge injection into a virtual ground

* supply, and the far side at VRST through the reference's source impedance
vdd vdd 0 {vdd}
vfar far_src 0 1.5
rfar far_src a 1k

* clocks, closed at the start and opening at 50 ns with 1 ns edges through 200 Ohm
vck ck_src 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rck ck_src ck 200
vckb ckb_src 0 pwl(0 0 50n 0 51n {vdd})
rckb ckb_src ck_b 200

xgate a b ck ck_b vdd 0 tgate

* virtual ground held on 2 pF of the kit's MIM, as much as Cint
xhold b 0 cap_cmim w=36.45u l=36.45u m=1

* calibration charge of exactly 5 fC into B at 500 ns, with the gate open
* The step that it makes gives the capacitance at B, junctions included.
ical 0 b pulse(0 50n 500n 1n 1n 99n 1)

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
.save time v(a) v(b)

.control
set num_threads=1
echo "tgate_charge: opens at 50 ns, 5 fC calibration at 500 ns"
tran 0.1n 1u

* sample B before the edge, after it, and after the calibration charge
meas tran b_closed find v(b) at=45n
meas tran a_closed find v(a) at=45n
meas tran b_open find v(b) at=450n
meas tran b_cal find v(b) at=950n

* refuse a gate that was not closed, or a node that took no calibration charge
if abs(b_closed - 1.5) > 0.01 or abs(a_closed - 1.5) > 0.01
  echo "tgate_charge: error: B sits at $&b_closed V and A at $&a_closed V before the edge, not at 1.5 V"
  quit 1
end
let cal_step = b_cal - b_open
if cal_step < 1e-4
  echo "tgate_charge: error: the calibration charge moved B by only $&cal_step V"
  quit 1
end

* charge from the step at the edge, against the calibration step
let hold_pf = 5e-15 / cal_step * 1e12
let step_uv = (b_open - b_closed) * 1e6
let inject_fc = 5 * (b_open - b_closed) / cal_step
print hold_pf step_uv
print inject_fc
.endc

.end
