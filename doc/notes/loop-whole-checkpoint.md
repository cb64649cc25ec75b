# Whole loop run stopped at its checkpoint

`make loop-whole` at tt on the circuit of commit 44b3f1f (build/signoff/whole_tt in a clone with C1 at 12 pF,
2026-12-23) ran about an hour of CPU to its checkpoint at 100 ns and then stopped. The measure of the free-running
feedback period (`fb_span`, from the 8th to the 16th rising feedback edge) was out of its interval, so the release
time was never computed and the detector's enable got an invalid PWL.

Cause: the measure's edges date from before the divider's restart input. Since the divider is held in restart
for the first 20 ns and its first edge follows about 3 ns later, the 16th rising edge comes near 103 ns, after
the checkpoint.

Fix: the whole run takes the period over the 7th to the 13th rising edge, near 55 to 87 ns, after the start-up
bypass opens and before the checkpoint (commit eb6dfa8). The whole run was not redone. Its first 100 ns took
397 000 steps, about 0.25 ps a step, far more than the run in lock takes over the same span, and that is not
explained yet.
