# sar_ctrl: fill cells before detailed routing
# Placed here the router sees them; no decaps (FILL_CELLS).
filler_placement $::env(FILL_CELLS)
check_placement
