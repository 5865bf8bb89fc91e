# Sequencer in the stock flow

FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = mode_seq
export DESIGN_NICKNAME = mode_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/mode_seq.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/mode_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, with room for the 5% derate on hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree with the SDC read again, so the
# propagated clock is the one that is repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/flow/post_cts.tcl
export SEQ_SDC = $(SDC_FILE)

# Tracks on the cells' grid route faster than the platform's own.
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
