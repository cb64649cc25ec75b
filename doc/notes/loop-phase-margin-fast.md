# Phase margin under 55 degrees at fast

The model bench at fast (build/signoff/lr4_model_fast, 2026-12-22) gave 53.4 degrees in segmented mode and 52.9
in fallback, against 55. Everything on vctrl counts in C2, which the bench measures at 0.53 to 0.63 pF instead of
the architecture's 0.36 pF (doc/notes, load on vctrl larger than C2). With C1 at 8 pF, C1/C2 was 13 to 15, so
the zero and the pole of the filter could give at most 60 to 61 degrees of lead, and the detector's delay and half
a reference period take about 3 degrees of that at 3 MHz. At fast R and C1 are 10% under typical and the
oscillator's gain falls to 21.9 MHz/V at 0.78 V, so the crossover there sits near the zero. In fallback C2 is
largest at fast (0.63 pF) and the crossover sits near the pole.

## Choice

The values below come from `model/loop.py` with the block figures that the lr4 model bench runs logged at tt,
slow and fast (pump currents, measured gains, R, C1, C2 in each mode, the fallback lines' pole and the detector's
delay), with R and C1 scaled from their measured values. Each figure is the worst over both modes, the three
corners and the seven points of the comparator window.

| R (kOhm at tt) | C1 (pF) | Least phase margin (deg) | Bandwidth (MHz) |
|---|---|---|---|
| 29.4 | 8 | 52.9 | 2.38 to 3.50 |
| 29.4 | 10 | 57.2 | 2.31 to 3.40 |
| 32.4 | 10 | 58.5 | 2.53 to 3.73 |
| 29.4 | 11 | 59.0 | 2.28 to 3.36 |
| 29.4 | 12 | 60.4 | 2.26 to 3.33 |
| 26.5 | 12 | 58.7 | 2.04 to 3.02 |

C1 is now 12 pF (cap_cmim 89.4 um square), which brings C1/C2 back to the architecture's 22 over the measured
C2. R stays at 30 kOhm, because its noise counts in the random jitter, and a larger R would also move the
bandwidth towards its upper limit at fast. C2 stays as it was, so the ripple that the pump's mismatch leaves on
vctrl, which sets the reference spur, is unchanged. The zero's time constant grows from 240 to 350 ns at tt,
and the zero node now charges through R and the preset switch in about 450 ns, more than the 341 ns of preset,
which the lock-time runs of the model include.

## Runs

`signoff sim signoff/pll.toml model` with C1 at 12 pF, 2026-12-22, run folders build/signoff/c12_CORNER in this
copy (bench of commit b37aaa7 with its dwell fix). Each cell gives the range over the seven points of the window
and, for the margin, its least value. The C1 column is the bench's own fit.

| Corner | C1 (pF) | Bandwidth, segmented (MHz) | Margin, segmented (deg) | Bandwidth, fallback (MHz) | Margin, fallback (deg) | Lock time (us) |
|---|---|---|---|---|---|---|
| tt | 12.02 | 2.74 to 3.14 | 64.3 | 2.41 to 2.49 | 63.1 | 12.07 |
| slow | 13.22 | 2.76 to 2.95 | 64.9 | 2.28 to 2.42 | 65.5 | 12.12 |
| fast | 10.82 | 2.27 to 3.35 | 61.2 | 2.52 to 2.66 | 60.4 | 12.07 |

With C1 at 8 pF the same bench at tt (build/base/build/signoff/bench_tt) gave 2.84 to 3.33 MHz and 58.1 degrees
segmented, 2.56 to 2.64 MHz and 56.4 degrees in fallback, and 12.07 us, and the lr4 runs at slow and fast gave
59.9 and 53.4 degrees segmented, 59.4 and 52.9 in fallback. The runs agree with the table of the loop equations
within 0.1 degree. The final bench (commit 6070978) at fast (build/signoff/lead_fast) gave 2.34 to 3.33 MHz and
61.5 degrees segmented, 2.51 to 2.67 MHz and 60.3 degrees in fallback, and 12.05 us. The least bandwidth, 2.27 MHz at fast and 0.78 V, is now nearer its limit than the largest.

A phase step of 50 ps on the model at tt (bench.model.phase_step from each run's measured.spice, scratch script
build/pm/step.py) came within 5 ps of lock by 0.6 to 0.7 us with C1 at 12 pF against 0.5 to 0.6 us at 8 pF, and
its largest offset over the ten cycles before 0.9 us was 1.7 ps against 0.7 ps. The loop bench takes its figure
over those cycles, so it should read a little higher. The loop, pump (spur) and jitter benches were not rerun
with the new filter.
