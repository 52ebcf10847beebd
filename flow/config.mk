# shard_trim on the stock ORFS flow, ihp-sg13g2

FLOW_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SHARD_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export WORK_HOME   = $(SHARD_DIR)/build/flow
export DESIGN_NAME = shard_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SHARD_DIR)/rtl/shard_trim.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners in every repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# The SDC computes its periods, which the platform's scan for ABC can't read. ABC maps to the slow
# Liberty against the slow corner's trim_clk period.
export ABC_CLOCK_PERIOD_IN_PS = 1839

# 750 cells and 11,600 um2 after synthesis, so the core is twice that. Its edges sit on whole
# sites and rows, and on the track grid, inside the platform's 17.5 um margin for the ring.
export DIE_AREA  = 0 0 187.20 189.00
export CORE_AREA = 17.76 18.90 169.44 170.10

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The cells' fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after routing can break Metal1 spacing (M1.b), so the rows get plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 1
export NUM_CORES = 2
