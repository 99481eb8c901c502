# ctrl timing constraints
current_design ctrl

# Time the logic at 10 ns, although it runs at 100 kHz, so that the slack says something.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs and outputs at 20% of the period
# EN and CMP are timed as clocked inputs, although CMP settles a period before it is sampled.
set inputs  [get_ports {en cmp}]
set async   [get_ports {porb vinok railok}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 $outputs
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_max_transition 1.5 [current_design]

# asynchronous inputs
# PORB, VINOK and RAILOK come from the supervisor's comparators with no relation to CLK. PORB
# resets asynchronously and is released through two flops, whose output is timed for recovery
# and removal at the SAR. VINOK and RAILOK are sampled on two flops and clear PGOOD's
# qualification asynchronously, so their own paths are not timed.
set_input_delay -clock clk 0.0 $async
set_false_path -from $async
