# pll_ctrl constraints, for the flow and for the timing sessions of each corner

current_design pll_ctrl

# clocks
# clk_ctl is the 187.5 MHz reference divided by two. cnt_clk is the oscillator divided by 64, counted on both
# edges, and is timed at 250 MHz, above its top band at the fast corner.
create_clock -name clk_ctl -period [expr {2.0 / 0.1875}] [get_ports clk_ctl]
create_clock -name cnt_clk -period 4.0 [get_ports cnt_clk]
set_clock_uncertainty 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock-domain crossing
# The two clocks have no phase relation. The gate enters cnt_clk through two-flop synchronisers on each edge
# (u_counter.u_gate_rising, u_counter.u_gate_falling), and the acknowledge toggle and the activity bit enter
# clk_ctl through u_window.u_acknowledge and u_activity. The count bus is frozen before the acknowledge toggles
# and is read only after the toggle has passed its synchroniser, two clk_ctl cycles later.
set_clock_groups -asynchronous -group [get_clocks clk_ctl] -group [get_clocks cnt_clk]

# asynchronous inputs
# rst_n asserts at once and is released through the reset synchronisers u_reset (clk_ctl) and u_counter.u_reset
# (cnt_clk); the released reset is timed in each domain.
set_false_path -from [get_ports rst_n]
# The comparators enter through two-flop synchronisers (u_vc_hi.u_sync, u_vc_lo.u_sync) and a majority filter.
set_false_path -from [get_ports {vc_hi vc_lo}]
# The write strobe enters through u_registers.u_we. Address and data are held four clk_ctl cycles from the
# strobe's rise and are taken two cycles after it, so they are static when sampled.
set_false_path -from [get_ports cfg_we]
set_false_path -from [get_ports {cfg_addr[*] cfg_wdata[*]}]

# outputs
# Codes and controls go to the analog macro, which takes them as levels with no clock of its own, and the host
# reads cfg_rdata as a static register value.
set_false_path -to [all_outputs]
