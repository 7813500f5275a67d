# FILL BEFORE ROUTING
# Fillers dropped into a routed design are never checked by the router, so
# they go in first and the routing DRC covers them.
filler_placement $::env(FILL_CELLS)
check_placement
