# Loop bench cost a corner

The loop bench took 1566 s of CPU at fast in build/signoff/lr4_loop_fast (2026-12-22), against the 700 s a corner
that CI's time asks. Most of it went to three runs: the model's tuning runs (260 ns of settled oscillator in two
runs side by side, about 700 s), the run in lock (144 ns, 641 s) and the settling run on the fitted oscillator
(200 s).

## Changes

- The loop's fit asks `bench/oscillator.py` for three points at its own codes only, 0.45, 0.6 and 0.75 V, in one
  run of 120 ns. Ripple aside, the settling run's vctrl stays within 0.50 to 0.73 V at fast. The model's phase step
  takes its tuning from the same three points (`meas.model.code_tuning`), which holds at the loop's codes alone,
  so the segment step, the neighbouring band and the second quadratic over five points are gone.
- The run in lock measures the feedback period over rising edges 6 to 9 (52 to 68 ns, after the bypass ends at
  50 ns) and starts at 70 ns instead of 80 ns.

The model's new run of the pump's charge (doc/notes, model against the settling run at fast) adds three
transients of 21 ns, about 35 s.

Two changes were tried and left out.

- The settling run's step limit at 15 ps and 20 ps (scratch reruns of the lr4_loop_fast settling deck in
  build/settle15 and build/settle20) cut its CPU from 200 s to 147 s and 130 s, but moved the phase error from
  2.85 ps to 1.95 ps and 3.52 ps, and the trajectory by up to 1.2 and 1.7 ps. The pump's charge in a cycle is a
  small difference of two pulses that the step resolves, so the step stays at 10 ps.
- The run in lock keeps its 3.3 ps limit, which the fit shares. The trapezoidal rule lowers an LC oscillator's
  frequency by about (omega h)^2/12, an estimate of some 5 MHz at the 2.6 ps steps that the run takes, so a
  looser step in one run and not the other would start the run in lock megahertz off lock. No run in lock with
  a looser step was made.

## Runs

`signoff sim signoff/pll.toml loop --corner fast` (and `--corner tt` for c2_loop_tt) on core 7 of this machine,
2026-12-22. CPU seconds are the bench's cpu_s. Scratch runs shared the core during part of c1_loop_fast.

| Run | Fit | Settling run | Run in lock | cpu_s | phase_error_ps | locked_phase_error_ps |
|---|---|---|---|---|---|---|
| lr4_loop_fast, before | 7 points, 2 runs | 200 s, 101788 steps | 641 s, 56208 steps | 1566 | 5.48 | 5.48 |
| c1_loop_fast | 3 points, 1 run | 232 s, 101788 steps | 580 s, 52434 steps | 1201 | 5.44 | 5.44 |
| c2_loop_fast, with the pump's charge run | 3 points, 1 run | 221 s, 101788 steps | 643 s, 52434 steps | 1253 | 5.44 | 5.44 |
| c2_loop_tt, the same at tt | 3 points, 1 run | 260 s, 101786 steps | 578 s, 51906 steps | 1217 | 5.79 | 5.79 |

The three-point fit put f0 at 6.00198 GHz and k1 at 28.01 MHz/V (5.99747, 6.00198 and 6.00587 GHz), against
6.00211 GHz and 27.88 MHz/V from five points in lr4_loop_fast, and the settling run's trajectory moved by at
most 1.7 ps.

## Open

The bench still needs 1200 to 1250 s at fast and at tt, above the 700 s asked. The run in lock read 11.1 ms a
step in c1 and 12.3 ms in c2 on the same 52434 steps, so the load on the machine moves it by 10%. What is left
is the start-up of the two transistor runs: the fit's first point and the run in lock cannot begin before the
50 ns start-up bypass ends, and the ten reference cycles in lock cost about 250 s by themselves. Holding the bypass for less in the run in
lock alone would change the oscillator's age against the fit's (doc/notes, the oscillator's drift after
start-up) and was not tried. Slow was not rerun.

## Second round: the settling run's steps and the end of the run in lock

CI's run of 9e09b74 took 1191, 1058 and 1286 s of CPU at tt, slow and fast. At tt the run in lock took 605 s and
the settling run 259 s, and the block runs with the three-point fit the rest, about 325 s. Each setting below was
first tried on a copy of that run's deck at tt (scratch folders named in the table, run by hand with the bench's
start-up file), and compared with the figures in its folder. A setting is taken when every figure stays within its
bound.

