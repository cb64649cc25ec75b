# The bank's extraction in every bench, and each loop figure at its window's worst point

Every bench with vco_bank among its cells now simulates the bank's joined extraction (signoff/pll.toml gives
vco_bank the layout, schematic and extracted keys that signoff/bank.toml signs off), and the bank's schematic lost
the wire loads (Cwire_*) that stood in for the extraction. Before that, layout/pex.py kept only the couplings that
touch outp and outn whole; it now keeps every coupling that touches a net carrying the tank's swing (outp, outn and
the plates and gates bp, bn, gp and gn of every band bit and segment) and lumps the rest under 1 fF to ground at
both ends. That took the lumped netlist from 457 to 698 capacitors (design review, third landing, lesser points).

## Preset codes

The codes bench (bench/crossings.toml, run folder codes_pex, 2026-12-24, on the extraction) puts 6 GHz at 0.6 V
three to four band codes lower than the schematic with its wire loads did:

| Corner | Schematic with wire loads | Extraction | Frequency at 0.6 V |
|---|---|---|---|
| tt | band 15, 2 segments | band 12, 3 segments | 5.9986 GHz |
| slow | band 14, 3 | band 11, 7 (taken: 11 with 6, below) | 5.9995 GHz |
| fast | band 19, 2 | band 15, 3 | 5.9990 GHz |
| slow_cold | band 13, 3 | band 11, 3 | 6.0003 GHz |
| fast_hot | band 15, 3 | band 12, 6 | 5.9980 GHz |
| slow_best_passives | band 6, 4 | band 4, 5 | 5.9994 GHz |
| fast_worst_passives | band 20, 4 | band 18, 3 | 6.0011 GHz |

The extraction's varactors carry less capacitance than the schematic's (its joined devices are drawn with
pre_layout=0, doc/notes, the bank's extraction with each device whole), so the tank is lighter at every code.

At slow the codes bench's reading did not hold in the loop: the model and loop benches' runs read band 11 with
7 segments at 6.0067 GHz at 0.6 V, 6.5 MHz above the codes bench's settled reading, so the loop bench's settling
run came to rest at vctrl 0.344 V, under vc_lo's trip, where the model's tuning line no longer holds, and
model_agreement read 32.3% against its 20% (CI run of commit 7235092, the one row there that failed off the pending list). Slow now
takes 6 segments (6.0012 GHz at 0.6 V in the model bench's run): the loop bench then settles at 0.588 V with a
gap of 8.99% (run folder loop_slow_116, 2026-12-24), and the model bench's figures at slow move by under 0.1%
(model_slow_116). The codes bench reads its settled points in a run of its own, which lies low against the model
bench's tuning runs at slow as it did on the schematic; that is not mended.

## The window the model and vco benches read (LR-12)

Both benches now run the comparators' DC sweep (bench/decks/model_vcomp.sp) at the corner first. The model bench
reads its tuning points (five segmented, three fallback) and its gains (seven points) over the outer window, from
vc_lo's trip on a falling vctrl to vc_hi's on a rising one, where the loop rests before a tracking step: 0.416 to
0.785 V at tt, 0.395 to 0.745 V at slow and 0.437 to 0.825 V at fast. The vco bench reads its band ends, range
and code overlap at the inner trips (vc_lo's on a rising vctrl, vc_hi's on a falling one), the narrowest window
the loop holds without a step, which takes range and overlap at their least; it prints both ends as
window_low_v and window_high_v. The vco bench now has vcomp among its cells for that sweep.

## What moved with the extraction and the window

The model bench at tt, slow and fast on the extraction with the measured window (run folder model_pex,
2026-12-24, the schematic's loop sizes), against the CI run of commit e147932 (schematic with wire loads, fixed
0.42 to 0.78 V window):

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| bandwidth, segmented (MHz) | 2.506 / 2.274 | 2.444 / 2.139 | 2.181 / 1.793 |
| phase margin, segmented (deg) | 63.6 / 63.31 | 64.5 / 64.59 | 60.43 / 58.08 |
| bandwidth, fallback (MHz) | 2.195 / 1.940 | 2.184 / 1.756 | 2.199 / 2.030 |
| phase margin, fallback (deg) | 59.13 / 59.43 | 61.27 / 61.51 | 56.14 / 56.46 |
| lock time (us) | 12.05 / 12.05 | 12.05 / 11.30 | 14.70 / 15.49 |
| C2 at vctrl, segmented / fallback (fF) | – / 571, 767 | – / 598, 744 | – / 543, 790 |

Kvco at the loop's codes fell to 24.8 to 27.4 MHz/V over the window at tt, 26.3 to 29.5 at slow and 17.5 to
27.9 at fast (30.0, 30.2 and 28.2 at 0.6 V before), and the fallback gain to 163 to 176, 172 to 186 and 151 to
173 MHz/V (218 to 228 before). Both are the extraction's lighter varactors; the fast corner's window also reaches
0.825 V, where the tracking varactor's gain has fallen to 17.5 MHz/V, and that end sets its worst bandwidth. Three
of the six bandwidths fell under the 2 MHz limit, which is why the loop was re-centred (doc/notes, the loop
re-centred on the extracted gain).

The seven segment lines' extracted capacitance that fallback adds on vctrl is 197 fF at tt, 146 fF at slow and
247 fF at fast (the same run), against the 0.30 pF mode capacitor's 300 fF that stood for it; the re-centred
filter sizes the mode capacitor for it (design review, LR-9).
