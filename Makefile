# indsh column readout channel

SHELL := /bin/bash

# tool locations, where the environment leaves them unset or empty
PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
FLOW_HOME := $(or $(FLOW_HOME),/opt/orfs/flow)
PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export PDK_ROOT FLOW_HOME PYTHON_EXE

# Tools keep their state and temporary files inside build/, so a build writes
# nothing outside the clone and runs with an empty or read-only HOME.
export HOME := $(CURDIR)/build/home
export TMPDIR := $(CURDIR)/build/tmp
$(shell mkdir -p $(HOME) $(TMPDIR))

# Every recipe that reads the kit starts with this check, so a wrong PDK_ROOT
# is named before a tool fails on a missing file.
KIT := $(PDK_ROOT)/ihp-sg13g2
check_kit = @test -d $(KIT)/libs.tech || { echo "$@: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }

XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

.PHONY: all netlist layout sim signoff test test-build test-channel-error test-netlist clean

# a recipe that fails leaves no target
.DELETE_ON_ERROR:


all: netlist rtl layout extracted

# netlist every leaf cell
netlist: $(NETLISTS)

# xschem writes into a folder of its own, and the netlist moves into place
# only when xschem exits cleanly and the netlist holds the cell's ports and devices.
build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/check_netlist.tcl
	$(check_kit)
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@mkdir -p $(@D)/$*.new $(HOME)/.xschem
	@rm -f $@ $(@D)/$*.new/$*.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D)/$*.new $< </dev/null \
		|| { echo "xschem failed on $< with status $$?"; rm -rf $(@D)/$*.new; exit 1; }
	@tclsh scripts/check_netlist.tcl $< xschem/$*.sym $(@D)/$*.new/$*.spice || { rm -rf $(@D)/$*.new; exit 1; }
	@mv $(@D)/$*.new/$*.spice $@ && rm -rf $(@D)/$*.new

# one bench at one corner: make sim BENCH=channel CORNER=tt
BENCH ?= channel
CORNER ?= tt
sim: all
	$(check_kit)
	tclsh scripts/watch_sim.tcl signoff/channel.toml $(BENCH) $(CORNER)

# whole sign-off of every configuration
signoff: all
	$(check_kit)
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# measurement scripts and the sequencer
TESTS := test-build test-netlist test-tgate test-bias-gm test-ctia-gain test-channel-error test-rtl test-startup-meas test-sh test-ctia test-crossed test-bus-gate test-merge-fingers test-channel-netlist test-flow test-model test-datasheet test-plots test-mim-cover
test: $(TESTS)

test-channel-error:
	tclsh tests/test_channel_error.tcl

test-netlist:
	tclsh tests/test_netlist.tcl

# a bare environment: unwritable HOME, FLOW_HOME unset, PDK_ROOT wrong
test-build:
	tclsh tests/test_build.tcl

clean:
	rm -rf build

-include mk/*.mk

# up to three group sequencers in one image, for the whole-channel benches
# (a second d_cosim instance crashes ngspice)
rtl: build/rtl/mode_seq_pair.vvp
build/rtl/mode_seq_pair.vvp: rtl/mode_seq.sv benches/mode_seq_pair.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s mode_seq_pair -o $@ $^
