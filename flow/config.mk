# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for tdc_control
# ----------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME        = tdc_control
export DESIGN_NICKNAME    = tdc_control
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/tdc_control.sv
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the step after the tree, which reads the
# constraints again under a name of its own.
export SDC_FILE = $(FLOW_DIR)tdc_control.sdc
export TDC_SDC  = $(FLOW_DIR)tdc_control.sdc

# ---- Corners ---------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan -------------------------------------------------------------
# The 518 synthesised cells (7,050 um2) fill half of the core, and 57% once
# repaired. The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 20 20 140 140
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl

# ---- Clock tree and repair -------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ---- Route -----------------------------------------------------------------
# Decap cells break the kit's rule M1.b, so the rows are filled with fill
# cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1

