* Group sequencers in co-simulation, up to three groups

.subckt mode_seq_pair VDD_LV VSS CLK RST_N LINE_START
+ A0 A1 A2 B0 B1 B2 C0 C1 C2 HC_FIRST HC_SECOND HC_THIRD

* logic inputs at one threshold
ainputs [CLK RST_N LINE_START A2 A1 A0 B2 B1 B0 C2 C1 C0]
+ [clk_d rst_n_d line_start_d a2_d a1_d a0_d b2_d b1_d b0_d c2_d c1_d c0_d] pair_inputs
.model pair_inputs adc_bridge in_low={0.5*vdd_lv} in_high={0.5*vdd_lv}

* every sequencer in one Icarus image
aseq [clk_d rst_n_d line_start_d a2_d a1_d a0_d b2_d b1_d b0_d c2_d c1_d c0_d]
+ [hc_first_d hc_second_d hc_third_d] mode_seq_pair_rtl
.model mode_seq_pair_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_seq_pair.vvp"]

* standard-cell output stages
* Edges of 0.5 ns, as a 1.2 V cell gives into the shifter's source input and
* its wire. With 0.2 ns, ngspice stopped on a time step too small inside the
* level shifter at ff_hot.
aoutput [hc_first_d hc_second_d hc_third_d] [hc_first_cell hc_second_cell hc_third_cell] pair_output
.model pair_output dac_bridge out_low=0 out_high={vdd_lv} out_undef={0.5*vdd_lv} t_rise=0.5n t_fall=0.5n
rdrive_first hc_first_cell HC_FIRST 300
rdrive_second hc_second_cell HC_SECOND 300
rdrive_third hc_third_cell HC_THIRD 300

.ends
