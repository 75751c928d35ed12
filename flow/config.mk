# ==============================================================================
# config.mk             sequencer settings for the stock OpenROAD flow
# ==============================================================================

SEQUENCER_FLOW    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT    := $(abspath $(SEQUENCER_FLOW)/..)
SEQUENCER_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv \
                            $(SEQUENCER_ROOT)/rtl/phase_lut.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's Liberty is a later revision than the platform's copy, so the
# flow is pointed at the kit.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SEQUENCER_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of about 100 um. The core origin sits on the
# 0.48 um site and 0.42 um track grid.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 19.68 20.16 159.84 160.02
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid, which makes pin access slow.
# flow/run.py writes both scripts into the work folder.
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The kit's fanout limit of 8 holds on clock nets too. At 100 um between
# buffers the root of the gclk tree drove 16 leaf buffers.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

# Decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1
