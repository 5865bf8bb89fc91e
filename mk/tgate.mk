# Transmission gate bench test

.PHONY: test-tgate

# known charges under the injection bench's measurement
test-tgate:
	tclsh tests/test_tgate_charge.tcl
