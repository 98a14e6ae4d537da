# Trim controller through the stock ORFS flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Area mapping
# At 10 kHz no path needs speed, so ABC maps for area.
export ABC_AREA = 1

# Timing corners
# The flow repairs only the corners it is given, so both extremes go in.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair keeps 0.1 ns in hand, because the bench times each corner in a session of
# its own after extraction rather than in the flow's two-corner session.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of at least 100 um and 20 um between core and die.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6

# Routing tracks and capacity
# run.sh writes the track script into the work folder. An empty FASTROUTE_TCL lets the
# floorplan step apply the adjustment below in place of the platform's 0.05.
export MAKE_TRACKS              = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
# The Liberty fanout limit of 8 binds the clock buffers too. With 100 um between buffers
# the root drove all 16 leaf buffers, so we take 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill
# Decap cells are left out. They carry Metal1 across the cell, and the stock flow places
# fill after detailed routing, where that metal can meet the router's Metal1.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 1
