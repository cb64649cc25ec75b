# Crossing runs

`make crossings` runs the ripple, model, jitter, vco and pump benches once, without mismatch, at four crossings
of the specification's ranges that the three sign-off corners do not reach. The corners and their preset codes are
in bench/crossings.toml; the codes come from `make crossing-codes`, a settled search for the band and segment count
nearest 6 GHz at 0.6 V at each crossing (bench/codes.py).

| Crossing | Transistors | Supply | Temperature | Passives | Coil Q | Preset band, segments |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | worst case | 10 | 13, 3 |
| fast_hot | ff | 1.14 V | 125 C | best case | 12 | 15, 3 |
| slow_best_passives | ss | 1.14 V | 125 C | best case | 12 | 6, 4 |
| fast_worst_passives | ff | 1.26 V | -40 C | worst case | 10 | 20, 4 |

The figures below are from one `make crossings` on commit d5f1463, 2026-12-23, folders
build/signoff/crossing_CORNER, two crossings at a time with the fallback runs beside them on 8 cores. A dash is a
figure that the bench did not print because it failed; the rows with mismatch samples (static phase error and
reference spur) are judged at tt, slow and fast only, so the pump's figures here are nominal.

| Figure (row or bench) | slow_cold | fast_hot | slow_best_passives | fast_worst_passives | Limit |
|---|---|---|---|---|---|
| fmin_ghz (tuning_low) | 5.615 | 5.663 | 5.838 | 5.442 | at most 5.85 |
| fmax_ghz (tuning_high) | 6.674 | 6.449 | 6.706 | 6.386 | at least 6.15 |
| overlap_pct (band_overlap) | 80.3 | 135.9 | 103.1 | 115.3 | at least 30 |
| kvco_mhz_v / fallback_kvco_mhz_v | 28.5 / 199 | 30.4 / 231 | 28.1 / 199 | 32.9 / 242 | |
| peak_gain_vctrl (V) | withheld: 0.271, outside the sweep | 0.614 | 0.577 | 0.602 | plan: 0.5 to 0.7 |
| tail_margin_v | -0.035 | -0.018 | -0.108 | +0.124 | |
| oxide_vds_max (V) | 1.157 | 1.156 | 1.157 | 1.280 | 1.32 |
| div_fmax_ghz | 7.5 | 12.35 | 8.85 | 9.1 | |
| bandwidth_mhz (loop_bandwidth) | – | 2.202 | 2.219 | 3.260 | 2 to 4 |
| phase_margin_deg (phase_margin) | – | 60.9 | 61.0 | 63.8 | at least 55 |
| fallback_bandwidth_mhz | – | 2.170 | **1.956** | 2.318 | 2 to 4 |
| fallback_phase_margin_deg | – | 56.8 | 56.3 | 59.6 | at least 55 |
| lock_time_us | – | 11.30 | 11.30 | 11.31 | at most 20 |
| rj_ps (random_jitter) | – | **2.188** | 1.162 | – | at most 1.5 |
| pn_1mhz_dbc (stretch; the locked output then, design review LR-10) | – | -92.3 | -99.8 | – | at most -104 |
| dj_pp_ps (supply_jitter) | **2.823** | **2.816** | **3.415** | **2.729** | at most 2 |
| fallback_dj_pp_ps (stretch) | 2.786 | 2.735 | **3.323** | 2.550 | at most 3 |
| icp_r_v | – | 12.55 | 11.42 | 14.37 | plan: typical ±7% |
| static_phase_error_ps, nominal | – | -4.98 | -1.19 | -2.46 | within ±25 |
| spur_dbc, nominal | – | -83.6 | -85.0 | -85.6 | at most -42 |
| kick_decay_ratio | 35.3 (printed before the failure) | 12.1 | 16.2 | 20.0 | plan: 10 |

## Failures and misses

