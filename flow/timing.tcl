# Routed timing at one library corner

foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design pll_ctrl

# the committed constraints, with the tree built
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
if {$::env(TIMING_SPEF) ne ""} {
  read_spef $::env(TIMING_SPEF)
}

puts "timing: corner $::env(TIMING_CORNER)"
report_units

# paths for the log
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -unconstrained -path_delay max -digits 3

puts "timing: worst slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

puts "timing: unconstrained endpoints"
check_setup -verbose -unconstrained_endpoints

# every path between the clocks, with their groups lifted, to see where each crossing lands
puts "timing: crossings"
unset_clock_groups -asynchronous -name reference_and_feedback
foreach {launch capture} {ref_clk fb_clk fb_clk ref_clk} {
  report_checks -from [get_clocks $launch] -to [get_clocks $capture] -path_delay max \
    -group_path_count 10000 -endpoint_path_count 1 -format end -digits 3
}
puts "timing: end"
