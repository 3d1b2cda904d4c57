# ============================================================================
# config.mk  kerint_seq through the stock sg13g2 flow
# ============================================================================
# Read by OpenROAD-flow-scripts as DESIGN_CONFIG. Paths count from this
# file's own folder, so the flow runs from anywhere out of tree.

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = kerint_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HERE)/../rtl/kerint_seq.sv
export SDC_FILE           = $(HERE)/kerint_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The logic supply spans 1.08 to 1.32 V. Repair sees both extremes at once,
# and synthesis maps on the typical view.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core ring of the platform's grid needs 17.5 um on each side.

export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.65
export MAKE_TRACKS   = $(HERE)/tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# filler only, without the platform's decap cells

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
