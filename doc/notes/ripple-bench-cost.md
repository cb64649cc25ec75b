# Ripple bench: cost of its runs

The ripple bench runs bench/decks/ripple_tb.sp four times a corner, with and without 10 mV pp at 25 MHz on vdd in
segmented and fallback mode, at 200 steps a cycle. Each run was 182 ns long, of which the first 20 ns were left for
the oscillator to settle, and carried the divider's first stage and converter on the tank. That made 218 000 time
points and about 840 s of CPU a run on a quiet core, and twelve such runs in every CI run.

The method is unchanged. Two things came out of the runs.

- The divider's first stage and converter are replaced by the divider's input admittance, measured at 6 GHz on
  the settled oscillator at tt (scratch deck build/rp_tt/divload.sp, 2026-12-22). It is 0.132 mS and 43.4 fF a
  side, which a 49 Ohm resistor in series with 43.9 fF to ground reproduces without a DC path, as the divider's
  coupling capacitors do. Diode-connected NMOS devices of the divider's and converter's own size take ib_div and
  ib_c2c, so the bias block's operating point is unchanged. This takes 47 transistors out of the deck.
- The lead-in is 6 ns instead of 20 ns. The oscillator starts from a 30 mV offset on the tank and its differential
  swing at slow is within 0.1% of its later value by 6 ns (scratch deck build/rp_path/clean.sp). The tail gate's
  filter keeps drifting for about 100 ns whatever the lead-in, and both runs of a pair drift alike. Four ripple
  periods and 2 ns more follow, so the deck stops at 168 ns and takes 202 000 time points.

