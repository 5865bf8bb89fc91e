# Constant-gm bias tests

.PHONY: test-bias-gm

# the drawn R1's straight segments against the first version's bent resistor
test-bias-gm: build/netlist/bias_gm.spice
	$(check_kit)
	tclsh tests/test_bias_gm_r1.tcl
