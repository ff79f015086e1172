# ==============================================================================
# config.mk  rt_seq in the stock flow on ihp-sg13g2
# ==============================================================================

REPO_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = rt_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(REPO_DIR)/rtl/rt_seq.sv
export SDC_FILE           = $(REPO_DIR)/flow/constraint.sdc

# The netlist of make synth, which the benches simulate as transistors, so
# that the routed sequencer is the one that was simulated
export SYNTH_NETLIST_FILES = $(REPO_DIR)/build/seq/rt_seq.v

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's own Liberty, as the SPICE netlist and its benches use, in place of
# the older copy that the platform carries
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(TYP_LIB_FILES)
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The platform's power ring needs a core of about 100 um, 20 um inside the die,
# so the 40-odd cells sit in a mostly empty core
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' 0.48 x 0.42 um grid
export MAKE_TRACKS = $(REPO_DIR)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty allows a fanout of 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(REPO_DIR)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 42