**slow_cold: the oscillator starts slowly, and three benches stop.** The pump bench's gain run starts the
oscillator from its operating point with a 1 mA kick and reads its frequency over 3 ns. At slow-cold the swing
doubled about every 0.5 ns (0.036, 0.060, 0.106, 0.193, 0.388 and 0.905 V peak in successive half nanoseconds of
started_0.txt) and was still growing at the end, so its two halves disagreed (0.267 against 0.905 V) and the
bench refused the run as not settled. The jitter bench's kicked runs failed their linearity check for the same
reason: the 10 fC kick moved the phase 10.2 mrad, a plausible figure, but the 5 fC kick read 86 mrad against an
unkicked reference whose phase was still moving with the growing swing (ratio 0.060 against 1 within 0.05). The
cause is the core's small excess gain at slow-cold, with its PMOS tail out of saturation (tail_margin_v
-0.035 V); it is the same headroom shortage as in the note on the slow-cold start of vco_core and in
signoff/pending (supply_pushing). The model bench failed on another cause: its three-element fit of the loop
filter's admittance missed by 17.4% against its 5%, because the filter's real part rises from about 30 uS at
2 MHz to 40 uS at 10 MHz and 65 uS at 400 MHz there (filter_segmented.txt), which a series R-C with a shunt C
cannot follow. Not mended: listed in signoff/pending (crossing_slow_cold).

**fast_hot: random jitter 2.19 ps against 1.5.** The estimate by source gives the feedback divider 1.96 ps rms
(-95.6 dBc/Hz at 1 MHz), the core tail 0.71 ps and the bias 0.61 ps. At 1.14 V and 125 C the TSPC stages' edges
slow to 10 to 16 V/ns and each adds 110 to 150 fs of white jitter an edge, and nothing retimes the divider's output
to the oscillator before the detector. Not mended: listed (crossing_fast_hot).

**slow_best_passives: fallback bandwidth 1.956 MHz against 2.** The best-case resistor puts the filter at 26.97 kOhm
(32.84 at slow) and the fallback gain reads 189 to 197 MHz/V in the window (214 to 218 at slow), which the
fallback pump's 50 to 52 uA (43 to 44 at slow) do not make up; the segmented loop holds 2.22 MHz there. Raising the fallback
unit would lower the fallback margin, which is 56.1 deg at fast. Not mended: listed (crossing_slow_best_passives).

**fast_worst_passives: the jitter bench's linearity check failed** at 0.946 (a doubled kick moved the phase 8.50
mrad against twice 4.49), just outside its 5%, so that crossing has no random-jitter figure. Not mended: listed
(crossing_fast_worst_passives).

**Supply jitter** misses its 2 ps at every crossing, as at the sign-off corners (signoff/pending,
pll:spec:supply_jitter), and the stretch fallback figure misses at slow_best_passives.

Every other row fed by these benches holds at the crossings where it has a figure. The band counter, the
calibration and the cold starts locked in 11.3 us at every crossing where the model bench ran.

## CPU

Each crossing cost about 1.7 hours of CPU: the ripple bench 3076 to 3253 s, the model bench 968 to 1165 s, the
jitter bench about 700 s, the vco bench about 790 s (fast_hot: 394 s for its band ends, 309 s for its detail
runs, 86 s for the divider's range) and the pump bench under a minute of wall time (it prints no CPU figure). The four crossings and the fallback runs
together took about 70 minutes of wall time on 8 cores.

## The model bench on the extracted bank, re-centred

The model bench at the four crossings, and at tt, slow and fast beside them, on the bank's joined extraction with
the loop re-centred (pump 640 uA, filter 24 kOhm and 15.6 pF, the mode capacitor on its bottom-plate switch) and the
crossings' preset codes retaken on the extraction (slow_cold band 11 with 3 segments, fast_hot 12 with 6,
slow_best_passives 4 with 5, fast_worst_passives 18 with 3): `signoff sim bench/crossings.toml model`, run folder
model_rc4, 2026-12-24, the working tree that became commit 7235092. Least and largest bandwidth over the
comparator window measured at each crossing, and the least margin:

