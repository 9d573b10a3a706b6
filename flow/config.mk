# Gurix logic in the stock flow

export DESIGN_NAME = gurix_logic
export DESIGN_NICKNAME = gurix_logic
export PLATFORM = ihp-sg13g2

# Sources
# run.sh copies rtl/ and this folder side by side into its work folder, so
# every path counts from the run-time copy of this file.
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(DESIGN_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Corners
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill
# Decap cells are left out, because the flow fills after detailed routing
# and decap cells placed there are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 0
