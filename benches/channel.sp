whole channel, three lines, sequencer in the loop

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

* Two channels share the bus, each in a group of its own.
* b takes slot 47, the last of group 0, read out at the end of its group's window.
* a takes slot 268 of group 5, which the first cut's sampling sequence overlapped.
* Lines 0, 1 and 2 integrate and lines 1, 2 and 3 read out.
.param slot_a=268
.param slot_b=47

* detector pairs, one pixel value a line, changed at the start of a line
vrefhi_a refhi_a 0 PWL(0 2.530 {t0+tline+0.2u} 2.530 {t0+tline+0.201u} 2.482 {t0+2*tline+0.2u} 2.482 {t0+2*tline+0.201u} 2.507)
vdetlo_a detlo_a 0 0.5
xdet_a refhi_a det_a detlo_a detector_pair
vrefhi_b refhi_b 0 PWL(0 2.468 {t0+tline+0.2u} 2.468 {t0+tline+0.201u} 2.515 {t0+2*tline+0.2u} 2.515 {t0+2*tline+0.201u} 2.500)
vdetlo_b detlo_b 0 0.5
xdet_b refhi_b det_b detlo_b detector_pair

* sequencers of groups 5 and 0 (the third is not used)
xseq vdd_lv 0 clk rst_n line_start vdd_lv 0 vdd_lv 0 0 0 0 0 0 hc_a hc_b hc_unused mode_seq_pair
xmode_a vdd vdd_lv 0 hc_a mode_a mode_a_b group_mode
xmode_b vdd vdd_lv 0 hc_b mode_b mode_b_b group_mode

* bus slots
xsel_a sel_a sel_a_b slot_clock k={slot_a}
xsel_b sel_b sel_b_b slot_clock k={slot_b}

* channels and bus
xa vdd 0 det_a vrst vcm vcllo vclhi rst rst_b int int_b smp smp_b az az_b flp flp_b sel_a sel_a_b mode_a mode_a_b bus channel
xb vdd 0 det_b vrst vcm vcllo vclhi rst rst_b int int_b smp smp_b az az_b flp flp_b sel_b sel_b_b mode_b mode_b_b bus channel
xbus bus held vdd 0 output_bus channels=2

.tran 5n {t0+3*tline+tslot(slot_a)+tcyc+0.1u} 0 50n
.save v(bus) v(mode_a) v(mode_b) i(vrefhi_a) i(vdetlo_a) i(vrefhi_b) i(vdetlo_b)

* input charge of each line, from RST opening to INT opening
.meas tran charge_l0_a integ par('-i(vrefhi_a)-i(vdetlo_a)') from={t0+t_rst_open} to={t0+t_int_open}
.meas tran charge_l1_a integ par('-i(vrefhi_a)-i(vdetlo_a)') from={t0+tline+t_rst_open} to={t0+tline+t_int_open}
.meas tran charge_l2_a integ par('-i(vrefhi_a)-i(vdetlo_a)') from={t0+2*tline+t_rst_open} to={t0+2*tline+t_int_open}
.meas tran charge_l0_b integ par('-i(vrefhi_b)-i(vdetlo_b)') from={t0+t_rst_open} to={t0+t_int_open}
.meas tran charge_l1_b integ par('-i(vrefhi_b)-i(vdetlo_b)') from={t0+tline+t_rst_open} to={t0+tline+t_int_open}
.meas tran charge_l2_b integ par('-i(vrefhi_b)-i(vdetlo_b)') from={t0+2*tline+t_rst_open} to={t0+2*tline+t_int_open}

* bus in the next line, 120 ns after SEL closes
.meas tran bus_l0_a find v(bus) at={t0+tline+tslot(slot_a)+tsel+120n}
.meas tran bus_l1_a find v(bus) at={t0+2*tline+tslot(slot_a)+tsel+120n}
.meas tran bus_l2_a find v(bus) at={t0+3*tline+tslot(slot_a)+tsel+120n}
.meas tran bus_l0_b find v(bus) at={t0+tline+tslot(slot_b)+tsel+120n}
.meas tran bus_l1_b find v(bus) at={t0+2*tline+tslot(slot_b)+tsel+120n}
.meas tran bus_l2_b find v(bus) at={t0+3*tline+tslot(slot_b)+tsel+120n}

* references of the ideal transfer
.meas tran cint param='cint_value'
.meas tran vrst param='1.5'
.end
