# ctrl worst slacks
# inputs from run_flow.sh: SAR_ODB, SAR_SPEF, SAR_SDC, SLOW_LIB_FILES, FAST_LIB_FILES
define_corners slow fast
foreach corner {slow fast} {
    set key "[string toupper $corner]_LIB_FILES"
    if {![info exists ::env($key)] || $::env($key) eq ""} { error "no $key" }
    foreach lib $::env($key) { read_liberty -corner $corner $lib }
}
# read the routed design, its parasitics and the SDC
read_db $::env(SAR_ODB)
foreach corner {slow fast} { read_spef -corner $corner $::env(SAR_SPEF) }
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
# report paths, then the worst slacks
report_checks -path_delay min_max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min_max -corner fast -format full_clock_expanded -digits 3
foreach corner {slow fast} {
    puts "sar_slack setup $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts "sar_slack hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
