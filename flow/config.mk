# Sequencer on the stock flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tcam_seq
export DESIGN_NICKNAME = tcam_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/tcam_seq.sv)
export SDC_FILE = $(FLOW_DIR)tcam_seq.sdc

# Corners
# Repair and timing run at both ends of the supply and temperature range, and synthesis
# maps onto the slow library.
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Routing grid
# The platform's tracks are off the cells' 0.48 by 0.42 grid, which slows detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Clock tree
# The library limits every cell to a fanout of 8, the tree's leaves included. Buffers every
# 50 um keep the root within it too, where 100 um left it driving all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill
# The decap cells break the Metal1 spacing rule M1.b next to routed cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner, in a report of its own
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
