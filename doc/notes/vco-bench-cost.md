# The vco bench's cost

The vco bench runs 102 cases of the oscillator level on its real loads, each from its own operating point: the
64 band ends, and 38 cases in the band nearest 6 GHz and its neighbour (codes at the thresholds and the centre, the
gain sweep, fallback). Two decks run side by side, one case after another. Then the divider's range takes 10 or 11
runs of its own deck. In the CI run of commit 9e09b74 this took 918 s of CPU at tt (502 s band ends, 341 s the
band's codes, 75 s divider range, from bench.log), and the bench printed no cpu_s.

About 80% of a case is its transient. The time step is held by the truncation error (about 2.5 to 3 ps, 1000 to
1300 points in 3.2 ns), not by the 3.3 ps limit, so the only large lever left is the length of the run. The rest
is the operating point (0.7 s) and, before, a reset that parsed the netlist again for every case (0.6 s).

## What the bench runs now

- Each case is set with alter on the band, segment, fallback and control sources, with no reset. The frequencies
  are those of the reset decks within 0.01 MHz (four cases at tt, scratch decks mreset and malter in scratch folder vcojit/scratch/vco1). This also
  fixes the tail margin, which the reset had frozen (doc/notes, the vco bench's tail margin read at one instant).
- Each case runs to 2.6 ns instead of 3.2 ns and is read from 1.4 ns on, which needs six rising crossings instead
  of eight. The swing is within 2% of its final value by 1.4 ns, but the frequency still falls by about 0.2 MHz a
  nanosecond, so a later start would read it lower.
- The bench prints cpu_s, the sum of its ngspice runs' own CPU from wait4.

## Settings tried

Windows were first tried on CI's own waveforms of 9e09b74 at tt, slow and fast, cut at the new stop and read with
the bench's figures (scratch script scratch folder vcojit/scratch/eval_vco.py). The moves below are at tt unless a corner is named.

| Setting | Move of the figures | Bound | Taken |
|---|---|---|---|
| alter, no reset | frequencies within 0.01 MHz; CPU of four cases 33.3 s to 31.0 s | 0.5 MHz | yes |
| read 1.4 to 2.6 ns (CI waveforms cut) | fmin, fmax within 0.4 MHz at every corner; overlap_pct +0.31, +0.17, +0.07 point at tt, slow, fast; kvco_mhz_v within 0.2 MHz/V; codes at 6 GHz unchanged | 0.5 MHz, 1 point, 1% | yes |
| read 1.4 to 2.5 ns | kvco_mhz_v +0.29 MHz/V (1.0%) | 1% | no |
| read 1.3 to 2.4 ns | overlap_pct +0.71 point, kvco_mhz_v +0.25 MHz/V at fast | | no |
| read 1.0 to 2.0 ns, five crossings | band_at_6ghz and seg_at_6ghz move at tt and fast (14, 4 to 15, 0); kvco_mhz_v +0.95 MHz/V at fast; overlap_pct +1.5 point | | no |
| gminsteps 0 (source stepping for every operating point) | CPU of four cases 20.0 s to 17.4 s, but each case moves by up to 0.24 MHz and overlap_pct by +0.60 point with the shorter window (run scratch folder vcojit/vco_tt_gmin0) | | no |
| step limit 4 or 5 ps in place of 3.3 ps | the same number of time points (the truncation error sets the step) | | no saving |
| trtol 14 | 30 to 45% fewer time points, frequencies 9 to 14 MHz low | 0.5 MHz | no |
| tank started with 0.8 V across it, or by a 1 mA kick, instead of 30 mV | the swing overshoots, or starts later, and the 1.4 to 3.2 ns reading moves by up to 10 MHz | | no |
| divider range read from 4 or 3 ns instead of 5 ns (CI waveforms cut) | 11.40 GHz fails at tt (duty 44.6%), so div_fmax_ghz would fall to 11.35 | | no |

Single readings scatter by about 0.1 MHz from run to run: the new bench's band ends differ from CI's waveforms cut
at 2.6 ns by up to 0.14 MHz, because the shorter transient with no reset between cases takes other time steps. A band step is about 29 MHz, so overlap_pct, which takes the least of 31 such
differences, moves by up to about 0.5 point for no change of the circuit. Its bound is 1 point, against a limit of
30% and a figure of about 105% at tt.

## Figures at tt

Runs of `signoff sim signoff/pll.toml vco` on commit 6f7399e, scratch folder vcojit/vco_tt, against the
CI run of 9e09b74 (build/signoff/pll/spec/vco/tt).

| Figure | Before | After | Move | Bound |
|---|---|---|---|---|
| fmin_ghz | 5.63169 | 5.63174 | +0.05 MHz | 0.5 MHz |
| fmax_ghz | 6.53957 | 6.53956 | -0.01 MHz | 0.5 MHz |
| overlap_pct | 104.829 | 105.612 | +0.78 point | 1 point |
| peak_gain_vctrl | 0.5914 | 0.5904 | -1.0 mV | 10 mV |
| code_overlap | 1.3636 | 1.3654 | +0.002 | 0.02 |
| kvco_mhz_v | 29.251 | 29.133 | -0.40% | 1% |
| fallback_kvco_mhz_v | 214.74 | 215.05 | +0.15% | 1% |
| band_at_6ghz, seg_at_6ghz | 14, 4 | 14, 4 | none | none |
| oxide_vgs_max, vgd, vds, vgb | 1.2122, 1.2124, 1.2192, 1.0513 V | 1.2122, 1.2124, 1.2193, 1.0500 V | 1.3 mV or less | 5 mV |
| tail_margin_v | -0.0036 V | -0.0197 V | read over the run, not at one instant | |
| div_fmin_ghz, div_fmax_ghz | 1.00, 11.40 | 1.00, 11.40 | none | none |
| CPU | 918 s (CI machine, no cpu_s) | 532 s (cpu_s) | | |

## Corners

Runs on commit 6f7399e, scratch folder vcojit/vco_tt, vco_slow and vco_fast, one at a time with -j 2,
against the CI run of 9e09b74. The CPU before is the sum of bench.log's three phases on the CI machine, the CPU
after is cpu_s on this machine, which carried six to eight other runs at the time.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmin_ghz | 5.63169 | 5.63174 | 5.60398 | 5.60409 | 5.60641 | 5.60637 |
| fmax_ghz | 6.53957 | 6.53956 | 6.65829 | 6.65851 | 6.35951 | 6.35941 |
| overlap_pct | 104.829 | 105.612 | 79.800 | 79.966 | 145.057 | 145.126 |
| peak_gain_vctrl | 0.5914 | 0.5904 | 0.5683 | 0.5686 | 0.5723 | 0.5761 |
| code_overlap | 1.3636 | 1.3654 | 1.4638 | 1.4663 | 1.2700 | 1.2694 |
| kvco_mhz_v | 29.251 | 29.133 | 31.042 | 31.076 | 28.820 | 29.203 |
| fallback_kvco_mhz_v | 214.74 | 215.05 | 220.47 | 220.42 | 218.79 | 217.78 |
| band_at_6ghz, seg_at_6ghz | 14, 4 | 14, 4 | 13, 5 | 13, 5 | 17, 6 | 17, 6 |
| oxide_vgs_max | 1.2122 | 1.2122 | 1.1615 | 1.1615 | 1.2732 | 1.2732 |
| oxide_vgd_max | 1.2124 | 1.2124 | 1.1615 | 1.1615 | 1.2781 | 1.2781 |
| oxide_vds_max | 1.2192 | 1.2193 | 1.1549 | 1.1549 | 1.2825 | 1.2825 |
| oxide_vgb_max | 1.0513 | 1.0500 | 1.0495 | 1.0495 | 1.0616 | 1.0616 |
| tail_margin_v | -0.0036 | -0.0197 | -0.0579 | -0.0579 | +0.0468 | +0.0190 |
| div_fmin_ghz, div_fmax_ghz | 1.00, 11.40 | 1.00, 11.40 | 1.00, 9.10 | 1.00, 9.10 | 1.00, 9.50 | 1.00, 9.50 |
| CPU (s) | 918 | 532 | 865 | 522 | 929 | 563 |

At slow every frequency figure equals the one read from CI's waveforms cut at 2.6 ns. At fast kvco_mhz_v moves by +1.3% and
peak_gain_vctrl by +3.8 mV, twice what the cut waveforms gave (+0.19 MHz/V), which is the 0.1 MHz scatter of single
readings again: the gain comes from two points 0.2 V apart, 5.8 MHz apart. The tail margin at slow happens to
equal its frozen value; at fast the least over the run
is 28 mV under the frozen value.

The bench now costs 520 to 565 s a corner against about 920 s in CI, a cut of about 40%, with the band ends about
300 s, the band's codes about 190 s and the divider range about 50 s. That is still above 500 s. Every case is
needed by a figure, the step is set by the truncation error, and windows that start earlier or are shorter move
the codes at 6 GHz, the gain or the overlap past their bounds, so we found no further cut that keeps the figures.
