# Reset held from time 0 never reached the counter domain

The first cold start of the logic bench (case logic_cold_start, a scratch run of `bench/logic.py` on the netlists
of the working tree on 2026-12-22, from commit e552555) never closed the loop. Start-up ended at 1.13 us, on its
1.0 us limit rather than on counter activity, and no count window completed in 6 us. cnt_clk reached the RTL from
0.56 us on, but a waveform dump of the RTL showed the counter's activity divider still at x.

The stimulus held rst_n low from time 0. d_cosim sets every input of the Icarus model to its value before the
RTL's processes wait on it, so the asynchronous reset saw no falling edge. The clk_ctl domain was reset anyway,
because its flops run their reset branch on every clock edge while rst_n is low. The cnt_clk domain had no clock
edge until the oscillator started, after rst_n had been released, so its flops stayed at x.

This is an artefact of the simulation, since a real flop with its reset held low is reset. We mended the bench:
every case now drives rst_n high at time 0, low at 20 ns and high again at its release time, as the Icarus reset
test also does. With that change the same case ended start-up on activity at 0.95 us and locked at 10.0 us.
