# Timing repair after the tree

# Reload the SDC so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(CITRAL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise again
repair_timing_helper
source $::env(CITRAL_PADDING_TCL)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