The settling run took a step of exactly 10 ps almost everywhere (96% of its 101788 steps), so its step limit, not
the circuit, set its cost. With the truncation error's tolerance tightened from 7 to 1, ngspice shortens the steps
around each detector and pump pulse by itself and stretches them between the pulses. Its vctrl then carries
dense samples on every pump spike, so the bench now takes vctrl and the zero node over the hold as time averages
(`meas.loop.time_average`). The sample mean read 1.5 mV low at 40 ps steps, and both means agree within 0.02 mV at
10 ps steps.

The run in lock ran 1.5 periods past its start plus ten and a half periods, which at tt left 11.8 periods after the
release and twelve reference edges. It now stops at a time that the control script sets from the release, half a
period after the eleventh edge (11 periods and 0.3 ns), so ten cycles follow the first edge. The largest offset
over the last ten then includes the second edge after the release, which is why phase_error_ps moves by 0.11 ps.

| Setting | Run | Steps | CPU (s) | Figures at tt, before and after | Bound | Taken |
|---|---|---|---|---|---|---|
| Settling run as before, 10 ps | s10 | 101788 | 198 | settling error 0.765 ps, model gap 9.663%, hold vctrl 0.64813 V | | |
| Settling run, 20 ps, trtol 1 | s20t1 | 60736 | 166 * | settling error 0.853 ps, gap 9.718%, trajectory within 0.22 ps | 0.2 ps, 1 point, 0.5 ps, 1 mV | no, slower than 80 ps |
| Settling run, 40 ps, trtol 1 | s40t1 | 39665 | 131 * | 0.818 ps, 9.803%, within 0.21 ps, vctrl 0.64801 V | as above | no, slower than 80 ps |
| Settling run, 40 ps, trtol 2 | s40t2 | 35272 | 102 * | 0.915 ps, 9.398%, within 0.29 ps | as above | no, error moves 0.15 ps |
| Settling run, 80 ps, trtol 1 | s80t1 | 30301 | 104 * | 0.788 ps, 9.727%, within 0.24 ps, vctrl 0.64820 V | as above | yes |
| Settling run, 200 ps, trtol 1 | s200t1 | 24549 | 87 * | 0.737 ps, 9.626%, first offset 51.42 ps, trajectory 1.23 ps off | as above | no, trajectory |
| Run in lock ends at the release plus 11 periods | L1 | 50122 | 476 * | phase error 5.995 to 6.110 ps, slope 0.5584 to 0.5584 fC/ps, power 14.5534 to 14.5538 mW, count 32 | 0.5 ps, 0.02 fC/ps, 0.1 mW | yes |
| L1 with the period over edges 6 to 8 and the start at 65 ns | L2 | 48096 | 475 * | phase error 6.476 ps, first offset 6.16 ps against 5.49 ps, slope 0.5516 fC/ps | as above | no, error moves 0.48 ps |

CPU marked * was read with two runs side by side on a loaded machine. The runs before were CI's, on the decks of
9e09b74.

The bench with both settings taken (commit ad2506c, `signoff sim signoff/pll.toml loop --corner tt`, folder
final_tt) gave these figures against CI's run of 9e09b74.

| Figure | CI, 9e09b74 | ad2506c | Move | Bound |
|---|---|---|---|---|
| phase_error_ps | 5.99544 | 6.1175 | +0.12 | 0.5 |
| locked_phase_error_ps | 5.99544 | 6.1175 | +0.12 | 0.5 |
| settling_phase_error_ps | 0.76534 | 0.78783 | +0.02 | 0.2 |
| model_error_pct | 9.6634 | 9.7274 | +0.06 | 1 |
| power_mw | 14.5534 | 14.554 | +0.0006 | 0.1 |
| correction_fc_per_ps | 0.558364 | 0.5578 | -0.0006 | 0.02 |
| locked_count | 32 | 32 | 0 | 0 |
| steps (run in lock) | 51566 | 50180 | -1386 | |
| cpu_s | 1191.48 | 832.94 | -358 | |

The settling run took 98.9 s (30301 steps) against 258.7 s in CI and 198 s by hand on this machine, and the run in
lock 448 s (8.9 ms a step) against 605 s (11.7 ms a step). Most of that second drop is the machine's load, since
the run in lock lost only 3% of its steps.

The same commit at slow and fast (folders final_slow and final_fast, one run at a time) against CI's run of
9e09b74:

