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
set inputs     [all_inputs -no_clocks]
set outputs    [all_outputs]
set to_macro   [get_ports {mem_ce mem_we mem_address[*] mem_data[*]}]
set status     [get_ports {busy done fail fail_address[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# The macro registers CE, WE, A and D at the rising edge and its Q is valid
# 2.92 ns after the edge at worst (ss). Each side of the macro is given 30%
# of the period (3 ns), which covers Q. Every input of the macro needs its
# level held 0.25 ns after the edge at ff (the datasheet's hold at the fast
# corner), which the minimum output delay toward the macro carries. The
# status outputs and the minimum input delay are left at zero, the latter
# below the macro's earliest Q change.
set macro_hold 0.25
set_input_delay  -clock clk -max $io_budget      $inputs
set_input_delay  -clock clk -min 0.0             $inputs
set_output_delay -clock clk -max $io_budget      $outputs
set_output_delay -clock clk -min -$macro_hold    $to_macro
set_output_delay -clock clk -min 0.0             $status

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
