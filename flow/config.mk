# pll_logic on the stock flow, platform ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = pll_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/pll_modes_pkg.sv $(RTL_DIR)/pll_cal_pkg.sv \
                       $(RTL_DIR)/pll_fb_counter.sv $(RTL_DIR)/pll_ctrl.sv \
                       $(RTL_DIR)/pll_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_logic.sdc
# The platform takes synthesis's period from the SDC with sed, which cannot evaluate the SDC's expression.
export ABC_CLOCK_PERIOD_IN_PS = 8333

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC by this name.
export PLL_LOGIC_SDC = $(FLOW_DIR)/pll_logic.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# The ring's via stacks are wide metal and need 0.6 um to a pin at the die's edge.
export CORE_MARGIN = 20
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too, at its leaves and at its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against port delays from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# The fill has no decap cells, which are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack, power and area at each corner into reports/.../6_corners.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
