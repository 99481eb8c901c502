# Worst setup and hold slack of the routed sar_trim at the slow and fast corners, from its
# extracted parasitics, with the project's SDC (5% derates) and clocks propagated.
# Environment: SAR_ODB, SAR_SPEF, SAR_SDC, SLOW_LIB_FILES, FAST_LIB_FILES (run_flow.sh sets them).
define_corners slow fast
foreach corner {slow fast} {
    set key "[string toupper $corner]_LIB_FILES"
    if {![info exists ::env($key)] || $::env($key) eq ""} { error "no $key" }
    foreach lib $::env($key) { read_liberty -corner $corner $lib }
}
read_db $::env(SAR_ODB)
foreach corner {slow fast} { read_spef -corner $corner $::env(SAR_SPEF) }
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
report_checks -path_delay min_max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min_max -corner fast -format full_clock_expanded -digits 3
foreach corner {slow fast} {
    puts "sar_slack setup $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts "sar_slack hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
