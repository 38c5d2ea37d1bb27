# lna_ctrl in the stock flow on ihp-sg13g2

CTRL_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = lna_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_PROJECT)/rtl/lna_ctrl.sv
export SDC_FILE           = $(CTRL_PROJECT)/flow/ctrl/lna_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners timed and repaired in one run
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS   = $(CTRL_PROJECT)/flow/ctrl/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_PROJECT)/flow/ctrl/fastroute.tcl

# Liberty's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
