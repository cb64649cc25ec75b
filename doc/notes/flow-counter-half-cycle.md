# The band counter's adder in half a cycle

The first run of pll_ctrl through the stock flow (flow/run.sh on the RTL of commit f908493, 2026-12-23, timed by
flow/timing.tcl on the routed database) met hold at both corners and setup at the fast corner, but missed setup
at the slow corner by 0.335 ns. The worst paths all ran from the falling-edge count of the band counter
(u_counter.count_falling) through the adder into the registered sum (u_counter.count). The falling-edge count is
clocked on the falling edge of cnt_clk and the sum on the rising edge, so the 9-bit add had half of the 4 ns
period, 2 ns, less the clock uncertainty and the 5% derate. The flow's own repair could not close it (-0.353 ns
with its 0.1 ns margin after the tree was built).

The counter now copies the falling-edge count to the rising edge every cycle (count_falling_seen), as it already
did for the falling-edge gate, and the adder takes the copy. Only a plain register-to-register transfer is left in
the half cycle, and the adder has a whole cycle. The sum is unchanged, because the falling-edge count stops one
whole cnt_clk cycle before the state machine takes the sum (both gates must be seen closed first), so the copy
already holds the final count. The counter grew by nine flip-flops.

With the retimed count the flow met all four slacks (flow bench, 2026-12-23, on the RTL of this change): setup
0.281 ns and hold 0.369 ns at the slow corner, setup 1.229 ns and hold 0.095 ns at the fast corner, no detailed
route violation, 1747 cells in 27 260 um² of cell area on a core of 79 082 um². Each corner's check reports one
electrical violator, a fanout of 9 against the Liberty's 8 on net313 (driver place314, into seg[3]'s register and
seven gates). The ninth load is an antenna diode that detailed routing adds after the flow's repair has sized the
net for eight. A second run with `set_max_fanout 8` in the SDC gave the same layout and the same violator, so
the repair already held the net to eight; the diode's pin adds a few fF, and the slacks above include it. The
bench prints the count as electrical_violations; no row of the specification reads it.
