# Sarvessa logic on ihp-sg13g2, through the stock flow
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = sarvessa_digital
export DESIGN_NICKNAME = sarvessa_digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sarvessa_digital.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# Both views are repaired, and the hold margin covers the step from the flow's
# estimate to the extracted wires.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid. These pitches and a 0.3 layer adjustment
# cut the router's time to about a third.
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# No decap cells among the fillers, because they are placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 8
