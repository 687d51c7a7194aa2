# timing repair on the built tree
# The port budgets count from the registers' mean clock arrival, which exists only once the tree is
# built: read the constraints again, then repair and legalise.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
