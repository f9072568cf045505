# kunslicer_cal on ihp-sg13g2, stock ORFS
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME   = kunslicer_cal
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/kunslicer_cal.sv
export SDC_FILE      = $(FLOW_DIR)/kunslicer_cal.sdc

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan on the site grid, with room for the power ring around the core
export DIE_AREA  = 0 0 100.8 105.84
export CORE_AREA = 20.16 22.68 80.64 83.16

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty limits fanout to 8, clock nets included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
