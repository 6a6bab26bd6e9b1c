# Fill cells go in before detailed routing, so the router checks them too
filler_placement $::env(FILL_CELLS)
check_placement
