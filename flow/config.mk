# nn_clock through the stock flow on ihp-sg13g2
export DESIGN_NAME = nn_clock
export PLATFORM = ihp-sg13g2

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_INPUTS)/../rtl/nn_clock.sv
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Plain fill only, because the kit's decap cells can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# iteration bounds
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# final report
export POST_FINAL_REPORT_TCL = $(FLOW_INPUTS)/corner_slack.tcl
