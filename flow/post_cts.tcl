# TIMING REPAIR AFTER THE TREE
# The constraints are read again with propagated clocks, then the flow's own repair runs.
set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
