# ----------------------------------------------------------------------------
# fill.tcl : filler cells ahead of detailed routing
# ----------------------------------------------------------------------------
# The fill holds no decap cells and goes in before detailed routing, so that
# the router works around it.
filler_placement $::env(FILL_CELLS)
check_placement
