FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = vecmod_logic
export DESIGN_NICKNAME = vecmod_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/phase_decoder.sv \
                       $(PROJECT_DIR)/rtl/trim_sar.sv \
                       $(PROJECT_DIR)/rtl/vecmod_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the platform reads the period from a literal in the SDC, which this one does not hold
export ABC_CLOCK_PERIOD_IN_PS = 50000

# CORNERS
# The flow repairs only the corners it is given, so the kit's slow and fast views are both loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8 on the clock nets too. The tree's segments on this small core are
# about 19 um, so a buffer every 40 um is needed to keep the root within that limit.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# ROUTE AND FILL
# Decap cells placed after detailed routing break its result, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export DETAILED_ROUTE_END_ITERATION = 30
