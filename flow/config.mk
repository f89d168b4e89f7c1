# Channel controller on ihp-sg13g2

export DESIGN_NAME = channel_ctrl
export DESIGN_NICKNAME = channel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/channel_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/channel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slacks.tcl

# Floorplan and placement; the wider margin keeps the pins clear of the
# power ring's via stacks
export CORE_UTILIZATION = 35
export CORE_MARGIN = 25
export PLACE_DENSITY = 0.6

# Keep the clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill with filler cells only, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill_before_route.tcl
