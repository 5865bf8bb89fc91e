whole channel, one line, saturated neighbour before a group's first slot, and the longest hold

.include ../spice/channel.spice
.include mode_seq_pair.spice
.include channel_bench.spice

* line schedule and channel clocks
.include line_clocks.spice

* Run this bench at reltol 1e-3 against the configuration's 1e-4, which moved
* error_mv by less than 0.1% of its limit at every corner and saves about a
* fifth of the run. This line follows the configuration's own .option line in
* the deck, so it overrides reltol for this bench alone.
.options reltol=1e-3

* Three channels share the bus, each in a group of its own.
* b, the neighbour, is driven past the clamp and takes the last slot of group 0.
* a, judged, takes the first slot of group 1, so it starts from a bus left at
*   the clamp level and from a bias that has had only the four cycles before
*   the slot to recover.
* c, judged, takes slot 383, the last of group 7 and of the line. It holds from
*   65.26 us in line 0 to its slot at 62.56 us in line 1 (67 us, the longest
*   hold), and its MODE falls 0.48 us before the auto-zero of line 0.
* Line 0 integrates and line 1 reads out.
.param slot_a=48
.param slot_b=47
.param slot_c=383

* judged pixels near both ends of the range, neighbour past the clamp
vrefhi_a refhi_a 0 2.463
vdetlo_a detlo_a 0 0.5
xdet_a refhi_a det_a detlo_a detector_pair
vrefhi_b refhi_b 0 2.580
vdetlo_b detlo_b 0 0.5
xdet_b refhi_b det_b detlo_b detector_pair
vrefhi_c refhi_c 0 2.532
vdetlo_c detlo_c 0 0.5
xdet_c refhi_c det_c detlo_c detector_pair

* sequencers of groups 1, 0 and 7
xseq vdd_lv 0 clk rst_n line_start vdd_lv 0 0 0 0 0 vdd_lv vdd_lv vdd_lv hc_a hc_b hc_c mode_seq_pair
xmode_a vdd vdd_lv 0 hc_a mode_a mode_a_b group_mode
xmode_b vdd vdd_lv 0 hc_b mode_b mode_b_b group_mode
xmode_c vdd vdd_lv 0 hc_c mode_c mode_c_b group_mode

* bus slots
xsel_a sel_a sel_a_b slot_clock k={slot_a}
xsel_b sel_b sel_b_b slot_clock k={slot_b}
xsel_c sel_c sel_c_b slot_clock k={slot_c}

* channels and bus
xa vdd 0 det_a vrst vcm vcllo vclhi rst rst_b int int_b smp smp_b az az_b flp flp_b sel_a sel_a_b mode_a mode_a_b bus channel
xb vdd 0 det_b vrst vcm vcllo vclhi rst rst_b int int_b smp smp_b az az_b flp flp_b sel_b sel_b_b mode_b mode_b_b bus channel
xc vdd 0 det_c vrst vcm vcllo vclhi rst rst_b int int_b smp smp_b az az_b flp flp_b sel_c sel_c_b mode_c mode_c_b bus channel
xbus bus held vdd 0 output_bus channels=3

.tran 5n {t0+tline+tslot(slot_c)+tcyc+0.1u} 0 50n
.save v(bus) v(mode_a) v(mode_b) v(mode_c) v(xc.sh_out) i(vrefhi_a) i(vdetlo_a) i(vrefhi_c) i(vdetlo_c)

* input charge of line 0, from RST opening to INT opening
.meas tran charge_l0_a integ par('-i(vrefhi_a)-i(vdetlo_a)') from={t0+t_rst_open} to={t0+t_int_open}
.meas tran charge_l0_c integ par('-i(vrefhi_c)-i(vdetlo_c)') from={t0+t_rst_open} to={t0+t_int_open}

* bus in line 1, 120 ns after SEL closes
.meas tran bus_l0_a find v(bus) at={t0+tline+tslot(slot_a)+tsel+120n}
.meas tran bus_l0_c find v(bus) at={t0+tline+tslot(slot_c)+tsel+120n}
.meas tran neighbour_bus find v(bus) at={t0+tline+tslot(slot_b)+tsel+120n}

* droop of the slot-383 channel, a diagnostic figure
* Its held output once the hold loop has settled, 2 us after FLP closes in
* line 0 (the output slews in hold mode for about 0.6 us at tt), against the
* same output at the read-out (120 ns after SEL closes), and against the
* output just before its MODE rises in line 1, which leaves out the
* high-current offset.
.meas tran held_c_start find v(xc.sh_out) at={t0+t_flp_close+2u}
.meas tran held_c_read find v(xc.sh_out) at={t0+tline+tslot(slot_c)+tsel+120n}
.meas tran held_c_hold find v(xc.sh_out) at={t0+tline+tslot(48*7-4)-10n}
.meas tran droop_c_mv param='(held_c_read-held_c_start)*1e3'
.meas tran droop_c_hold_mv param='(held_c_hold-held_c_start)*1e3'

* references of the ideal transfer
.meas tran cint param='cint_value'
.meas tran vrst param='1.5'
.end
