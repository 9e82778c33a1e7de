# hansamp_ctrl on ihp-sg13g2
#
# flow/run_flow.py runs this configuration with WORK_HOME set to its run
# folder, and writes the Tcl hooks named below into $(WORK_HOME)/tcl first.

HANSAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME = hansamp_ctrl
export DESIGN_NICKNAME = hansamp_ctrl
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(HANSAMP_FLOW)/../rtl/hansamp_ctrl.sv)
export SDC_FILE = $(HANSAMP_FLOW)/hansamp_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS hook
# finds the constraints under this name.
export HANSAMP_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(WORK_HOME)/tcl/make_tracks.tcl

# timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10

# Port budgets count from the built tree, so the stock repair after CTS is
# replaced by a hook that reads the constraints again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/tcl/post_cts.tcl

# clock tree
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/tcl/pre_route.tcl

# Decap cells are left out of the fill, which is placed before detailed
# routing (pre_route.tcl) so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
