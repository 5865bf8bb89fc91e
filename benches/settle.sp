S&H bus settling, both directions

.include ../spice/sample_hold.spice
.include ../spice/bus_load.spice
.include ../spice/settle_steps.spice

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
