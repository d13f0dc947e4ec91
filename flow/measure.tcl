# ------------------------------------------------------------------------------
# measure.tcl: slack and violation figures on the final database
# ------------------------------------------------------------------------------

set results $::env(BIST_RESULTS_DIR)
set reports $::env(BIST_REPORTS_DIR)

# Corners and database
define_corners slow fast
read_liberty -corner slow $::env(BIST_SLOW_LIB)
read_liberty -corner fast $::env(BIST_FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef $results/6_final.spef

# Setup at slow, hold at fast (in ns)
set setup_slack [sta::worst_slack -max -corner slow]
set hold_slack  [sta::worst_slack -min -corner fast]
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# Routing and antenna violations
# The router's report lists one marker for each violation left after its last
# iteration, and an empty report means a clean route.
set drc_report $reports/5_route_drc.rpt
if {![file exists $drc_report]} {
  error "no detailed route report $drc_report"
}
set handle [open $drc_report r]
set drc_text [read $handle]
close $handle
set route_violations [regexp -all -line {^\s*violation type:} $drc_text]
if {$route_violations == 0 && [string trim $drc_text] ne ""} {
  error "unreadable detailed route report $drc_report"
}
set antenna_violations [check_antennas -report_file $reports/measure_antennas.log]

puts "figure setup_slack [format %.3f $setup_slack]"
puts "figure hold_slack [format %.3f $hold_slack]"
puts "figure violations [expr {$route_violations + $antenna_violations}]"
puts "figure route_violations $route_violations"
puts "figure antenna_violations $antenna_violations"
