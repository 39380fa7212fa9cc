FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = pima_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pima_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# both corners timed and repaired in one run
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# the liberty fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
