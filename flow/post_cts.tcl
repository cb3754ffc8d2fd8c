# port budgets count from the built tree, so the SDC is read again before
# the timing repair that the stock CTS step skips
set ::clock_tree_built 1
source $::env(CORRELATOR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
