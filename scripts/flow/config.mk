# divtap_seq through the stock flow

export DESIGN_NAME = divtap_seq
export PLATFORM    = ihp-sg13g2

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/divtap_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/divtap_seq.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Die
# The platform's grid needs 54 um of core for one pair of top-metal straps, and the margin holds its power ring.
export DIE_AREA  = 0 0 93.12 93.24
export CORE_AREA = 17.76 17.64 75.36 75.6
export PLACE_DENSITY = 0.6

# Clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

export OR_SEED = 42
export NUM_CORES ?= 2
