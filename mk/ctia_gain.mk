# CTIA op-amp gain bench test

.PHONY: test-ctia-gain

# known amplifiers under the bench's measurement
test-ctia-gain:
	tclsh tests/test_ctia_gain.tcl