| Run (tt, 2026-12-22) | Deck | Segmented | Fallback | CPU a run |
|---|---|---|---|---|
| build/signoff/base_ripple_tt | before, 182 ns, edges from 20 ns | 3.511 ps pp | 3.322 ps pp | about 1047 s |
| build/rp_tt/*_light.sp, edges from 20 to 182 ns | divider as its admittance, 182 ns | 3.530 ps pp | 3.339 ps pp | about 950 s |
| same runs, edges from 6 to 168 ns | same | 3.529 ps pp | 3.341 ps pp | |
| build/signoff/light_ripple_tt | after, 168 ns, edges from 6 ns | 3.529 ps pp | 3.341 ps pp | 869 s |

The runs before and after shared cores 2 to 4 with eight to thirteen other runs, so their CPU reads above a quiet
core's. The first two rows' CPU was read with ps every 10 s, the last row's is the bench's own cpu_s (3475 s for four
runs) from wait4. The light deck's edges from 3 to 20 ns on gave the same figures within 0.002 ps, and the divider's
admittance moves them by 0.018 and 0.019 ps, under the 0.1 ps allowed. Each run is now 17% cheaper: 8% fewer time
points and 10% less CPU a point (4.31 against 4.79 ms). On a quiet core that would be about 700 s a run and 140
minutes of CPU for the bench's twelve runs at three corners, still more than half of the 240 minutes the whole CI
may take.

The bench's cpu_s figure read 10413 s for the four runs before, more than twice their CPU. bench/ngspice.py took
each run's CPU as the change of RUSAGE_CHILDREN over the run, and with four runs side by side every run also counted
the others that ended during it. It now takes each child's own CPU from wait4, as the logic bench does.

The rest of the run's cost is the bank's 128 PSP devices, which the bench has to keep. The KLU solver was tried on
a 2.5 ns run of the same deck and saved 3%, which is not worth its known faults.

## One run a mode, two ripple periods, 100 steps a cycle

In the CI run of commit 9e09b74 the bench still took 3734 to 3838 s of CPU a corner for its four runs, the largest
share of CI. It now makes one run a mode, with the ripple on, over two ripple periods at 100 steps a cycle, and
takes 354 to 368 s a corner.

The clean run served only to take off the mean frequency and the drift that every run shows after the operating
point. The measurement now does that inside the rippled run. Each edge's time less a uniform clock through the
first and last edge is fitted with a quadratic, one settling exponential and the ripple's first two harmonics, and
only the quadratic and the exponential are taken off before the peak-to-peak is read. The exponential is needed
because fallback mode settles quickly over its first 20 ns (about 6 ps at fast), which a polynomial of the window
follows badly. On the CI run's rippled waveforms cut at 88 ns, a cubic alone came within 0.058 ps of the two-run
figures and a quartic within 0.064 ps, while the quadratic with the exponential came within 0.032 ps at all three
corners. Two ripple periods hold enough edges for this fit, and cutting the CI run's four waveforms at 88 ns moved
the two-run figures by at most 0.022 ps.

Each setting was tried on its own and measured against the one before, with a bound of 0.05 ps on each figure. The
table gives the tt figures (segmented, then fallback). The moves are against the row above, and the last column
gives the total against the CI run.

| Setting | Segmented (ps pp) | Fallback (ps pp) | Move | Against CI | CPU a run | Runs a corner | Runs |
|---|---|---|---|---|---|---|---|
| CI run (before): clean and rippled runs, four periods, 168 ns, 200 steps a cycle | 2.813 | 2.696 | | | 959 s | 4 | CI run of 9e09b74, ripple/tt |
| Two periods, 88 ns, two runs a mode | 2.813 | 2.705 | +0.000, +0.009 | +0.000, +0.009 | 404 s | 4 | CI waveforms cut at 88 ns, CPU from s200 |
| One rippled run a mode, drift fitted | 2.788 | 2.685 | -0.025, -0.020 | -0.025, -0.011 | 404 s | 2 | s200 (edges equal the cut CI run's) |
| 100 steps a cycle (1.667 ps), taken | 2.783 | 2.680 | -0.005, -0.005 | -0.030, -0.016 | 191 s | 2 | s100 |
| 50 steps a cycle (3.333 ps), not taken | 2.751 | 2.666 | -0.032, -0.014 | -0.062, -0.030 | 138 s | 2 | s50 |
| 3 ns lead-in instead of 6 ns, not taken | 2.783 | 2.687 | +0.000, +0.007 | -0.030, -0.009 | about 185 s (85/88 of s100) | 2 | s100 from 3 to 85 ns |

The scratch runs are in scratch folder ripple/ (s200, s100, s50 at tt and slow100 at slow, all stopping at 88 ns and
saving from 2 ns). Their decks are the CI run's rippled decks with only the tran line changed. They ran two at a
time beside other benches, and CPU a run is the user and system time of each ngspice process. The CI run's CPU is
its cpu_s over four, read on a more loaded machine, so its 4.8 ms a time point reads about 25% above the 3.8 ms of
the s200 runs.

At 50 steps a cycle the trapezoidal step rejects more often (36 700 time points against 26 400 steps), so the run
is only 30% cheaper, and the segmented figure lands 0.062 ps below the CI run's, past the bound. The shorter
lead-in was read from the s100 runs between 3 and 85 ns. At slow it moved the fallback figure by +0.027 ps
(slow100, 1.935 against 1.908 ps), over half the bound, for 3% less run time, so the 6 ns lead-in is kept. At slow,
100 steps read within 0.003 ps of the one-run figures at 200 steps.

The bench at all three corners, from the branch's commit 289d9dc (`signoff sim ... --corner C -j 2`, one corner at
a time, in scratch folder ripple/final_tt, final_slow and final_fast):

| Corner | Segmented (ps pp) | Fallback (ps pp) | Against CI | cpu_s | CI cpu_s |
|---|---|---|---|---|---|
| tt | 2.783 | 2.680 | -0.030, -0.016 | 367 | 3838 |
| slow | 2.026 | 1.908 | -0.035, +0.003 | 354 | 3814 |
| fast | 4.070 | 3.968 | -0.031, -0.018 | 368 | 3734 |

The bench prints the mean frequency of each run. At 100 steps a cycle it reads about 230 ppm (1.4 MHz) below the
200-step runs, which the method takes off with the clock.
