#==============================================================================
# config.mk  lane_logic through the kit's stock OpenROAD flow
#==============================================================================
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.py sets WORK_HOME.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LANE_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME        = lane_logic
export DESIGN_NICKNAME    = lane_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(LANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          ?= $(FLOW_DIR)/lane_logic.sdc
export LANE_SDC           = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 3333

#------------------------------------------------------------------------------
# corners: the flow repairs slow and fast together
#------------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

#------------------------------------------------------------------------------
# floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Pins on the top and bottom edges only: on the left and right every row's
# Metal1 rail meets the ring through a via stack, and a Metal3 pin beside one
# kept detailed routing on a single spacing violation for ~220 CPU s.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

#------------------------------------------------------------------------------
# routing
#------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

#------------------------------------------------------------------------------
# clock tree: Liberty's fanout limit of 8 binds the tree too
#------------------------------------------------------------------------------
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

#------------------------------------------------------------------------------
# finish
#------------------------------------------------------------------------------
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
