# vco_bank extraction: each drawn device whole, as the kit's model describes it

The bank is signed off and simulated on its own netlist, made from Magic's extraction by layout/pex.py (`make
layout` runs `signoff extract` and then the script, and signoff/bank.toml points its `extracted` key at the
result). The script joins the fingers of each drawn MOS into one device with its ng, joins identical parallel
devices into one with m, and moves every coupling under 1 fF that touches neither outp nor outn to ground at both
ends, so each net keeps its total capacitance. Floating pieces that only capacitors touch are removed and their
capacitors joined in series between their neighbours. The drawing itself did not change, so the area stays
101 729 um2.

## Cause

Magic writes every finger as a device of its own, with the whole diffusion of a net given to one finger where
drain and source are that net. The kit's model is written for one device with its total w and ng fingers: the
symbol of the RF MOS (sg13_lv_rf_nmos) carries w, l, ng and rfmode, and the model of sg13_lv_nmos passes ng to PSP
as nf. In the RF model the charge length offset (dlq) has a term of 40 nm for ng under 3, and the gate fringe
(cfrw) is divided by ng, so a finger alone is not a quarter of a four-finger varactor. The kit's own varactor
(sg13_hv_svaricap) is likewise one device with Nx fingers. Magic also marks its devices pre_layout=0, which takes
the model's own estimate of the wiring near the gate out (20 nm of dlq and the RF fringe), since the extraction
holds that wiring. We keep pre_layout=0 in our netlist.

One varactor of segments 1 to 7 (w 8 um, l 0.2 um, four fingers, gate at 1.186 V) at fast, C at 6 GHz from the
gate with vctrl at 0.45, 0.6 and 0.75 V (scratch folder draw/cv, run.py):

| Form | C at 0.45 / 0.6 / 0.75 V (fF) | dC/dV at 0.6 V (fF/V) |
|---|---|---|
| Schematic: one device, ng=4, pre_layout=1 | 22.80 / 21.33 / 14.62 | -17.9 |
| Joined extraction: one device, ng=4, pre_layout=0 | 17.43 / 16.24 / 10.74 | -14.6 |
| Magic's: four devices of one finger, pre_layout=0 | 22.28 / 20.59 / 12.70 | -20.9 |
| Four devices of one finger, pre_layout=1 | 28.24 / 26.27 / 17.15 | -24.2 |

A lone finger reads about 28% more capacitance than the same finger of a four-finger device, and pre_layout=0
about 24% less. In Magic's form the two partly cancel, which is why its Kvco (34.7 MHz/V at fast) stood above the
schematic's (28.8). Joined, the extracted varactor swings 18% less than the schematic's, so the schematic's Kvco
is high by about that much.

## Switches

Each bit's switch is drawn as 2^k slices of two 9.3 um fingers, one slice under each pair of units, so that bp and
bn stay short (vco_bank layout: the bit's two plates coupled across its open switch). The schematic described a single device of 2^(k+1) fingers with the areas of
one contiguous device, and gave bp the inner diffusion. It now describes the drawn slice: w 18.6 um, ng 2, m 2^k,
with bp on the two outer ends (ad 6.324 p, pd 38.56 u) and bn on the shared middle (as 3.534 p, ps 19.36 u). The
joined extraction gives exactly these devices. Joining the slices into one contiguous device would have put up to
48 um of Metal5 between each unit and its switch, a series resistance that the capacitance-only extraction would
not show.

## Resistors

The resistor pieces are not joined. The kit's rppd puts half of its body capacitance at each end, so one 80 um
resistor on a bit's plate hides most of its loss at 6 GHz, where the five drawn pieces form a ladder that shows it.
With the pieces joined, bank_q at tt read 48.5 against 34.2 with them apart (scratch folder draw/q, Magic's
extraction with only the varactors joined 36.2, only the switches joined 36.8, nothing joined 38.4). The
schematic's single resistors have the same blind spot.

## Step cost

One band-end run of 3.2 ns at slow with the bench's 3.3 ps step (scratch folder draw, step.py through a scratch copy
of the pll configuration, one run at a time, commit d5b1e4a). Top is band 31 with 7 segments at 0.75 V, bottom is
band 0 with no segment at 0.45 V. The bank holds 204 devices and 25 wire loads in the schematic.

| Netlist of the bank | Devices | Capacitors | Equations | Non-zeros / fill-in | Time points, top / bottom | CPU, top / bottom (s) | Load time, top / bottom (s) |
|---|---|---|---|---|---|---|---|
| Schematic with wire loads | 204 | 25 | 1915 | 9992 / 4133 | 1364 / 1000 | 7.0 / 6.2 | 4.6 / 3.9 |
| Magic's extraction | 474 | 1854 | 4875 | 28 345 / 12 887 | 1215 / 998 | 17.8 / 14.6 | 10.6 / 8.1 |
| Joined, couplings kept | 343 | 1772 | 2444 | 15 319 / 4615 | 1456 / 999 | 8.8 / 6.5 | 5.5 / 3.7 |
| Joined, couplings under 1 fF lumped | 343 | 457 | 2444 | 12 731 / 4865 | 1453 / 999 | 9.9 / 6.2 | 6.6 / 3.6 |

The joined netlist costs about as much a step as the schematic (6.8 against 5.1 ms at the top, 6.2 against 6.2 ms
at the bottom) and less than half of Magic's (14.7 and 14.6 ms). Nearly all of the gain comes from joining the
fingers, which halves the equations and the fill-in. The lump at 1 fF takes 1315 of the 1772 capacitors and 17% of
the matrix's original non-zeros out, but the fill-in stays near 4.7k and its effect on CPU is within the spread of
a loaded machine (the top run read 8.8 s without it and 9.9 s with it). The top run takes more steps than on
Magic's netlist. An earlier try that also joined the resistor pieces had 1946 equations and 10 509 non-zeros with
the same lump. The runs are folders after_sch, after_magic, after_nolump and after_pex.

## Sign-off and the vco bench

`signoff run signoff/bank.toml` on d5b1e4a (scratch folder draw/bank_run2) ends SIGNOFF PASS: DRC, LVS of 204
devices, pex and the planted fault, which LVS catches (XCBN3 is 118.82 um2 in the layout against 135.8). bank_q reads
34.19 (tt), 31.15 (slow) and 32.25 (fast), against 38.43, 32.02 and 36.87 on Magic's netlist, so slow now has 1.15
of margin over its limit of 30. The netlist holds 2583 fF of wiring by signoff's count, where a lumped coupling is
counted at both ends (2466 fF with no lump), with 51.1 and 51.9 fF on outp and outn, 46.4 fF on vctrl and 46.7 fF
between bp4 and bn4 as before.

The vco bench at fast, `signoff sim` with a scratch copy of the pll configuration that draws vco_bank as
signoff/bank.toml does (folder draw/vco_fast_pex), against the schematic:

| Figure | Schematic, CI run of af5a84e | Schematic, d5b1e4a (draw/vco_fast_sch) | Joined extraction, d5b1e4a |
|---|---|---|---|
| fmin / fmax (GHz) | 5.6072 / 6.3607 | 5.6072 / 6.3148 | 5.6416 / 6.4477 |
| Band overlap (%) | 146.5 | 182.3 | 107.5 |
| Kvco at 0.6 V (MHz/V) | 29.03 | 28.18 | 24.48 |
| Fallback Kvco (MHz/V) | not read | 218.4 | 188.5 |
| Band and segments nearest 6 GHz | 18, 2 | 19, 3 | 16, 1 |
| cpu_s | 963 | 588 | 812 |

The CI figure of cpu_s comes from a loaded machine. The two runs of this branch ran one after the other on the same
machine. The switch slices in the schematic lower its top frequency by 46 MHz at fast and move its code nearest
6 GHz by one band, so the loop's preset codes (the preset codes bench, run at tt, slow and fast) must be taken
again. They were not. The extraction runs 33 MHz higher at the bottom and 133 MHz higher at the top than the
schematic, and its Kvco is 13% lower. The pll configuration still simulates the schematic with wire loads.
