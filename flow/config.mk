# SAR control on the stock flow

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of at least 100 um set 20 um inside the die. The
# core edges sit on the site width in x and on whole rows in y, so the floorplan
# keeps them and the tracks meet the cell pins.
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.4

# Tracks and global routing, from files that flow.sh writes
export MAKE_TRACKS   = $(WORK_HOME)/platform/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/platform/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells, which break the Metal1 rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fixed router seed
export OR_SEED = 1