| Figure | slow, CI | slow, ad2506c | fast, CI | fast, ad2506c |
|---|---|---|---|---|
| phase_error_ps | 5.60197 | 5.8402 | 6.03719 | 6.213 |
| settling_phase_error_ps | 4.99175 | 4.9752 | 3.44006 | 2.9108 |
| model_error_pct | 7.33188 | 6.6448 | 8.8672 | 8.9752 |
| power_mw | 12.5325 | 12.532 | 16.8761 | 16.876 |
| correction_fc_per_ps | 0.398244 | 0.39844 | 0.682637 | 0.68878 |
| locked_count | 32 | 32 | 32 | 32 | 32 | 32 |
| cpu_s | 1058.34 | 811.47 | 1286.26 | 976.59 |

At slow the run in lock follows CI's offsets within 0.01 ps, and phase_error_ps moves by 0.24 ps only because the
last ten offsets now start at the second edge after the release (5.84 ps). At fast the settling run's offsets
over the hold sit 0.5 ps above CI's (-2.77 ps against -3.27 ps on average). Two scratch runs of CI's fast deck
settle this (folders f10t1 and f40t1). With trtol 1 at CI's own 10 ps limit (106653 steps) the hold averaged
-2.773 ps and the error read 2.924 ps, and the whole trajectory stayed within 0.10 ps of the bench's new run.
The 0.5 ps was therefore the error of the old steps, which trtol 7 let run through the pump pulses at 10 ps.

## What was not changed

The run in lock and the fit share their oscillator's step, and the trapezoidal rule lowers a 6 GHz oscillator's
frequency by about (omega h)^2/12, some 5 MHz at the 2.4 ps median step that both take. A megahertz between the
two moves the offsets by about 0.9 ps a reference cycle, so neither step nor tolerance of the run in lock was
tried. The same holds for its lead-in. In CI's run in lock at tt the free-running oscillator rose from 6.8 MHz
under 6 GHz at 5 to 10 ns to 0.9 MHz under at 45 to 50 ns, while the start-up bypass was still held, so a
shorter bypass would start the run at another frequency than the fit's. Starting one feedback period earlier (L2)
already moved the phase error by 0.48 ps.

A settling run of 0.8 us instead of 0.9 us was judged from CI's waveforms without a run. It would move the settling
error by 0.14 ps at tt but by 1.9 ps at slow, where the loop settles within 5 ps only 0.69 us after the release,
so the length stays.

The fit's dwell was not changed. Its runs are made inside the block measurements that the model bench shares,
and each of its points sits 20 ns later than the one before, so the oscillator's drift after start-up (about
0.1 MHz in 5 ns there) is part of the fitted slope. A shorter dwell would move the settling run's final vctrl and
with it the start of the run in lock.

The bench still needs about 830 s at tt on this machine, against 450 s asked. The run in lock (about 450 to 600 s)
and the fit (most of the 280 s that the block runs took with it) are transistor runs of the 6 GHz oscillator whose steps and start-up couple to each
other, and neither can shrink without moving the phase error past its bound.

## Third round: the run in lock's release point and lead-in

The run in lock was released 6 ps off lock counted from zero offset. At slow with band 13 and four segments the
loop's own static offset is +5.86 ps (doc/notes, the loop at slow after the replica's return was mended), so the
offsets then barely moved and the bench stopped on a correction of undecided sign. The run is now released 6 ps
later than the settling run's final offset (`meas.loop.static_offset`, the mean of its last ten offsets), so the
loop always starts 6 ps from where it settles.

At tt the settling run ends at -0.31 ps, so the step is now 5.69 ps instead of 6 ps. The largest of the last ten
offsets, which is the second or third after the release, drops by about as much. locked_phase_error_ps moves from
6.028 to 5.710 ps, and phase_error_ps with it, because lock_corners reads the larger of the settling error
(0.485 ps) and the locked one. At slow (five segments) the settling run ends at -10.51 ps, and the release at
-4.51 ps now lies on the same side of lock as the static offset. The locked offsets run from -4.55 to -7.53 ps
instead of +5.85 to -0.61 ps, and locked_phase_error_ps reads 7.53 ps instead of 5.85 ps. phase_error_ps stays
at the settling run's 11.38 ps there. At fast the settling run ends at -2.73 ps, the step is 3.27 ps, and
locked_phase_error_ps and phase_error_ps drop from 6.04 to 3.34 ps.

