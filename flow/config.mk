# ------------------------------------------------------------------
# config.mk  ORFS settings of tolnar_seq on ihp-sg13g2
# ------------------------------------------------------------------
TOLNAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TOLNAR_ROOT := $(abspath $(TOLNAR_FLOW)/..)
TOLNAR_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
export DESIGN_NAME     = tolnar_seq
export DESIGN_NICKNAME = tolnar_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(TOLNAR_ROOT)/rtl/tolnar_seq.sv
export SDC_FILE        = $(TOLNAR_FLOW)/constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(TOLNAR_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(TOLNAR_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
# The die leaves room for the platform's TopMetal rings around a core
# that is a quarter full.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# ------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(TOLNAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(TOLNAR_FLOW)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
export OR_SEED   = 42
export NUM_CORES = 2
