# Loop model: the divider's restart pulled the oscillator and stalled a cold start

Two faults of the first oscillator module, both in the way restart held the divider.

The hold was a smooth function of the restart input that never reached zero, and it pulled the divider's
phase towards its restart value through a 100 S conductance. With restart low the leak was tiny, but the
phase grows without bound, so its pull grew with time. A phase-step run of the model on the parameters the
model bench measured at tt (deck bench/decks/model_step.sp, band 16 with seven segments, netlists of the
working tree on 2026-12-22 from commit e552555) settled to a static +4.3 ps with vctrl still climbing 0.2 mV
a reference cycle and the oscillator at 6.0012 GHz after 1 us: the loop was making up for a divider that ran
slow. The hold is now exactly zero with restart low. The same run then settled to -0.19 ps.

The restart forced the phase back to its restart value within about 10 ps. After a few microseconds the phase
is thousands of periods, so the outputs were swept through every cycle in between, and the first cold start
with the control logic (deck bench/decks/model_lock.sp, same corner and tree) stopped at 11.1 us with
"timestep too small" on cnt_clk, at the logic's first restart after a segment step. The free phase now never
jumps. An origin follows it while restart is high and holds when restart falls, and the outputs take the
phase less the origin, so the first feedback edge still comes exactly 32 oscillator cycles after restart
crosses half the supply. The cold start then locked at 12.07 us.
