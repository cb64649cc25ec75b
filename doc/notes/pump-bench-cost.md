# Pump bench: cost of a run, and the loads on vctrl

The pump bench runs once for each of 30 mismatch samples at each corner, and a run cost about 270 s of CPU, most
of it the settled oscillator run for the gain. CI could not finish inside its time with it (doc/notes, CI over its
time). The bench now costs 24 to 33 s of CPU a run with the same figures. The gain runs are in their own note
(doc/notes, the pump bench's gain runs). This note covers the lock and kick decks and the loads on vctrl.

## Lock and kick decks

| Change | Reason |
|---|---|
| The lock's quantity is the pump's net charge per reference cycle, integrated from a 0 V source in series with the pump's output, in place of the filter's zero-node step per cycle | the charge settles by the fourth cycle, where the zero node takes three times as long because C2 shares its charge with C1 through R, so 4 cycles serve in place of 8 |
| The locked run takes breakpoints every 10 ps from 100 ps before each reference edge to 700 ps after it, and steps of up to 50 ps elsewhere, in place of a 5 ps limit throughout | the charge depends on the steps through the pulses, which the limit and not the truncation error sets; at 5 ps it reads 0.017 fC (0.04 ps) off a 2 ps run, with the grid 0.004 fC, at 1953 time points against about 4700 |
| The two bracketing runs take 2 cycles at steps of up to 100 ps with trtol 1 | they only estimate the balance, within about 0.1 ps |
| The overlap is timed between interpolated crossings | it was counted in whole time steps, so at 5 ps it read 165 or 170 ps |
| The kick comes at 6 ns in place of 20 ns, at steps of up to 100 ps in place of 10 ps | the ratios move by under 0.3% |
| Every operating point takes source stepping (gminsteps 0) | Newton from zero fails on these decks, and dynamic gmin stepping took 400 to 800 iterations against about 200 |

Runs at tt without mismatch, 2026-12-22. The old bench is commit c719e30 (build/signoff/base_tt). The new bench is
commit 1b17d99 with its loads on vctrl taken off again for the comparison, that is the kick deck's 122 fF and no
comparators in the lock deck as before (build/signoff/noloads9_tt, from a copy of the tree in build/noloads_copy).
The reference is the lock deck at a 2 ps limit over 8 cycles at -0.5 ps (build/scratch/lock_tt, l_2p), where the
charge settles at +0.0005 fC.

| Figure | Old bench | New bench | Reference |
|---|---|---|---|
| icp_r_v | 12.739 | 12.739 | |
| static_phase_error_ps | -0.393 | -0.480 | -0.50 |
| overlap_ps | 170 (166.77 with interpolated crossings on the same run) | 166.65 | 166.56 |
| kick_decay_ratio | 18.474 | 18.433 | |
| ripple at 187.5 MHz (uV) | 970.22 | 970.64 | 967.93 |
| spur_dbc | -81.007 | -82.400 | |
| CPU of the run (s) | 266.5 | 24.4 | |

The static phase error moves by 0.087 ps, towards the reference, since the old bench's zero node had not settled.
The overlap moves by 2.0%, all of it the counting in whole steps. The spur moves only through the gain. The CPU
times were read with the machine carrying 15 to 20 other runs.

## Loads on vctrl (design review, LR-5)

The lock deck left the oscillator's and the window comparators' loads off vctrl, and the kick deck stood in for
the comparators with 43 fF. Both decks now carry the real vcomp cell on vctrl and the oscillator's 79 fF in
segmented mode (379 fF in fallback). The transistor oscillator itself cannot run in these decks at their cost.

Runs at tt without mismatch on commit 1b17d99 (build/signoff/new9_tt), against the same bench without the loads
(build/signoff/noloads9_tt) and a 2 ps, 8-cycle lock run with the loads at +0.1 ps (build/scratch/reference,
with_loads), where the charge settles at +0.007 fC.

| Figure | Without the loads | With the loads | Reference with the loads |
|---|---|---|---|
| static_phase_error_ps | -0.480 | +0.100 | +0.083 |
| overlap_ps | 166.65 | 166.15 | 166.03 |
| kick_decay_ratio | 18.43 | 19.67 | |
| ripple at 187.5 MHz (uV) | 970.6 | 793.7 | 790.1 |
| spur_dbc | -82.40 | -84.15 | |

The loads add about 85 fF on vctrl, so the ripple falls by 18% and the spur by 1.7 dB. The smaller excursion of
vctrl during each pulse also moves the pump's balance by 0.58 ps.

With mismatch, `signoff sim signoff/pll.toml pump --corner tt` with its 30 samples on two cores, 2026-12-22, on
commit 1b17d99 (build/signoff/final9_tt30) and on the same tree without the loads (build/signoff/noloads9_tt30),
against the old bench's run in the equaliser's work (doc/notes, ringing of the pump's equalising loop,
build/signoff/pump_tt of that work):

| Figure, 30 samples at tt | Old bench | New bench without the loads | New bench |
|---|---|---|---|
| icp_r_v | 12.471 to 13.020 | 12.471 to 13.020 | 12.471 to 13.020 |
| static_phase_error_ps, range | -8.30 to +6.75 | -8.39 to +6.61 | -9.65 to +10.60 |
| static_phase_error_ps, mean and 3 sigma | -10.19 to +9.15 | -10.23 to +9.00 | -13.44 to +13.95 |
| overlap_ps | 160 to 175 | 157.6 to 172.8 | 160.9 to 173.6 |
| kick_decay_ratio | 17.69 to 19.07 | 17.64 to 19.03 | 18.91 to 21.02 |
| spur_dbc | -86.11 to -79.18 | -87.05 to -80.15 | -88.33 to -80.73 |
| CPU of the 30 runs (s) | | 885 | 972 |
| wall time on two cores (s) | | 453 | 496 |

Without the loads the new bench gives the old spread. With them the static phase error's sigma grows from 3.2 to
4.6 ps, and its 3 sigma of 13.9 ps stays inside the 25 ps limit. The cause of the larger spread was not looked
into. The loads cost about 3 s of CPU a run.

## Slow and fast

Runs without mismatch, 2026-12-22: the old bench at commit c719e30 (build/signoff/old_slow and old_fast, run from
a second checkout of that commit) and the new bench at commit 1b17d99 (build/signoff/final9_slow and final9_fast).
The new figures carry the loads on vctrl and the short gain runs as well as the cheaper decks.

| Figure | Slow, old | Slow, new | Fast, old | Fast, new |
|---|---|---|---|---|
| icp_r_v | 11.743 | 11.743 | 13.980 | 13.980 |
| static_phase_error_ps | -0.431 | +0.204 | -2.422 | -2.075 |
| overlap_ps | 235 | 232.72 | 125 | 124.52 |
| kick_decay_ratio | 18.06 | 18.97 | 20.35 | 22.13 |
| ripple at 187.5 MHz (uV) | 1208.2 | 911.1 | 775.0 | 647.5 |
| gain (MHz/V) | 34.85 | 31.99 | 27.36 | 26.17 |
| spur_dbc | -78.99 | -82.19 | -84.95 | -86.90 |
| CPU of the run (s) | 311.8 | 26.3 | 349.2 | 33.0 |

## Cost of a run

File times of the run folders, on a machine carrying 15 to 20 other runs; build/signoff/base_tt for the old bench
and build/signoff/new9_tt for the new one. Seconds of CPU, each deck on one core.

| Deck | Old bench | New bench |
|---|---|---|
| pump current | 1 | 1 |
| bracketing runs | 13 | 3.5 |
| locked run | 13 | 4.2 |
| kick runs | 23 | 4 |
| gain runs | 215 | 14.6 |
| whole run, with Python | 266.5 | 27.2 |

The same decks cost more at fast. There the oscillator runs take about 2.4 ms of matrix load a Newton iteration
against 1.6 ms at tt with the same number of iterations (an ngspice rusage of each corner's gain deck, run by hand
one after the other on the same core), and the whole run costs 33 s. The times above were all read on a loaded
machine, and no run on a quiet core was made.

## CI's cost: brackets, grid, kick and operating points

CI runs the bench 90 times, once for each of the 30 mismatch samples at tt, slow and fast. The bench now prints
cpu_s, the sum of each ngspice run's own CPU (from wait4) and the script's, and bench.log lists every run's share.
The figures are read against the CI run of commit 9e09b74, whose sample folders (build/signoff/pll/spec/pump/
CORNER_sample_N) hold the figures of the bench before this work. The bench of commit de0b127, which only adds
cpu_s, prints the same figures to the last digit (runs before_tt4 and base_tt2 below).

| Setting | Before | After | Largest move at tt, 30 samples | Bound |
|---|---|---|---|---|
| Bracketing runs | two cycles, of which only the first is read | one cycle and 0.2 ns | none: the charges agree to 0.0001 fC | none allowed |
| Locked run's breakpoints | every 10 ps from -100 to 700 ps around each edge, steps of up to 50 ps between | every 10 ps from -50 to 600 ps, steps of up to 100 ps between | static_phase_error_ps 0.0005 ps, overlap_ps 0.001 ps, ripple 0.1% (spur_dbc 0.008 dB) | 0.01 ps, 0.1 ps, 0.05 dB |
| Kick runs | both modes, the other mode only to bench.log | the bench's own mode | none | none allowed |
| Operating points of the pump's decks | Newton from zero (100 iterations, fails), then source stepping | source stepping at once (noopiter) | none at tt; icp_r_v 0.0002 V at fast | 0.001 V |
| Gain runs | two 3 ns runs at 3.3 ps | unchanged | | |

The brackets stop 25 ps before the reference edge that closes their second cycle, so only the first cycle was
ever measured. The second cycle is no longer run, and the charges of both brackets come out the same. The same
25 ps leave the locked run's charge on its third cycle, not the fourth as this note said above (see below).

The locked run's grid was first cut to 400 ps after each edge, which at tt moved nothing past its bound. At slow,
though, the pump's pulses end about 500 ps after the edge and the current settles by 700 ps, and that grid moved
slow sample 1's static phase error by 0.33 ps and its overlap by 0.76 ps. A grid to 500 ps read the slow ripple
1.1% high, and one to 600 ps 0.1%, so the grid ends at 600 ps. With the locked run at the same offset, slow
sample 1 read within 0.0001 fC and 0.1% of the ripple, and fast sample 1 within 0.00001 fC and 0.05%.

The kick's other mode is the pump_fallback bench's own figure, which that bench still measures. Its figures at tt
move by at most 0.0003 ps (static phase error) with the new bench, against the bench of de0b127 (runs
before_fallback_tt and after_fallback_tt).

### Figures at tt, 30 samples

`signoff sim signoff/pll.toml pump --corner tt --samples 30 -j 2` on commit 3e01696 (run new2_tt30), against
the CI run of 9e09b74. Both draw the samples with seeds 1 to 30.

| Figure | Before, range | After, range | Before, mean and 3 sigma | After, mean and 3 sigma |
|---|---|---|---|---|
| icp_r_v (V) | 12.471 to 13.020 | 12.471 to 13.020 | 12.284 to 13.169 | 12.284 to 13.169 |
| static_phase_error_ps | -9.649 to +10.598 | -9.649 to +10.598 | -13.441 to +13.947 | -13.441 to +13.947 |
| overlap_ps | 160.852 to 173.620 | 160.853 to 173.620 | 156.684 to 176.810 | 156.685 to 176.810 |
| kick_decay_ratio | 18.812 to 20.898 | 18.812 to 20.898 | 18.163 to 21.074 | 18.163 to 21.074 |
| spur_dbc | -89.024 to -81.059 | -89.031 to -81.066 | -90.505 to -78.953 | -90.513 to -78.959 |

Sample by sample, the largest moves are 0.0005 ps on the static phase error, 0.001 ps on the overlap, 0.0001 on
the kick ratio, 0.008 dB on the spur and none on icp_r_v.

### CPU a sample

Seconds of CPU at tt, read from bench.log, samples 1 to 4 run two at a time. The bench of de0b127 ran in
before_tt4 and the new one in after_tt4 right after it, on the same machine. The 30 samples of new2_tt30 took 20.8
to 27.8 s each (22.5 s on average), and the first run of de0b127 on a busier machine (base_tt2, samples 1 and 2)
took 37.1 and 38.0 s.

| Deck | Before | After |
|---|---|---|
| pump current | 0.5 | 0.5 |
| bracketing runs | 2.8 | 2.3 |
| locked run | 4.4 | 4.0 |
| kick runs | 3.8 | 1.8 |
| gain runs | 13.7 | 13.8 |
| cpu_s | 24.6 to 26.9 (25.3) | 21.5 to 23.8 (22.6) |

### Slow and fast

Samples 1 and 2 at slow and fast on commit 3e01696 (runs new2_slow2 and new2_fast2, `--samples 2 -j 2`)
against the same samples of the CI run of 9e09b74.

| Figure | Slow 1, before | Slow 1, after | Fast 1, before | Fast 1, after |
|---|---|---|---|---|
| icp_r_v (V) | 11.5521 | 11.5521 | 13.6944 | 13.6946 |
| static_phase_error_ps | 1.66236 | 1.66214 | -1.15768 | -1.15767 |
| overlap_ps | 234.485 | 234.485 | 125.020 | 125.020 |
| kick_decay_ratio | 18.096 | 18.096 | 21.5637 | 21.5637 |
| spur_dbc | -84.8083 | -84.7992 | -86.8785 | -86.8826 |
| cpu_s | | 19.1 | | 23.2 |

Sample 2 moves by at most 0.0013 ps (static phase error at slow), 0.009 ps (overlap at slow) and 0.008 dB (spur).

### Gain runs

The gain runs are the larger part of the cost, and none of the cheaper settings tried kept the gain within 1% of
its figure before. The gain is the difference of two frequencies near 6 GHz about 2.9 MHz apart, each from its
own operating point and start-up, and it already scatters by about 2% with changes that should not move it:

| Change to the gain runs, tt | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| noopiter on their operating points alone | -1.9% | 0.0% | +2.1% |
| stop at 2.5 ns, measured from 1.0 ns | +0.03% | -0.44% | +0.78% |
| steps of up to 5 ps | -4.9% | | |
| steps of up to 6.6 ps | -7.6% | | |

The shorter window was read from the runs' own waveforms (CI run of 9e09b74), which also put samples 4 and 5 at
+2.6% and +3.0%, and slow sample 1 at +14%. The other two rows are scratch runs of the same deck on the samples'
headers. Steps of up to 5 ps took only 7% fewer time points (6.6 ps, 10%), because
the truncation error and not the limit sets most steps. The gain runs are therefore unchanged. A spur_dbc scatter of about
0.2 dB from them stands 40 dB inside the limit.

### Charge on the third cycle

The locked run ends 4 periods after the first reference edge, and the fourth cycle's closing edge crosses 25 ps
later, so the net charge is read on the third cycle. A 5-cycle locked run of tt sample 1 (scratch, at +1.40 ps)
read +0.0259, +0.0122, +0.0261 and +0.0326 fC on cycles 1 to 4. The third and fourth cycles differ by 0.0065 fC,
which is 0.016 ps of static phase error, against 0.003 fC stated above. The bench still reads the third cycle, as
moving to the fourth would lengthen the run and move every sample's figure.

## Extraction round

With the bank simulated from its extraction, a sample at tt cost 20.8 to 22.2 s of CPU (run pumpcost_base below),
of which the two gain runs took 14.0 to 15.6 s, the locked run 2.7 to 3.5, the kick deck 1.4 to 1.8, the
bracketing runs 1.8 to 1.9 and the pump current 0.3 to 0.4. Sample 1's decks, run by hand with no analysis and
then with four resets, put each deck's parse at 0.23 to 0.48 s of CPU and each reset after an alterparam at a
further 0.18 s (0.41 s in the gain deck), so parsing was about a fifth of the decks other than the gain runs.

Runs: `signoff sim signoff/pll.toml pump --corner CORNER --samples N -j 1`, seeds 1 to N, on the working tree of
commit be23ba6 with the bank's extraction and the preset codes band 12, 3 segments, 2026-12-24. The bench before
this round ran in /tmp/runs/pumpcost_base (tt, 3 samples), pumpcost_base_slow and pumpcost_base_fast (2 samples
each); the bench after it in pumpcost_new, pumpcost_new_slow and pumpcost_new_fast. The settings were tried in
/tmp/runs/pumpcost_scratch: the gain runs as decks run by hand on the samples' headers (gain/), and the other
decks through the bench with the gain read from the base run's own waveforms (var_*/).

### Taken

| Setting | Before | After |
|---|---|---|
| Bracketing runs | the second offset by alterparam and a reset | by alter of the feedback source, without a reset |
| Kick runs | a deck of their own, the kick by alterparam and a reset | after the locked run in its deck: the detector's enable, both inputs and the grid set flat and the kick's shape set by alter, the kick by alter of its gain |
| Locked run's grid | 10 ps from 50 ps before each edge to 600 ps after it | 10 ps to 20 ps past the latest end of a pulse in the bracketing runs (on the 10 ps grid), then steps of at most 20 ps to 600 ps |

The pulses end about 400 ps after the edge at tt, 540 ps at slow and 305 ps at fast, so the fine grid ends at
420, 560 and 330 ps, and the locked run takes 1461 to 1469 time points at tt against 1618 to 1622, 1577 to 1589 at
slow against 1612 to 1625, and 1386 to 1393 at fast against 1618 to 1632. The grid is never coarser than before
where a pulse of the brackets lies.

Figures before and after, sample by sample (before / after). Bounds: static phase error 0.01 ps, overlap 0.2 ps,
kick ratio 1%, spur 0.05 dB.

| Corner, sample | icp_r_v | static_phase_error_ps | overlap_ps | kick_decay_ratio | spur_dbc |
|---|---|---|---|---|---|
| tt 1 | 12.5018 / 12.5018 | 1.33649 / 1.33607 (-0.0004) | 167.134 / 167.134 | 18.8566 / 18.8565 | -86.8810 / -86.8801 (+0.0009) |
| tt 2 | 12.5465 / 12.5465 | -1.69898 / -1.70038 (-0.0014) | 171.143 / 171.143 | 19.0192 / 19.0191 | -87.6302 / -87.6302 |
| tt 3 | 12.7880 / 12.7880 | 1.19356 / 1.19327 (-0.0003) | 164.954 / 164.954 | 19.1478 / 19.1477 | -86.2946 / -86.2937 (+0.0009) |
| slow 1 | 11.5521 / 11.5521 | 1.66214 / 1.66198 (-0.0002) | 234.485 / 234.485 | 18.0960 / 18.0960 | -86.2248 / -86.2247 |
| slow 2 | 11.5758 / 11.5758 | -1.62218 / -1.62233 (-0.0002) | 238.694 / 238.695 | 18.5177 / 18.5177 | -86.5116 / -86.5140 (-0.0024) |
| fast 1 | 13.6946 / 13.6946 | -1.15767 / -1.15861 (-0.0009) | 125.020 / 125.020 | 21.5637 / 21.5636 | -88.5998 / -88.6001 |
| fast 2 | 13.7656 / 13.7656 | -3.53409 / -3.53486 (-0.0008) | 128.387 / 128.387 | 21.1053 / 21.1052 | -89.1782 / -89.1788 |

The gain runs are unchanged and read the same frequencies to the last printed digit in both runs, so the spur
moves only with the ripple. The largest moves are 0.0014 ps of static phase error (the grid), 0.001 ps of
overlap, 0.0005% of kick ratio and 0.0024 dB of spur. Apart, at tt on the three samples: the brackets without a
reset moved the static phase error by at most 0.00001 ps, and the kick runs in the locked deck moved the ratio by
0.001% (var_noreset, var_merged). In fallback mode (pump_fallback, tt sample 1's header) the static phase error
moved by 0.002 ps and the kick ratio by 0.002% (var_fbhead, var_fbnew).

CPU a sample. The full runs' cpu_s moved with the machine's load more than with the bench: the gain runs, the same
computation in both, took 14.0 to 15.6 s in pumpcost_base and 15.3 to 17.2 s in pumpcost_new at tt. The decks
other than the gain runs were therefore timed apart: the bench of be23ba6 and the new one, one after the other on
samples 1 to 3, four rounds, with the gain read from the base run's waveforms (cpubench.out).

| | Before | After |
|---|---|---|
| decks other than the gain runs, mean of 12 (s) | 7.61 (6.8 to 8.2) | 6.58 (5.9 to 7.1) |
| gain runs at tt (s) | 14.0 to 15.6 | unchanged |
| cpu_s at tt, pumpcost_base and pumpcost_new (s) | 21.0 to 22.3 | 21.8 to 24.2 (the machine busier) |

So a sample saves about 1.0 s of 21 to 22, about 90 s of CPU over CI's 90 samples.

### Tried and not taken: the gain runs

The gain is the difference of two frequencies about 2.4 MHz apart near 6 GHz, and either frequency moves by 5 to
70 kHz with any change in the arithmetic of its run, even one that leaves the circuit, the steps allowed and the
tolerances as they were. That is 0.5 to 2% of the gain, up to 0.2 dB of spur and mostly past the bound of
0.05 dB, so no change to the gain runs short of the same arithmetic can be taken under it. Each row is samples 1, 2 and 3 at tt
against the base run (gain/s1 to s3).

| Change to the gain runs | Gain | Spur (dB) | CPU saved a sample |
|---|---|---|---|
| second point by alter of the control source, without a reset | +0.82%, +1.06%, +1.72% | +0.071, +0.091, +0.148 | about 0.4 s (the reset's parse) |
| noopiter on their operating points | -1.34%, -0.92%, -1.55% | -0.117, -0.081, -0.136 | about 0.25 s (100 Newton iterations a run) |
| KLU | -2.22%, +1.47%, -0.51% | -0.195, +0.126, -0.045 | none seen: 15.2, 11.7, 11.4 s against 13.1, 12.3, 14.6 on a loaded machine |
| stop at 2.5 ns and read from 1.0 ns (read from the base run's waveforms) | +0.62%, -0.49%, +0.97% | +0.054, -0.043, +0.084 | about 2.4 s |
| one start: 0.55 V read over 1.5 to 3 ns, then 0.65 V from 3 ns, read over 4.5 to 6 ns | -60%, -58%, -60% | -7.9, -7.5, -8.0 | none: the run is as long as both |

The one-start run reads 40% of the gain because each varactor's gate follows vctrl through 40 kOhm and its coupling
capacitor, about 6 ns, so a second point from one start must wait tens of nanoseconds, longer than a second
3 ns start. The alter without a reset shows the scale of the scatter best: the first point is the same to the last
digit, and only the second operating point's route differs.

### Tried and not taken: the other decks

At tt, samples 1 to 3 (var_* in the scratch folder), and slow and fast samples 1 and 2 where noted.

| Setting | Largest move | Time points of the locked run |
|---|---|---|
| grid on the third and fourth edges only | static phase error +0.176 ps | 1092 to 1098 |
| grid on the second to fourth edges only | +0.059 ps | 1356 to 1361 |
| grid on the fourth edge only | +2.53 ps, overlap +2.99 ps | 811 to 817 |
| grid of 20 ps throughout | +0.091 ps, overlap +0.38 ps | 1027 to 1032 |
| 10 ps to 300 ps, 20 ps to 600 | +0.089 ps | 1356 |
| 10 ps to 200 ps, 20 ps to 600 | +0.235 ps, overlap +0.33 ps | 1264 |
| 10 ps to 400 ps, 20 ps to 600, at every corner | tt 0.0015 ps, slow 1 -0.029 ps | 1445 at tt |
| 10 ps to 400 ps, 50 ps to 600 | -0.0077 ps at tt | 1336 |
| 10 ps to 400 ps, 100 ps to 600 | -0.0068 ps, spur +0.030 dB at tt | 1301 |
| grid to 20 ps past the pulses, then 30 ps | -0.0028 ps | 1400 |
| grid to 20 ps past the pulses, then 50 ps | -0.0058 ps, spur +0.013 dB | 1353 |
| steps of up to 150 ps between the grids | -0.00007 ps, spur -0.009 dB | 1563 |
| steps of up to 200 ps between the grids | -0.00014 ps, spur -0.020 dB | 1533 |

Time points are sample 1's, or samples 1 to 3's. The charge read on the third cycle remembers how the first cycles
were stepped, so leaving the grid off the early edges moves it well past the bound. The rows from "10 ps to
400 ps, 50 ps to 600" down stay inside the bounds at tt, but each takes only 55 to 160 time points fewer than
the grid taken or the grid before (0.1 to 0.3 s), while moving a figure by a fifth to three quarters of its bound;
the first two of them would also need a run at slow, where a fine grid to 400 ps moved 0.029 ps. The grid taken
moves the static phase error by a seventh of its bound at most, at every corner.

Not tried: driving ngspice through a pipe, so that the bracketing, locked and kick runs share one parse (about
0.4 s more a sample), and starting the locked deck's operating points from the brackets' own (about 0.1 s a
point). The pump current deck (0.3 to 0.5 s) holds vctrl and the filter's nodes with sources and cannot share the
lock deck.

### What it leaves

The gain runs are two thirds of a sample and cannot be made cheaper under a spur bound of 0.05 dB, since their
own scatter reaches 0.07 to 0.2 dB. A cheaper gain route needs a wider bound on the spur figure (it stands about
44 dB inside its limit), for example the 2.5 ns stop above, which saves about 2.4 s a sample and moved the spur
by up to 0.084 dB. Across samples at tt the gain differs by about 3% (23.46 to 24.26 MHz/V), little more than
that scatter.
