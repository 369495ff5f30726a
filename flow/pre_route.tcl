# Fillers go in before detailed routing, so the router sees them and its
# violation count covers them.
filler_placement $::env(FILL_CELLS)
check_placement
