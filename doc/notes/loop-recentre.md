# The loop re-centred on the extracted gain (design review, LR-18 and LR-9)

## Why

On the bank's extraction and over the comparator window measured at each corner, the model bench read the
segmented bandwidth at 1.793 MHz at fast and the fallback bandwidth at 1.940 and 1.756 MHz at tt and slow, all
under the 2 MHz row (run folder model_pex, 2026-12-24; doc/notes, the bank's extraction in the loop). The aim was
both modes near 2.8 MHz, the geometric middle of 2 to 4 MHz, at least 2.2 and at most 3.6 MHz at tt, slow and fast
and at the four crossings, with 60 degrees of margin or more segmented and 58 in fallback.

## How

The bandwidth goes with Icp·R·Kvco, the zero with 1/(R·C1) and the pole with (C1 + C2)/(R·C1·C2). C2 is almost all
the loads on vctrl (0.72 to 0.83 pF seen, of which the filter's own capacitors are 0.54 pF), so it cannot be
scaled with the others. Raising the pump by k squared and lowering R by k moves crossover, zero and pole up by k
together. Two things came on top:

- LR-9: the mode capacitor grew from 0.30 to 0.50 pF for the 197 fF that fallback adds on vctrl at tt on the
  extraction. That raises C2 in segmented mode by about a third and takes margin, so C1 grew by 1.3 (12.0 to
  15.6 pF) to keep C1/C2 near 20.
- In fallback the pump's current had fallen to 0.83 of what the segmented mode's gain ratio asked for, which put
  fallback about 15% below segmented at tt and slow; the fallback mirror (Mslow) went from 3.4 to 3.9 um.

A linear scan of the model bench's own loop points (its Icp, Kvco, R, C1, C2, delay and line pole at each of the
seven window points, scaled) chose k = 1.35 first. The model bench then read the charge gains over the table
lower with the larger switches, and higher again once the mode switch moved to the bottom plate (doc/notes, the
loop filter's mode switch), so the second round took the pump back to 0.84 of that and R up by 1/0.92 to hold the
ratios:

| Round | Pump output | Filter R | C1 | Mode capacitor | Segmented, tt / slow / fast (MHz) | Fallback (MHz) | Run folder |
|---|---|---|---|---|---|---|---|
| before | 21 fingers, 420 uA | 30 kOhm (115 um) | 12.0 pF | 0.30 pF behind a transmission gate | 2.274 / 2.139 / 1.793 | 1.940 / 1.756 / 2.030 | model_pex |
| 1 | 38 fingers, 760 uA | 22 kOhm (85.2 um) | 15.6 pF | 0.50 pF, gate 2 um | 2.82 to 3.08 / filter fit failed / 2.23 to 3.27 | 2.67 to 2.78 / – / 2.79 to 2.87 | model_rc1 |
| 1b | as 1 | as 1 | as 1 | 0.50 pF, bottom-plate switch | 3.20 to 3.49 / 3.02 to 3.51 / 2.47 to 3.74 | 3.01 to 3.15 / 2.70 to 3.24 / 3.15 to 3.25 | model_rc3 |
| 2 | 32 fingers, 640 uA | 24 kOhm (92.6 um) | 15.6 pF | 0.50 pF, bottom-plate switch | 2.96 to 3.23 / 2.83 to 3.28 / 2.31 to 3.46 | 2.79 to 2.94 / 2.53 to 3.03 / 2.92 to 3.03 | model_rc4 |

The runs above took slow at band 11 with 7 segments; slow now presets 6 segments (doc/notes, the bank's extraction in the loop), and the model bench there then reads 3.277 MHz and 63.0 degrees segmented and 2.530 MHz and 64.2 degrees in fallback (run folder model_slow_116), as before to 0.1%.

Each range is the least and largest bandwidth over the seven window points (the bench prints the one nearer a
limit). Round 2 is the design: the switches (Mup, Mdn and their dumps) and the replica's source, sink and switches
(15 of the source's 32 fingers) scale with the output, so every drop and Vdsat stays as it was at 420 uA.

## The run of round 2

The model bench at the three corners and four crossings on the extracted bank (run folder model_rc4, 2026-12-24;
`signoff sim bench/crossings.toml model`):

| Corner | Segmented (MHz) | Margin | Fallback (MHz) | Margin | C2 segmented / fallback (fF) | Lock time (us) |
|---|---|---|---|---|---|---|
| tt | 2.964 to 3.226 | 63.4 | 2.792 to 2.942 | 63.3 | 772 / 777 | 12.05 |
| slow | 2.834 to 3.276 | 63.0 | 2.529 to 3.032 | 64.2 | 826 / 757 | 11.30 |
| fast | 2.312 to 3.456 | 61.4 | 2.921 to 3.032 | 61.5 | 721 / 797 | 15.49 |
| slow_cold | no figure: the tuning fit misses band 11, 2 segments by 1.93 MHz against 1.5 | | | | 817 / 707 | |
| fast_hot | 2.134 to 3.114 | 61.0 | 2.224 to 3.176 | 60.6 | 723 / 774 | 12.05 |
| slow_best_passives | 2.373 to 2.578 | 61.8 | 2.289 to 2.532 | 60.8 | 723 / 755 | 11.30 |
| fast_worst_passives | 3.213 to 4.104 | 61.5 | 3.382 to 3.678 | 62.7 | 827 / 803 | 12.06 |

At tt, slow and fast every target holds: 2.31 to 3.46 MHz segmented and 2.53 to 3.03 MHz in fallback, 61.4
degrees or more. At the crossings two miss: fast_hot's segmented bandwidth is 2.134 MHz at the window's high
end (the row holds, the 2.2 MHz target does not), and fast_worst_passives reads 4.104 MHz at the window's low end,
over the row's 4 MHz. The pump bench at tt on round 2 read 1.78 ps of static phase error, a spur of -84.2 dBc and
a kick ratio of 12.3 (run folder pump_main_tt, one run without mismatch), against 19 to 21 on the old pump: its
equalising loop is slower with the larger source, still over the ten it aims for in normal mode. The loop bench at
tt read 6.72 ps locked, 7.05% model agreement and 14.95 mW (run folder loop_rc_tt), the jitter bench at fast
1.327 ps at the window's high end (jit_rc_fast).

## What is left

The segmented bandwidth spans 2.13 to 4.10 MHz over the corners and crossings, a ratio of 1.93, against the 1.64
that 2.2 to 3.6 MHz allow and the 2.0 of the row; no centring of this loop meets both ends. The spread comes from
the tracking varactor's gain over the fast corner's wide window (17.7 to 27.7 MHz/V from 0.825 to 0.437 V) and from
the pump's bias current and the filter resistor, which do not track each other over the corners (Icp·R 15.6 V at
tt). A bias whose current follows 1/R of the same resistor type would hold Icp·R; it is not built, and
crossing_fast_worst_passives and crossing_fast_hot stay in signoff/pending with these figures.

## A planted fault that no longer applied

The pump's re-centring redrew Msource, and the planted fault pump_source_fingers, a patch of that line, no longer
applied: the CI run of commit aaf1a20 ended its faults check in an error ("1 out of 1 hunk FAILED") and the pll
in SIGNOFF FAIL, though its spec check was OPEN. The filter fault's patch had been redrawn with the filter and was
caught (1.763 MHz segmented at tt). The pump fault's patch now draws the source with the replica's fifteen fingers
instead of thirty-two; `make pump-match` on a patched copy exits 2 with "pump mismatch outside the 4% budget:
segmented -71.7% at 0.4 V, fallback -72.0% at 0.7 V" and passes on the clean tree (0.072% and 0.479%), both run by
hand on 2026-12-24. signoff's own faults check has not run on the new patch.
A later `signoff run signoff/pll.toml --only faults` on a clean clone of commit ed9fe8b (2026-12-24) applied the new
patch and its command printed the same miss ("pump mismatch outside the 4% budget: segmented -71.7% at 0.4 V");
that run was still rerunning the model bench for filter_zero_short when this note was written, so its verdict is
not recorded here.
The CI run of commit 97f6ed8 (2026-12-25) then caught all three planted faults, pump_source_fingers with "the
command exited with 2 and printed 'pump mismatch outside the 4% budget'", and the pll ended SIGNOFF OPEN.
