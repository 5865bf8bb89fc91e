# CTIA scripts

.PHONY: test-ctia

# INL fit, noise arithmetic and the ramp bench's current
test-ctia:
	tclsh tests/test_inl.tcl
	tclsh tests/test_noise_combine.tcl
	tclsh tests/test_ctia_meas.tcl
