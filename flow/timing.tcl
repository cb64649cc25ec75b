# One Liberty corner on the routed database and its extracted parasitics: openroad -exit flow/timing.tcl with
# PLL_CTRL_CORNER (slow or fast), PLL_CTRL_RESULTS (the flow's results folder) and PLL_CTRL_PROJECT set

set corner $::env(PLL_CTRL_CORNER)
set results $::env(PLL_CTRL_RESULTS)
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![dict exists $libraries $corner]} {
    error "no Liberty corner $corner"
}

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_PROJECT)/flow/pll_ctrl.sdc

# Each section is read by meas/flow.py, which takes the worst slack of its paths
puts "=== pll_ctrl $corner setup ==="
report_checks -path_delay max -group_path_count 3 -endpoint_path_count 1 -digits 4 -fields {slew cap}
puts "=== pll_ctrl $corner hold ==="
report_checks -path_delay min -group_path_count 3 -endpoint_path_count 1 -digits 4 -fields {slew cap}
puts "=== pll_ctrl $corner checks ==="
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
report_parasitic_annotation -report_unannotated
puts "=== pll_ctrl $corner end ==="
