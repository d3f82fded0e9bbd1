# TIMING REPAIR ON THE BUILT TREE
# The port delays count from the registers' mean clock arrival, which is only
# known once the tree exists, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(CHATHRESH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
