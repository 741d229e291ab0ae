# ----------------------------------------------------------------------------
# config.mk : ORFS design configuration of the sequencer
# ----------------------------------------------------------------------------
# benches/flow.py sets SUNLATH_ROOT to the project's root and runs the stock
# flow from $FLOW_HOME with WORK_HOME in its run folder.

export DESIGN_NAME       = sequencer
export DESIGN_NICKNAME   = sequencer
export PLATFORM          = ihp-sg13g2

export VERILOG_FILES     = $(SUNLATH_ROOT)/rtl/sequencer.sv
export SDC_FILE          = $(SUNLATH_ROOT)/flow/sequencer.sdc

# ---------------------------------------------------------------- corners
# the flow repairs at both libraries, not at one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PLACE_DENSITY     = 0.40

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cell grid, so both are replaced.
export MAKE_TRACKS       = $(SUNLATH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL     = $(SUNLATH_ROOT)/flow/fastroute.tcl

# plain fill, placed by fill.tcl ahead of detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SUNLATH_ROOT)/flow/fill.tcl
