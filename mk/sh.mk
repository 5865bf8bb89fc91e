# S&H bench tests

.PHONY: test-sh

# bench measurements against known waveforms
test-sh:
	tclsh tests/test_sh_meas.tcl
