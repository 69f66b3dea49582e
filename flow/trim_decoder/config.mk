# Trim decoder through the kit's stock OpenROAD flow (ORFS), slow and fast Liberty corners.
# flow/run.sh passes the work folder as WORK_HOME.
DECODER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(DECODER_DIR)/../..)

export DESIGN_NAME = trim_decoder
export DESIGN_NICKNAME = trim_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_decoder.sv
export SDC_FILE = $(DECODER_DIR)/constraint.sdc

# Both Liberty corners in every stage; the platform names the files.
# slow: sg13g2_stdcell_slow_1p08V_125C, fast: sg13g2_stdcell_fast_1p32V_m40C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floor plan: the platform's power ring needs a core of 100 um or more,
# 20 um inside the die; the decoder itself fills well under 1% of it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Tracks on the cells' 0.48 um x 0.42 um grid, and global routing adjustment
export MAKE_TRACKS = $(DECODER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DECODER_DIR)/fastroute.tcl

# Clock tree limits of the kit (Liberty fanout limit 8); the decoder has no clock net
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

# Worst slack at each corner into 6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(DECODER_DIR)/corner_slack.tcl
