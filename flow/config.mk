# Calibration logic on the stock flow

export DESIGN_NAME = skorect_ctrl
export DESIGN_NICKNAME = skorect_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SKORECT_ROOT)/rtl/skorect_ctrl.sv
export SDC_FILE = $(SKORECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so the leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
export MAKE_TRACKS = $(SKORECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SKORECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
