# Calibration logic on ihp-sg13g2

export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = rtl/cal_sar.sv
export SDC_FILE      = flow/constraint.sdc

# Read SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan
# The power ring on TopMetal needs a core of about 100 um and 20 um around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Fill without decap cells, which break rule M1.b
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 42
