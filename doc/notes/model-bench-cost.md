# The model bench's cost

The model bench took about 1300 s of CPU a corner, and CI runs it at three corners and again for each planted
fault aimed at one of its rows. About 1100 s of that were two settled runs of the transistor oscillator level
(bench/oscillator.py), side by side: 9 points at the loop's codes (240 ns of transient) and 4 neighbouring bands
(230 ns, three of them after 50 ns band steps). 100 ns of that level costs about 250 s of CPU.

## What the runs showed

The waveforms of the lr4 model runs (build/signoff/lr4_model_CORNER, tuning.txt and tuning_bands.txt) were read
again point by point, with the frequency over a 2 ns window at each time after the point's start (scratch
scripts build/pm/settle.py and build/pm/dwell.py).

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
at fast with C1 at 12 pF, 2026-12-22, run folders. The figures are the bench's worst over the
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

## Settings tried against the CI run of 9e09b74

The before figures are those of the CI run of commit 9e09b74 (build/signoff/pll/spec/model/CORNER in that run's
copy), whose cpu_s was 1202.67 at tt on a machine shared with the other benches. Each setting was run through
`signoff sim signoff/pll.toml model --corner tt` on commit a42fd83 with the setting applied, or as the far band's
tuning run (band 13, one point) or one cold start (lock_measured) on their own from the CI run's decks, timed by
/usr/bin/time. Run folders are scratch folders model/LABEL, 2026-12-24.

| Setting | Run | What moved at tt | Bound | CPU | Taken |
|---|---|---|---|---|---|
| Far band run with KLU | probe_band_klu | band 13 reading -8 kHz | 0.5% of the band step (0.13 MHz) | 192 s against 221 s (probe_band) | yes |
| Far band run with KLU and a 5 ps step | probe_band_klu_s5.0, final_tt, final_slow | band 13 reading -0.28 MHz, band line 0.925% to 0.930% a band, figures otherwise unchanged; at slow band 14 read 2.25 MHz low and the band line went from 0.961% to 0.924% | as above | 163 s | no |
| Far band run with KLU and a 6.6 ps step | probe_band_klu_s6.6 | band 13 reading -0.31 MHz | as above | 166 s | no |
| Far band run with KLU and trtol=50 at 3.3 ps | probe_band_klu_tr_s3.3 | band 13 reading -2.76 MHz | as above | 127 s | no |
| Far band run with KLU and trtol=50 at 5 ps | probe_band_klu_tr_s5.0 | band 13 reading -8.25 MHz | as above | 110 s | no |
| Neighbour bands from runs at the operating point (bench.oscillator.started), their step added to the settled centre band | started | band 15 step 25.84 MHz against 29.28 MHz settled, band 13 step 26.17 against 26.23 MHz | as above | 27 s for three runs | no |
| Both tuning runs with KLU and trtol=50, cold starts as in the last rows | try1_tt | bandwidth +2.40%, fallback bandwidth -8.02%, fallback margin -0.34 deg, lock time 12.056 to 11.288 us (lock_measured took another path, 10.456 us) | 1%, 0.5 deg, 0.2 us | cpu_s 654.6 | no |
| Both tuning runs with KLU, cold starts as in the last rows | try2_tt | readings up to 50 kHz apart, Kvco at 0.78 V -1.6%, bandwidth -1.63%, margin -0.05 deg, fallback bandwidth -0.18%, lock time unchanged | 1% | cpu_s 772.8 | no |
| Cold start held 0.2 us after lock instead of 1 us | lock_hold | lock time 12.0558 us unchanged, 224530 time points against 239592 | 0.2 us | 26.5 s against 36.7 s (probe_lock) | yes |
| Cold start with 20 ps edge sensing instead of 10 ps | lock_edge20 | lock time unchanged, vctrl 1 us after lock 0.6058 V against 0.6047 V, 224867 time points | 0.2 us | 27.9 s | yes |
| Cold start with 40 ps edge sensing | lock_edge40 | lock time unchanged, vctrl 1 us after lock 0.5884 V, 215093 time points | 0.2 us, and vctrl within 5 mV | 28.1 s | no |

The lone runs shared the machine with other runs, so their CPU varies by about a fifth, and the time points are
the steadier measure for the cold starts. The tuning run at the loop's codes is very sensitive to the solver.
KLU alone moved its readings by up to 50 kHz, and the quadratic through the five window points turned that
into 1.6% on the gain at 0.78 V, where the segmented bandwidth is worst. A loose truncation limit (trtol=50)
puts every step at the 3.3 ps limit, which reads 6 GHz about 0.05% lower as the trapezoidal rule predicts. The
fallback readings moved unevenly, though, and the lock_measured cold start, which sits near a decision of the
segment calibration, took another path after a 2.8 MHz shift of the fit. That run stays as it was (sparse
solver, 3.3 ps), so its deck equals the CI run's and every figure drawn from it is unchanged. A larger step
limit helps the far band's run only where the truncation limit does not already hold the step below it, which
was the case at tt but not at slow.

The waveforms of the CI run were also read again for the near band, the run's last point, which lasts 60 ns
after its bit-0 step. Ending the run after 50 ns would read it 0.004 MHz lower at tt, 0.001 MHz at slow and
0.096 MHz higher at fast, where it still drifts by about 0.05 MHz every 5 ns. That would save 10 ns of 255, and
it was not run.

## What the bench runs now

The tuning run at the loop's codes as before, the far band's run with KLU, and the five cold starts with 20 ps
edge sensing, held 0.2 us after lock. Every figure that signoff reads is printed as before.

| Corner | Run folder | Bandwidth | Margin | Fallback bandwidth | Fallback margin | Bias settled | Lock time | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | klu_tt | 2.5197 MHz | 63.64 deg | 2.2346 MHz | 59.29 deg | 1.3175 us | 12.056 us | 921.9 |
| slow | klu_slow | 2.5851 MHz | 64.58 deg | 2.2059 MHz | 61.57 deg | 1.4325 us | 11.309 us | 798.6 |
| fast | klu_fast | 2.1654 MHz | 60.36 deg | 2.1816 MHz | 56.08 deg | 1.2325 us | 11.309 us | 994.3 |

All runs are of commit 6895cf1. Every row figure equals the CI run's at its corner, to the digits printed. The far band read
10 kHz lower at tt, the same at slow and 30 kHz lower at fast (band line 0.799% to 0.800% a band). The lock
cases' own times moved by 0.011 us at most, and the worst of them did not move.

CI's cpu_s for the same bench was 1202.67, 1074.17 and 1295.17 at tt, slow and fast, on a busier machine, so
most of the difference to the table is the machine. What the settings save, timed on their own, is about 29 s
on the far band's run and 12% of the cold starts' time points (about 20 s of their 150 s), about 50 s a corner.
The bench stays at 800 to 1000 s here, twice the 400 s a corner that CI's budget asks. Most of what remains is
the run at the loop's codes (255 ns of transient), then the far band's run (80 ns), the cold starts and the
block runs (about 30 s). Going lower needs a change to that run that holds its readings within about 10 kHz, and
neither the solver nor the step limit did that.
