# pll_ctrl constraints (ps, fF)

current_design pll_ctrl

# clocks
# The flow hands the first period it finds in this file to ABC, so the faster clock comes first.
create_clock -name fb_clk -period 1000 [get_ports fb_clk_i]
create_clock -name ref_clk -period 4000 [get_ports ref_clk_i]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The divider's output has no fixed phase to the reference, so every path between the two clocks
# is cut and each crossing is left to its synchroniser in the RTL.
set_clock_groups -name reference_and_feedback -asynchronous \
  -group [get_clocks ref_clk] -group [get_clocks fb_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, a quarter of the period outside
set fb_budget  [expr {[get_property [get_clocks fb_clk] period] / 4}]
set ref_budget [expr {[get_property [get_clocks ref_clk] period] / 4}]
set ref_inputs [get_ports {rst_ni reg_we_i reg_addr_i* reg_wdata_i*}]
set fb_outputs [get_ports {pump_hold_o mod_hold_o ref_lost_o force_pll_o clk_sel_o* guard_arm_o}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

set_input_delay $ref_budget -clock ref_clk $ref_inputs
set_output_delay $ref_budget -clock ref_clk [all_outputs]
set_output_delay $fb_budget -clock fb_clk -add_delay $fb_outputs

# The replica's error flag is set on the core clock and only lands on u_replica_sync, so it gets
# a setup bound from ref_clk and no hold check.
set_input_delay 0 -clock ref_clk [get_ports replica_err_i]
set_false_path -hold -from [get_ports replica_err_i]
