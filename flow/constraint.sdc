# ------------------------------------------------------------------------------
# constraint.sdc: clock, port budgets and derates of rt_bist
# ------------------------------------------------------------------------------

current_design rt_bist

set period    10.0
set io_budget [expr {0.3 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port environment
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# The macro registers CE, WE, A and D at the rising edge and its Q is valid
# 2.6 ns after the edge at worst. Each side of the macro is given 30% of the
# period (3 ns), which covers Q, and the minimum delays are left at zero.
set_input_delay  -clock clk -max $io_budget $inputs
set_input_delay  -clock clk -min 0.0        $inputs
set_output_delay -clock clk -max $io_budget $outputs
set_output_delay -clock clk -min 0.0        $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
