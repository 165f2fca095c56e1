#------------------------------------------------------------------------------
# config.mk  --  ORFS settings of kakia_ctrl on ihp-sg13g2
#------------------------------------------------------------------------------
KAKIA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = kakia_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(KAKIA_FLOW)/../rtl/kakia_ctrl.sv
export SDC_FILE        = $(KAKIA_FLOW)/constraint.sdc

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# Timing is repaired at both Liberty corners at once, the platform's
# 1.08 V 125 C and 1.32 V -40 C views.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(KAKIA_FLOW)/make_tracks.tcl

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------
# Liberty allows a fanout of 8 on every net, the clock's too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

#------------------------------------------------------------------------------
# Routing and fill
#------------------------------------------------------------------------------
export FASTROUTE_TCL     = $(KAKIA_FLOW)/fastroute.tcl

# No decap cells in the fill, because placed after detailed routing they
# break the rules.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
