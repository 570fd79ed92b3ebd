# Repair after the clock tree

# Reload the constraints with the tree built
set ::clock_tree_built 1
source $::env(HOLDOFF_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
