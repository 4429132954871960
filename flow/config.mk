export DESIGN_NAME     = enkib_ctrl
export DESIGN_NICKNAME = enkib_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/enkib_ctrl.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# With the platform's own tracks detailed routing took 98 s here against 59 s with these.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 applies to the tree's leaves as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
