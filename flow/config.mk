# ------------------------------------------------------------------------------
# config.mk  ORFS settings for sar_logic on ihp-sg13g2
# ------------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# SLOW_LIB_FILES and FAST_LIB_FILES keep the platform's values.
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export ABC_CLOCK_PERIOD_IN_PS = 31250

# ---- floorplan ---------------------------------------------------------------
# The core ring needs the platform's margin of 17.5 um on every side.
export DIE_AREA    = 0 0 127 127
export CORE_AREA   = 17.5 17.5 109.5 109.5
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# ---- clock tree --------------------------------------------------------------
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- routing -----------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