| Crossing | Window (V) | Segmented (MHz) | Margin (deg) | Fallback (MHz) | Margin (deg) | Lock time (us) |
|---|---|---|---|---|---|---|
| slow_cold | – | no figure | – | no figure | – | – |
| fast_hot | 0.395 to 0.744 | 2.134 to 3.114 | 60.98 | 2.224 to 3.176 | 60.64 | 12.05 |
| slow_best_passives | 0.396 to 0.745 | 2.373 to 2.578 | 61.75 | 2.289 to 2.532 | 60.85 | 11.30 |
| fast_worst_passives | 0.436 to 0.825 | 3.213 to 4.104 | 61.47 | 3.382 to 3.678 | 62.69 | 12.06 |

- slow_cold: the filter fit now holds (it missed by 17.4% before, the mode switch's transmission gate; doc/notes,
  the loop filter's mode switch), but the tuning fit misses band 11 with 2 segments at 0.6 V by 1.93 MHz against
  its 1.5 MHz, so the bench stops and prints no loop figure there.
- fast_hot: every row holds; the segmented bandwidth is under the re-centring's 2.2 MHz target at the window's
  high end.
- slow_best_passives: the fallback bandwidth, 1.956 MHz in the runs of commit d5f1463, now holds at 2.289 MHz.
- fast_worst_passives: the segmented bandwidth is 4.104 MHz at the window's low end, over the row's 4 MHz.

The three misses stay in signoff/pending (doc/notes, the loop re-centred on the extracted gain, for why no
centring holds both ends).

## On the regulated core

`make crossings` on commit 583aab2 (the regulated core, vco_reg, and the crossings' preset codes retaken on it:
slow_cold band 16 with 2 segments, fast_hot 15 with 7, slow_best_passives 8 with 5, fast_worst_passives 24 with
7), 2026-12-25, folders build/signoff/crossing_CORNER, the four crossings at once with two benches each and the
power deck beside them on 8 cores. It now runs the start-up margin and regulator benches too. The model bench at
slow_cold and fast_worst_passives ran again with the cold start's reset mended (doc/notes, the model bench's cold
start: the reset edge; run folders build/signoff/reset_CORNER); its lock times below are from those runs, every
other figure from the first. Bold is a miss.

| Figure (row or bench) | slow_cold | fast_hot | slow_best_passives | fast_worst_passives | Limit |
|---|---|---|---|---|---|
| fmin_ghz (tuning_low) | 5.530 | 5.621 | 5.782 | 5.308 | at most 5.85 |
| fmax_ghz (tuning_high) | 6.585 | 6.459 | 6.672 | 6.260 | at least 6.15 |
| overlap_pct (band_overlap) | 34.7 | 116.3 | 80.3 | 71.3 | at least 30 |
| kvco_mhz_v / fallback_kvco_mhz_v | 20.8 / 149 | 26.7 / 209 | 21.9 / 165 | 26.3 / 203 | |
| peak_gain_vctrl (V) | withheld: no maximum inside the sweep | 0.648 | 0.642 | 0.592 | plan: 0.5 to 0.7 |
| tail_margin_v (the pass device) | -0.211 | -0.012 | -0.195 | -0.004 | |
| oxide_vds_max (V) | 1.173 | 1.176 | 1.173 | 1.300 | 1.32 |
| div_fmax_ghz | 7.5 | 12.35 | 8.85 | 9.1 | |
| bandwidth_mhz (loop_bandwidth), worst over the window | 2.035 | 2.347 | 2.231 | 3.859 | 2 to 4 |
| phase_margin_deg (phase_margin), least | 64.07 | 61.72 | 61.31 | 62.03 | at least 55 |
| fallback_bandwidth_mhz, worst | 2.125 | 2.325 | 2.275 | 3.410 | 2 to 4 |
| fallback_phase_margin_deg, least | 64.42 | 60.96 | 60.80 | 63.23 | at least 55 |
| lock_time_us | 12.12 | 12.09 | 11.31 | **none**: one of five cold starts sets cal_fail (the others 11.23 to 11.31) | at most 20 |
| rj_ps (random_jitter) | – (linearity 0.907) | **2.134** | 1.171 | 0.720 | at most 1.5 |
| pn_1mhz_dbc, free-running (stretch) | – | **-97.08** | **-100.45** | **-95.97** | at most -104 |
| dj_pp_ps (supply_jitter) | **3.030** | 0.951 | 1.235 | 1.132 | at most 2 |
| fallback_dj_pp_ps (stretch) | 2.824 | 0.881 | 1.113 | 1.011 | at most 3 |
| pushing_mhz_per_v at 25 MHz | **285.4** | 89.9 | 116.4 | 106.8 | budget 50, never over 150 |
| icp_r_v | 13.50 | 15.40 | 14.01 | 17.63 | |
| static_phase_error_ps, nominal | 3.74 | -3.28 | 0.28 | -0.51 | within ±25 |
| spur_dbc, nominal | -88.6 | -81.8 | -84.5 | -86.1 | at most -42 |
| kick_decay_ratio | 13.6 | **9.86** | **9.95** | 13.9 | plan: 10 |
| start-up margin, bottom / top | **1.80** / 2.58 | 4.36 / 5.77 | 3.05 / 4.13 | 4.10 / 5.75 | review: 2.5 |
| regulator: unity gain (MHz), margin (deg), supply to tail node at 25 MHz (dB) | 156, 89.7, -16.6 | 268, 81.3, -19.9 | 151, 88.2, -17.0 | 374, 76.7, -23.1 | own check: 45 deg |

