# beam_state on ihp-sg13g2, stock OpenROAD-flow-scripts
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = beam_state
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/beam_state.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/beam_state.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# With the platform's margin the power ring's via stacks came within spacing of the pins on
# Metal3, and the router never cleared those two violations. This margin leaves about 6 um
# between the die edge and the ring.
export CORE_MARGIN = 25

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Repair sees both corners, with margin for the sign-off timer's own extraction.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the clock ports, not from the built tree, so the stock repair after
# clock tree synthesis already sees the final constraints and needs no POST_CTS_TCL.

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
