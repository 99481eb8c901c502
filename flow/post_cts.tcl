# After clock tree synthesis (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again with the tree built,
# so clocks are propagated, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
