# Whole loop run stopped at its checkpoint

`make loop-whole` at tt on the circuit of commit 44b3f1f (build/signoff/whole_tt in a clone with C1 at 12 pF,
2026-12-23) ran about an hour of CPU to its checkpoint at 100 ns and then stopped. The measure of the free-running
feedback period (`fb_span`, from the 8th to the 16th rising feedback edge) was out of its interval, so the release
time was never computed and the detector's enable got an invalid PWL.

Cause: the measure's edges date from before the divider's restart input. Since the divider is held in restart
for the first 20 ns and its first edge follows about 3 ns later, the 16th rising edge comes near 103 ns, after
the checkpoint.

Fix: the whole run takes the period over the 7th to the 13th rising edge, near 55 to 87 ns, after the start-up
bypass opens and before the checkpoint (commit eb6dfa8).

The step count given for that first run, 397 000 steps in its first 100 ns, was wrong: it was the whole run's
count of saved points read as the first 100 ns. Short scratch runs of the same deck (20 and 60 ns, with and
without the checkpoint and its resume, with vctrl preset or held; 2026-12-23) took 2.35 ps median steps, about
23 100 points for 60 ns, at 10 ms a step on a quiet core.

`make loop-whole` at tt was then run on commit 7c8306b, whose circuit and loop bench are those of commit d0f2890
(build/signoff/pll.sim.loop_whole in a clone, 2026-12-23, on one core beside a CI run). The free-running
oscillator read 5.99990 GHz before the release at 103.245 ns, the first offset after the release was 49.14 ps
for the 50 ps set, and the loop settled within 5 ps of its final -4.81 ps 0.744 us after the release. Over the
last ten reference cycles the largest offset was 5.43 ps, vctrl 0.521 V and the power 14.49 mW. The run took
403 354 steps and 4576 s of CPU (11.3 ms a step), so the whole loop stays outside CI.