Figures of commit fb51151 (`signoff sim signoff/pll.toml loop --corner CORNER -j 1`, run folders tt_release,
slow_release and fast_release, 2026-12-24, with other benches running on the machine) against the CI run of af5a84e:

| Figure | tt, CI | tt, fb51151 | slow, CI | slow, fb51151 | fast, CI | fast, fb51151 |
|---|---|---|---|---|---|---|
| phase_error_ps | 6.02815 | 5.7096 | 11.3757 | 11.376 | 6.04449 | 3.3406 |
| locked_phase_error_ps | 6.02815 | 5.7096 | 5.8546 | 7.5342 | 6.04449 | 3.3406 |
| settling_phase_error_ps | 0.484725 | 0.48473 | 11.3757 | 11.376 | 2.87524 | 2.8752 |
| model_error_pct | 8.0048 | 8.0048 | 13.1635 | 13.164 | 6.43873 | 6.4387 |
| power_mw | 14.554 | 14.554 | 12.522 | 12.518 | 16.8755 | 16.874 |
| correction_fc_per_ps | 0.549891 | 0.55159 | 0.390336 | 0.38145 | 0.660324 | 0.66678 |
| locked_count | 32 | 32 | 32 | 32 | 32 | 32 |
| first offset in lock (set) | 5.52 ps (6) | 5.21 ps (5.69) | 5.75 ps (6) | -4.76 ps (-4.51) | 5.75 ps (6) | 3.03 ps (3.27) |
| steps (run in lock) | 50138 | 50108 | 45706 | 45718 | 50786 | 50780 |
| run in lock CPU (s) | 605.1 | 514.0 | 527.6 | 448.5 | 670.1 | 607.8 |
| cpu_s | 1095.4 | 946.39 | 1000.96 | 877.03 | 1211.09 | 1109.9 |

The settling run and the model are unchanged, figure for figure. The correction moves by +0.3% at tt, -2.3% at
slow and +1.0% at fast. The run in lock takes the same steps as before, so its CPU is unchanged apart from the machine's load.

### A shorter lead-in, tried

In the CI run in lock at tt the oscillator ran 6.5 MHz low at 5 ns and rose to 0.9 MHz under 6 GHz by 50 ns,
while the start-up bypass was still held. A run of the oscillator level alone on its loads (band 14, three
segments, vctrl 0.6096 V, bypass held to 50 ns, 70 ns, 26855 steps, 160 s CPU, folder osc) shows what moves
under the bypass. The swing builds within 2.5 ns without a kick, so the kick that `started` uses buys nothing
here. What drifts is the tail gate and the varactor bias, each behind its bypass switch on a large capacitor.

| Window start | 5 ns | 25 ns | 45 ns | 55 ns, bypass open |
|---|---|---|---|---|
| Frequency (GHz) | 5.99301 | 5.99709 | 5.99961 | 5.99971 |
| Tail gate tg (V) | 0.6417 | 0.6447 | 0.6463 | 0.6465 |
| Tail node vt (V) | 1.0024 | 0.9944 | 0.9899 | 0.9894 |
| Varactor bias vgate (V) | 1.1381 | 1.1371 | 1.1409 | 1.1414 |

The lead-in tried holds tg and vgate at their 55 ns values to 10 ns (a switch of 10 ohm to a source), holds
the bypass to 12 ns and the divider's restart to 3 ns, takes the feedback period over edges 2 to 5 and starts at
32 ns. It ran on a copy of the tt_release deck by hand (folder lead) and was measured as the bench measures.

| Setting | Release | Steps | CPU (s) | Oscillator before the release | Figures against tt_release | Bound | Taken |
|---|---|---|---|---|---|---|---|
| As before, tt_release | 71.29 ns | 50108 | 514 | 5.99936 GHz | | | |
| tg and vgate held to 10 ns, bypass to 12 ns, start 32 ns | 33.09 ns | 35453 | 346 | 6.0006 GHz | locked error 6.320 ps (+0.61), correction 0.4815 fC/ps (-12.7%), power 14.5414 mW (-0.013), count 32 | 0.5 ps, 5%, 0.1 mW | no |

The held nodes start the oscillator 1.2 MHz above the old run's, so its offsets fall by about 1.2 ps a cycle
(from +5.36 to -6.32 ps) and both the error and the correction move past their bounds. The run before the
release cost 15 000 steps less, about 170 s at tt. The held values would have to come from the fit's own
oscillator run at each corner instead of a separate run, and tg and vgate alone do not fix the frequency, so
the lead-in stays at 70 ns for now.
