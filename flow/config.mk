# xo_search and its clock gate through the stock ORFS flow on ihp-sg13g2 (make flow, from the repository root)

export DESIGN_NAME = xo_logic
export PLATFORM    = ihp-sg13g2
export WORK_HOME   = build/flow

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = rtl/xo_search.sv rtl/xo_logic.sv
export SDC_FILE      = flow/constraint.sdc

# Kit Liberty, slow and fast corners repaired together
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# The core holds the 7900 um2 of cells at about half utilisation, and the
# 20 um around it take the power ring.
export DIE_AREA  = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.60

# Platform tracks miss the cell grid, so lay our own
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
