# ----------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the wake-up sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME        = lna_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lna_seq.sv
export SDC_FILE           = $(FLOW_DIR)/lna_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The power ring needs a core of about 100 um, far more than the cells use.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill
# Decap cells break M1.b, so only fill cells are placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 1
