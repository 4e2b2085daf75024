# ------------------------------------------------------------------------------
# config.mk   ORFS settings of the swing_seq sequencer
# ------------------------------------------------------------------------------

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = swing_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(SEQ_FLOW_DIR)/../../rtl/swing_seq.sv
export SDC_FILE        = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are loaded, so that repair sees slow setup and fast hold.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export ABC_CLOCK_PERIOD_IN_PS = 10000

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 applies to the clock nets as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(SEQ_FLOW_DIR)/fastroute.tcl

# plain fillers, without the kit's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
