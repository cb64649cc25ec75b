# pll_ctrl through the stock OpenROAD flow on ihp-sg13g2 (flow/run.sh passes PROJECT_DIR)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/pll_ctrl.sdc
# The flow unsets SDC_FILE before the post-tree step, so that step finds the constraints under this name
export PLL_CTRL_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
# Pins on the top and bottom edges only: the ring's via stacks at the left and right edges crowd a Metal3 pin there
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Both Liberty corners in every repair, with some hold margin for the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow's own repair after the tree does not see the propagated clocks, so ours does it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
