# ctrl repair after the clock tree
# read the SDC again with the tree built, so that clocks are propagated
set ::clock_tree_built 1
source $::env(SAR_SDC)
# repair setup and hold at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
