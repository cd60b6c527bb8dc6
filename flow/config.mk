# pharam self-test flow

export DESIGN_NAME = pharam_bist
export DESIGN_NICKNAME = pharam_bist
export PLATFORM = ihp-sg13g2

export PHARAM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PHARAM_ROOT)/rtl/pharam_bist.sv
export SDC_FILE = $(PHARAM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# Both corners are repaired and timed, each with its own kit Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# The core must be at least 100 um on each side to take the platform's power ring. It is
# given on the site and row grid (0.48 um, 3.78 um), so no edge snaps inwards.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(PHARAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PHARAM_ROOT)/flow/fastroute.tcl

# clock tree
# The kit Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