What moved against the tail-fed core (the table of commit d5f1463 above):

- **Supply jitter** is met at three crossings now (0.95 to 1.24 ps pp against 2.73 to 3.42), but not at slow_cold,
  where it rose from 2.82 to 3.03 ps pp and the pushing reads 285 MHz/V, over the 150 MHz/V that the issue on the
  core allows anywhere. There the replica would rise above the supply, so the reference is held 60 mV under it
  and the pass device runs with 60 mV across it (pass_drop_v 0.060 in the regulator's deck, tail_margin_v -0.211
  in the vco bench's band-end runs): the loop has no range left and the tail node follows the supply. The same
  lower stack that the start-up margin needs (the pairs about twice as wide, the coil and bank re-centred) would
  give it room.
- **The loop rows** have figures at every crossing for the first time: the tuning fit holds at slow_cold on the
  new codes, and the segmented bandwidth at fast_worst_passives is 3.859 MHz against 4.104 before.
- **lock_time** at slow_cold had no figure: the cold start's reset never reached the counter's domain there (the
  note on the reset edge); mended in the deck. At fast_worst_passives one of the five cold starts (lock_band24,
  detune -0.0006) ends with cal_fail: its band search settles on band 24, where 6 GHz needs vctrl of about 0.83 V
  with 6 segments and about 0.42 V with 7, either side of the window (0.436 to 0.825 V there): one segment moves
  the control voltage further than the window is wide. The loop then sits under the window's low end with 7
  segments, the sequencer steps down to band 23, vctrl runs to the rail and cal_fail is set at 12.69 us. The
  other four cold starts lock at 11.23 to 11.31 us.
- **random_jitter** at fast_hot is 2.13 ps, of which the feedback divider gives 1.99 ps rms (the issue on the
  divider's noise); at slow_cold the jitter bench's linearity check failed (a doubled kick read 0.907 of twice a
  single one, against 1 within 0.05), so there is no random-jitter figure there.
- **kick_decay_ratio** reads 9.86 and 9.95 at fast_hot and slow_best_passives against the plan's 10 (12.1 and
  16.2 before); the pump is unchanged, so the move comes from the new codes' load on vctrl or the core's supply.

CPU a crossing, from each bench's cpu_s: vco 839 to 1029 s, model 1027 to 1387 s, jitter 651 to 714 s, ripple 426
to 478 s, pump 21 to 25 s (no samples), start-up 5 to 6 s, regulator 1 to 2 s; the four crossings took 36 minutes
of wall time on 8 cores.
