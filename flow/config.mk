# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of the decoder
# ----------------------------------------------------------------------------

# Paths
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT       := $(abspath $(FLOW_CONFIG_DIR)/..)

# Design
export DESIGN_NAME   = decoder
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(REPO_ROOT)/rtl/decoder.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/decoder.sdc

# Synthesis
# The offsets are kept as one module so that ABC, which sees every input as
# arriving at once, cannot bury the late code under the pointer adder.
export SYNTH_KEEP_MODULES = decoder_offsets

# Corners
# The flow repairs every listed corner, not only the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core is about half full after repair, with the rotation logic.
export DIE_AREA      = 0 0 200 200
export CORE_AREA     = 17.76 18.90 180.96 181.44
export PLACE_DENSITY = 0.55

# Port cells
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_2

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Fill
# Decap cells are left out to keep the filled rows clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
