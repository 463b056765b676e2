# ----------------------------------------------------------------------------
# config.mk   decimator through the stock OpenROAD flow on ihp-sg13g2
# ----------------------------------------------------------------------------

DECIMATOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DECIMATOR_FLOW)/../../rtl/decimator.sv)
export SDC_FILE      = $(DECIMATOR_FLOW)/constraint.sdc

# Small and quick: two threads, no metal fill, no GDS (the target is the
# final report)
export NUM_CORES ?= 2
export USE_FILL  = 0

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at the slow and the fast corner, with a hold margin for the 5%
# derate that the slack is read with
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(DECIMATOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_FLOW)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
