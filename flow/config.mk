export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
# The built-in Verilog reader cannot take the package import in the module header, so slang reads both files.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_ctrl_pkg.sv $(PROJECT_DIR)/rtl/pll_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# ABC aims at cnt_clk, the faster clock, rather than the SDC's first period.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# SDC_FILE is erased before clock tree synthesis, so the repair after it finds the constraints here.
export PLL_CTRL_SDC = $(SDC_FILE)

export NUM_CORES = 2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' 0.48 by 0.42 grid.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl

# Pins on the left and right edges meet the rails' via stacks at the ring, where the router needed over twenty
# extra iterations to clear the clock pins, so every pin goes on the top or bottom edge.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_report.tcl
