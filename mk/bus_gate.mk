# Bus gate bench test

.PHONY: test-bus-gate

# known capacitors under the bench's measurement
test-bus-gate:
	tclsh tests/test_bus_gate.tcl
