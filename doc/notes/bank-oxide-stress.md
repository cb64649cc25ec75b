# vco_bank: off band switches across the thin oxide

## Cause

An off band switch (MSW0 to MSW4) has its gate at 0 V, and MPO held its drain and source at vdd through the
21 kOhm resistors RBP and RBN. The tank swing reaches those ends almost whole through the bit's capacitors, so
at fast in band 31 the ends of MSW4 swung from 0.81 to 1.68 V and its gate-to-drain voltage reached 1.70 V. The
sg13_lv oxide is rated for 1.2 V logic, and no terminal pair may exceed 1.32 V.

## Fix

MPO now takes its source from off_level, a new divider of two 15 kOhm rppd resistors (ROFF_TOP, ROFF_BOTTOM)
at half of vdd. The off switch's ends then swing about that level, 0.19 to 1.03 V at fast, so the gate stays at
least 0.19 V below both ends and no pair of the switch exceeds 1.03 V. The divider is kept apart from the tap
string, so that the charge drawn at a band step does not reach the varactor taps or the replica. It draws 40 uA
at 1.2 V. The on state is unchanged, because MNO still pulls an on switch's ends to vss under a gate on vdd, and
band 0 (every switch on) runs at the same frequency before and after at all three corners.

The lower reverse bias raises the off switch's junction capacitance, so every band with a switch off runs
lower, by 17 MHz at band 16 and 45 MHz at band 31 at tt. At band 16 with seven segments and vctrl at 0.6 V
the oscillator fell from 6.0112 to 5.9941 GHz at tt, and the vco bench now finds 6 GHz nearest band 17 with four
segments instead of band 16 with six. The loop's preset codes have to be taken again from its fit.

## Runs

`python3 -m bench.oxide --corner CORNER` runs bench/decks/oxide_tb.sp in build/oxide_CORNER at band 0 and 31
with no and seven segments, band 16 with none and seven, and band 20 with five, all with vctrl at 0.6 V. Each run
holds the start-up bypass for 30 ns and reads 35 to 45 ns, over which the off switch's ends still creep up by
about 1 mV. The runs were made on 2026-12-22 on the working tree of e552555, and the figures are the largest
over the seven runs. The runs before the change are kept in build/oxide_before_CORNER.

| Corner | Before, gate-source (V) | Before, gate-drain (V) | Before, drain-source (V) | After, gate-source (V) | After, gate-drain (V) | After, drain-source (V) |
|---|---|---|---|---|---|---|
| fast | 1.697 | 1.698 | 1.301 | 1.284 | 1.284 | 1.301 |
| tt | 1.622 | 1.623 | 1.237 | 1.223 | 1.223 | 1.237 |
| slow | 1.531 | 1.532 | 1.170 | 1.160 | 1.160 | 1.170 |

Before the change the worst device was MSW4 or MSW3 in band 31 at every corner. After it the worst are the
fallback inverters (MNFA, MPFA, MPFB), whose outputs pass the rails by up to 40 mV at fast, and at slow the on
switch MSW4 in band 0. Gate to body with no channel stays at or below 1.04 V at every corner, before and
after. Each corner's seven runs took 570 to 800 s of CPU, about 5 minutes on three cores.

Oscillator frequency at vctrl 0.6 V from the same runs:

| Corner, codes | Before (GHz) | After (GHz) |
|---|---|---|
| tt, band 16, 7 segments | 6.0088 | 5.9914 |
| tt, band 31, 7 segments | 6.6839 | 6.6383 |
| tt, band 0, no segments | 5.4290 | 5.4290 |
| slow, band 16, no segments | 6.0024 | 5.9846 |
| fast, band 20, 5 segments | 6.0061 | 5.9843 |

bench/oscillator.py at tt, band 16, seven segments and vctrl 0.6 V (start-up bypass for 50 ns, read 77 to
80 ns, scratch script build/osc_check/run.py) gave 6.0112 GHz before and 5.9941 GHz after.

The vco bench (`signoff sim signoff/pll.toml vco`) ran in build/signoff/vco_CORNER_after, and for before on a
copy of the tree with the old bank in build/before_tree/build/signoff/vco_CORNER_before. Its rows held at all
three corners after the change, and it gave:

| Corner | Least band overlap (%) | Highest frequency (GHz) | Tracking sweep over a segment step | Band and segments nearest 6 GHz |
|---|---|---|---|---|
| tt, before | 66.0 | 6.688 | 1.346 | 16, 6 |
| tt, after | 70.9 | 6.644 | 1.337 | 17, 4 |
| fast, before | 98.9 | 6.445 | 1.215 | 20, 4 |
| fast, after | 105.2 | 6.405 | 1.205 | 20, 7 |
| slow, before | 43.2 | 6.862 | 1.451 | 16, 0 |
| slow, after | 47.3 | 6.814 | 1.441 | 16, 2 |

The loop, pump, ripple and jitter benches were not rerun on the new bank, and neither were the crossings.

## Open

The tracking varactor (MVP0, MVN0) is over the limit whenever vctrl falls below about 0.32 V. Its gate sits on
vgate, 1.18 V at fast, and swings with the tank from 0.69 to 1.64 V, while its source and drain sit on vctrl. The
model's cold start rests vctrl at 0 V during the segment search (doc/notes, the pump's table past the rails). The
same bench with vctrl held at 0 V (`python3 -m bench.oxide --corner fast --control 0`, run folder
build/oxide_fast_control0, after the change, 748 s of CPU) gives 1.635 V from gate to source on MVP0 in band 31,
and a scratch run of the deck at 0.3 V (build/oxide_vctrl_fast/control_0.3.sp, fast, band 31, seven segments) gives
1.335 V. With vctrl held at 1.26 V (build/oxide_fast_control1.26, 806 s of CPU) the three pairs stay at or below
1.30 V, but the tracking varactor's gate is then 1.56 V above its body while no channel forms, which meas/oxide.py
counts as a fourth pair and the bench prints as oxide_vgb_max. No fix has been made. A floor on vctrl near 0.35 V,
or a lower gate bias with the replica moved to match, would be candidates.
