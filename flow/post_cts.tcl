# Repair after the clock tree

# Read the constraints again
# The port delays then reference the built tree at every corner.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair and legalize
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
