# CI over its time after the settled oscillator runs

The CI run of commit c8f1ac5 (`.ci/run` from a clean clone with an empty HOME, 2026-12-22) was stopped after 53
minutes because it could not end inside the session, let alone CI's 120 minutes. Three things went wrong.

| Bench | What happened | Cause | Fix |
|---|---|---|---|
| ripple | every run stopped at bench.ngspice's 30-minute limit | each run is 218 000 steps of 0.83 ps, about 1000 s of CPU alone and over an hour of wall time beside 15 other runs | the ripple command allows 150 minutes a run and the bench 150 minutes (next commit) |
| jitter, fast | "Transient op failed, timestep too small" at xbias.nb in the edge deck | with the compensated pump on vctrl the operating point no longer converges from zero at fast | a nodeset of vctrl at its held value, which the bench's own deck reader now passes over as a control card (next commits); a scratch op run of the same deck converges with it and fails without it, and the jitter bench at fast then finished (build/signoff/fix2_jitter_fast: 1.07 ps, -92.6 dBc/Hz) |
| pump | 19 of 90 samples in 25 minutes | every sample's gain run is now one settled oscillator run of about 100 ns, against two 6 ns runs before | two 3 ns gain runs, and cheaper lock and kick decks, 24 to 33 s of CPU a run against 270 to 350 (commits 7ecce76 and 1b17d99; doc/notes, cost of the pump bench) |

The model, vco and jitter benches at tt and slow finished and are quoted in README. The whole run's CPU, with
the ripple bench's twelve long transients, the pump's settled gain runs and the three planted faults (two of which
rerun the model bench at every corner), is several times the 240 minutes that a two-core machine would allow, so
the next step is to make these runs cheaper: a shorter gain run for the pump's spur, and a lighter
oscillator level for the ripple bench.

The CI run of commit c719e30 then failed the jitter bench at tt in the same way ("Transient op failed, timestep too
small", trouble at xdivider.by4): the nodeset of vctrl that the fast corner needs stops the typical corner's
operating point from converging, because the TSPC stages of the divider have no state of their own with their
clock standing still. Scratch operating points of the edge deck (build/signoff/s1_jitter_tt and the fast and slow
folders of the earlier runs, 2026-12-22) converged at tt, slow and fast once the divider is held in restart through
the operating point. The edge deck now holds restart until the first reference edge, as the control logic releases
it, and the frozen points take the divider out of restart. The jitter bench at tt then gave 0.793 ps and
-96.2 dBc/Hz, as before (build/signoff/s2_jitter_tt).

## CI run of commit 44b3f1f

After the pump's short gain runs, the ripple deck's lighter load, the model's shorter tuning runs and the loop's
three-point fit, `.ci/run` on a clean clone with an empty HOME (2026-12-23, on this 8-core machine, which also
carried one whole-loop run on one core) finished in 83 min 38 s of wall time, with 450 min of user and 7 min of
system CPU. The rows took 3807 s and the three faults, which run one after another, 1206 s.

| Bench | CPU a corner (s, the bench's cpu_s) |
|---|---|
| ripple, four runs | 3187 to 3236 |
| model | 978 to 1084 |
| loop | 942 to 1091 |
| jitter | 719 to 794 |

The pump bench prints no cpu_s; its 90 samples took about 20 minutes of wall time beside the other benches. The
run is inside CI's 120 minutes but far from its aim of 30, and its CPU is nearly twice the 240 minutes that a
2-core machine would allow. The ripple bench is the largest part, and the faults' model reruns the next.

That run's sign-off still failed for two causes outside the pending list. signoff/pending named the stretch rows
phase_noise_1mhz and fallback_supply_jitter, and signoff rejects a pending row under which nothing fails, which a
missed stretch row never does; they now sit under keys with no colon. The planted fault pump_source_fingers halves
the pump's up current, and the model bench then stopped with an error ("the charge balances at 764 ps, outside the
offsets run") at every corner instead of printing a failing bandwidth, so the fault counted as not caught. The
pump bench stops the same way (balance at 341 ps, `signoff sim` run fz_pump of a patched clone). The cause is
that both benches fit the balance from charge runs within ±30 ps of lock and refuse an answer far outside them;
the fix, a second pair of charge runs around the first estimate, is not made yet, and the fault is listed as a
miss in signoff/pending.

## CI runs of commits d0f2890 and 10274ac

`.ci/run` on a clean clone of d0f2890 (empty HOME, 2026-12-23) ended SIGNOFF OPEN with the three faults caught,
in 115 min 16 s of wall time and 558 min of user and 10 min of system CPU. The machine also carried the
whole-loop run and up to eight other ngspice runs of the drawn bank during it, so the wall time says little about
CI alone.

The run of 10274ac (the drawn bank with its own configuration, the coil at 0.85 nH, new preset codes) on a quiet
machine took 73 min 14 s of wall time and 420 min of user and 8 min of system CPU. signoff/bank.toml ended
SIGNOFF PASS. signoff/pll.toml ended SIGNOFF FAIL on two planted faults. With filter_zero_short one cold start of
the model at fast (lock_band30) and with pump_source_fingers one at slow did not lock by the end of the run, and
the model bench stopped with "lock is not set at the end of the run" after it had printed bandwidths of 1.38 and
0.91 MHz. signoff voids a run whose command exits with an error, so loop_bandwidth had no value at that corner
and the fault counted as not caught. A cold start that does not lock is a result, so the model bench now says
which case missed, withholds lock_time_us (whose row then fails as not measured) and keeps its other figures.

A `signoff run signoff/pll.toml --only faults` on a clean clone of 40d0f27 (2026-12-23) did not reach a verdict:
its clean reference run repeats the whole specification and passed the 60-minute limit, so all three faults read
as errors. Its patched copies did finish their model benches. With filter_zero_short the bench printed
bandwidths of 1.47, 1.38 and 1.46 MHz at tt, slow and fast and at fast withheld lock_time_us (lock_band1 did not
lock); with pump_source_fingers 1.02, 0.91 and 0.99 MHz, and at slow it withheld lock_time_us (lock_measured did
not lock). Each bench ended with its cpu_s line, so each exited normally and every corner's bandwidth fails the
row's 2 MHz. No full CI run of 40d0f27 was made.

## CI run of commit 9e09b74

`.ci/run` on a clean clone with an empty HOME (2026-12-23, on the 8-core machine, with no other run beside it)
took 101 min 14 s of wall time and 587 min of user and 11 min of system CPU, and exited 0. signoff/bank.toml
ended SIGNOFF PASS and signoff/pll.toml SIGNOFF OPEN: the spec check passed 23 of its 24 items in 4218 s, the
failing one, supply_jitter, on the pending list, and the faults check caught all three planted faults in 1795 s,
so the model bench's change of 40d0f27 let filter_zero_short and pump_source_fingers fail their bandwidth rows.
Every figure equals the run of 10274ac's to the printed digits, because the circuits and their benches are the
same; the flow bench (390 s of CPU) is new.

| Bench | CPU a corner (s, the bench's cpu_s) | 10274ac |
|---|---|---|
| ripple, four runs | 3734 to 3838 | about 2650 |
| model | 1074 to 1295 | 800 to 950 |
| loop | 1058 to 1286 | 800 to 950 |
| jitter | 751 to 957 | |
| flow (no corner) | 390 | not built |

The same benches took about a third more CPU than in the run of 10274ac on the same commands; the cause was not
looked into. The whole is three times the 200 minutes that a 2-core machine allows.

The round after this one, with every bench cheaper a run, is in doc/notes, CI's cost.
