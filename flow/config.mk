# Trim search, stock flow on ihp-sg13g2
BUCS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = bucs_trim
export DESIGN_NICKNAME = bucs_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BUCS_ROOT)/rtl/bucs_trim.sv
export SDC_FILE      = $(BUCS_ROOT)/flow/bucs_trim.sdc

# Repair at both corners, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the core at 120 um square, because the power ring needs 100 um or more
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# Keep clock fanout within the Liberty limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put tracks on the cells' grid and ease global routing, which the platform's
# own tracks make slow
export MAKE_TRACKS   = $(BUCS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BUCS_ROOT)/flow/fastroute.tcl

# Leave out decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
