# Sequencer benches and flow

SEQ_PARAMS ?= model/sh_tt.params

.PHONY: seq-tb seq-reset seq-flow test-flow

rtl: build/rtl/seq_tb.vvp build/rtl/seq_reset.vvp

# self-checking bench around the S&H model
build/rtl/seq_tb.vvp: rtl/mode_seq.sv model/sh_model.sv benches/seq_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s seq_tb -o $@ $^

seq-tb: build/rtl/seq_tb.vvp
	$(VVP) -N $< +sh_params=$(SEQ_PARAMS)

# reset test
build/rtl/seq_reset.vvp: rtl/mode_seq.sv benches/seq_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s seq_reset -o $@ $^

seq-reset: build/rtl/seq_reset.vvp
	$(VVP) -N $<

# stock OpenROAD flow at the slow and fast corners
seq-flow:
	tclsh flow/seq_flow.tcl

# flow report reading against known reports
test-flow:
	tclsh tests/test_flow_reports.tcl

# picture of the routed sequencer, from the last seq-flow run
SEQ_GDS := build/seq_flow/results/ihp-sg13g2/mode_seq/base/6_final.gds
.PHONY: seq-plot
seq-plot:
	$(check_kit)
	@test -f $(SEQ_GDS) || { echo "seq-plot: no $(SEQ_GDS), run make seq-flow first"; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $(SEQ_GDS) mode_seq doc/seq_flow.png 600
