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
