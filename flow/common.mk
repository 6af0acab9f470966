# Shared settings of the two control blocks for the stock ORFS flow on ihp-sg13g2.
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export VARLIN_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY = 0.7

# Ports stay unbuffered, so every cell at a port is the one synthesis chose and the
# macro's SPICE has no buffer that the power-down figure would leave out.
export DONT_BUFFER_PORTS = 1

# The platform's list holds sg13g2_decap_4 and _8, which leak in power-down and break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/../post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
# The platform's tracks miss the cells' grid, so they are laid on the cells' pitches.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/../make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/../fastroute.tcl

export NUM_CORES ?= 1
