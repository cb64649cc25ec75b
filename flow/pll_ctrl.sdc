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
# clk_ctl through the first flops of u_window.u_acknowledge and u_activity: those crossings are cut.
set_false_path -from [get_clocks clk_ctl] -to [get_clocks cnt_clk]
set synchronisers [get_cells -quiet {u_window.u_acknowledge.first* u_activity.first*}]
if {[llength $synchronisers] != 2} {
    error "pll_ctrl.sdc: [llength $synchronisers] first synchroniser flops into clk_ctl found, 2 expected"
}
set_false_path -from [get_clocks cnt_clk] -to $synchronisers
# The count bus (u_counter.count into u_window.count) is frozen before the acknowledge toggles and is taken only
# after the toggle has passed its synchroniser, two clk_ctl cycles later. Its data path is bounded to one
# clk_ctl period, so that placement and routing cannot eat that margin. OpenSTA has no -datapath_only: leaving
# out the clocks' latencies and the hold check, as the two clocks have no phase relation, does the same.
set count_bus [get_cells -quiet u_window.count*]
if {[llength $count_bus] != 10} {
    error "pll_ctrl.sdc: [llength $count_bus] count bus flops in clk_ctl found, 10 expected"
}
set_max_delay [expr {2.0 / 0.1875}] -ignore_clock_latency -from [get_clocks cnt_clk] -to $count_bus
set_false_path -hold -from [get_clocks cnt_clk] -to $count_bus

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
# reads cfg_rdata as a static register value. restart and pfd_en are the exception: the divider's first feedback
# edge and the detector's first comparison follow their release, so the loop model releases them this long after
# a clk_ctl edge at the pin, the late bound at its slow and typical corners and the early one at fast
# (bench/model.py), and the routed logic is held between the two: the late bound by the slow Liberty's setup
# check, the early one by the fast Liberty's hold check. With the clock tree these take its insertion delay in.
set release_late 1.1
set release_early 0.3
set levels {}
foreach port [all_outputs] {
    if {[lsearch -exact {restart pfd_en} [get_property $port name]] < 0} {
        lappend levels $port
    }
}
set_false_path -to $levels
set_max_delay $release_late -from [get_clocks clk_ctl] -to [get_ports {restart pfd_en}]
set_min_delay $release_early -from [get_clocks clk_ctl] -to [get_ports {restart pfd_en}]
