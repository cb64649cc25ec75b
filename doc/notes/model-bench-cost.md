# The model bench's cost

The model bench took about 1300 s of CPU a corner, and CI runs it at three corners and again for each planted
fault aimed at one of its rows. About 1100 s of that were two settled runs of the transistor oscillator level
(bench/oscillator.py), side by side: 9 points at the loop's codes (240 ns of transient) and 4 neighbouring bands
(230 ns, three of them after 50 ns band steps). 100 ns of that level costs about 250 s of CPU.

## What the runs showed

The waveforms of the lr4 model runs (build/signoff/lr4_model_CORNER, tuning.txt and tuning_bands.txt) were read
again point by point, with the frequency over a 2 ns window at each time after the point's start (scratch
scripts build/pm/settle.py and build/pm/dwell.py in this copy).

| Step | Error at 12 ns | At 14 ns | At 17 ns |
|---|---|---|---|
| vctrl up 0.09 V, segmented | -0.01 to -0.15 MHz | -0.02 to -0.09 MHz | +0.07 to -0.04 MHz |
| segment count down one | +0.03 to +0.05 MHz | +0.00 to +0.03 MHz | +0.01 to +0.02 MHz |
| into fallback, or 0.18 V in fallback (either sign) | 0.3 to 0.5 MHz | 0.15 to 0.23 MHz | 0.02 to 0.07 MHz |

Each error is against the point's own reading at 17 to 20 ns, at tt and fast. The band steps settle far more
slowly when a larger bit turns off. Band 16 after band 15 at tt (bits 0 to 3 off) still read 14 MHz low 40 ns
into its 50 ns, so its reading was several MHz low, and band 17 after band 15 at slow read 39 MHz under its value
from a run of its own. A step of bit 0 alone (band 19 after 18 at fast) read 0.3 MHz under its 50 ns value
after 30 ns.

Taking the points of the window after 15 ns instead of 20 (the same waveforms, windows moved) moved every point
but the first by -0.09 to -0.10 MHz at tt, which lowered the segmented gain and the bandwidth by 2.4%. Three or
four points instead of five in the window changed the gain by up to 3.3% at tt, because five points average the
0.1 MHz scatter of single readings.

## What the bench runs now

One run at the loop's codes: vctrl starts 0.09 V below the window and each of the five window points, the
segment step and the three fallback points lasts 15 ns, so every window point lags its step by the same amount.
The run ends on the band that differs from the loop's band in bit 0 alone, after 30 ns. The other neighbouring
band runs on its own beside it, read 27 to 30 ns after the bypass opens like the first point of any run. That is 225 and 80 ns of
transient against 240 and 230. The band table takes the two neighbouring bands instead of four. The window is
now read from 72 to 135 ns, against 77 to 160 ns before, and the loop bench's run in lock spans 80 to 135 ns.
The pump and jitter benches call bench.oscillator as before and keep its 20 ns points.

## Runs

`signoff sim signoff/pll.toml model` at tt on the netlists of commit c719e30 (C1 8 pF) and with C1 at 12 pF, and
at fast with C1 at 12 pF, 2026-12-22, run folders in this copy. The figures are the bench's worst over the
window.

| Run folder | Bench | C1 | Bandwidth, segmented | Margin, segmented | Bandwidth, fallback | Margin, fallback | Lock time | Transient | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| build/old/build/signoff/old_tt | c719e30 | 8 pF | 3.332 MHz | 58.05 deg | 2.540 MHz | 56.38 deg | 12.088 us | 470 ns | 1241 |
| build/base/build/signoff/bench_tt | b37aaa7 | 8 pF | 3.332 MHz | 58.05 deg | 2.557 MHz | 56.44 deg | 12.066 us | 330 ns | 1112 |
| build/signoff/c12_tt | b37aaa7 | 12 pF | 3.140 MHz | 64.26 deg | 2.413 MHz | 63.15 deg | 12.066 us | 330 ns | 1038 |
| build/signoff/lead_tt | a8b7497 | 12 pF | 3.143 MHz | 64.22 deg | 2.415 MHz | 63.15 deg | 12.066 us | 305 ns | 1003 |
| build/signoff/c12_fast (fast) | b37aaa7 | 12 pF | 2.268 MHz | 61.20 deg | 2.518 MHz | 60.36 deg | 12.066 us | 330 ns | 1128 |
| build/signoff/lead_fast (fast) | 6070978 | 12 pF | 2.337 MHz | 61.47 deg | 2.508 MHz | 60.34 deg | 12.045 us | 305 ns | 873 |

From the old bench to b37aaa7 on the same netlists (old_tt, bench_tt), and from b37aaa7 to a8b7497 with C1 at
12 pF (c12_tt, lead_tt), the bandwidths moved by 0.7% or less, the margins by 0.1 degree or less and the lock time
by 0.03 us. At fast (c12_fast, lead_fast) the segmented bandwidth moved by 3.0% and its margin by 0.3 degree,
because the worst point there is the window's end at 0.78 V. Inside the window the gain at 0.78 V moved by up
to 2.5% between runs at tt, and it moved as much when only
C1 changed (bench_tt against c12_tt), because the end slope of a quadratic through five points follows the 10 to
50 kHz by which single readings differ. The band table changed more, because the old readings after steps that
turn off a larger bit were MHz low. At slow the band line is now 1.46% a band against 1.14% before (c12_slow).

The cpu_s figures come from a machine with a load average of 15 to 18 on 8 cores, where the same run varies by
a fifth, so the transient is the steadier measure of the saving. The oscillator decks of old_tt and lead_tt, run
again by hand at the same time, one on each of cores 5 and 6 (build/cpu), took 622 and 535 s of CPU for the old
bench's two runs and 581 and 194 s for the new, 1157 s against 775 s.

The bench stays over its 500 s target. What remains is the start-up of the two oscillator runs (120 ns, about
300 s), the five cold starts of the model (150 to 200 s) and the block runs (about 30 s). Fewer start-ups would need the
far band in the main run, which a band step that turns off a larger bit cannot give within 50 ns.
