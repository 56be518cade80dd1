# Repair after the clock tree

# Budget the ports from the built tree
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
