# vco_bank layout: the bit's two plates coupled across its open switch

The first drawn bank passed DRC and LVS, but the vco bench on its extraction (`signoff sim signoff/pll.toml vco
--corner slow`, run folder build/signoff/x_vco_slow, 2026-12-23) read the highest frequency at slow as 6.221 GHz,
against about 6.4 GHz for the schematic, the band overlap as 132% and the band nearest 6 GHz as 26 instead of 16.
The runs at tt and fast stopped at the bench's 30-minute limit on a machine loaded with a CI run.

The extraction held 87 fF between bp4 and bn4, the two sides of bit 4's switch, because the wires that join the
bit's unit slices ran side by side through the switch row's channel. In the off state that capacitance lies across
the open switch, so the bit's off capacitance rose and every band step shrank. vctrl carried 221 fF of wiring
(75 fF of it to ctl1) against the schematic's 20 fF estimate, and each segment's control line about 200 fF.

The bank was redrawn so that each bit's N plates mirror its P plates around the switch, bp runs only on the P
side and bn only on the N side, the switch fingers carry Metal2 on opposite ends for their two nets, and each
segment's control line and vctrl get short trunks of their own instead of one shared channel. On its extraction
(`signoff run signoff/bank.toml`, 2026-12-23) bp4 to bn4 fell from 87.2 to 46.7 fF, vctrl from 221 to 46 fF, each
control line's capacitance to nets other than the control lines and vctrl from 57 to 160 fF to 27 to 34 fF, and
the block's wiring from 4700 to 2469 fF; outp and outn carry 51.1 and 51.9 fF. About 2.7 fF of the 2.9 fF per
slice that remains between bp and bn is the switch's own Metal1 along its fingers, which only shorter finger
contacts would cut, at a cost in Ron. The area fell from 125 005 to 99 628 um2. bank_q then read 38.2 at tt, 31.9
at slow and 36.6 at fast.

On that extraction, with the coil still at 0.935 nH, the vco bench (`signoff sim`, run folders
build/signoff/x_vco_*, 2026-12-23) read:

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin / fmax (GHz) | 5.363 / 6.242 | 5.340 / 6.355 | 5.332 / 6.063 |
| Band overlap (%) | 146 | 109 | 201 |
| Band and segments nearest 6 GHz at 0.6 V | 25, 2 | 23, 1 | 30, 4 |
| Kvco at 0.6 V, segmented / fallback (MHz/V) | 36.6 / 275 | 38.1 / 271 | 37.0 / 286 |

The top of the range at fast missed the 6.15 GHz that the tuning rows ask. The bit capacitance across the open
switch (2.9 fF a slice, most of it the switch's own Metal1 along its fingers) and the 51 fF on each tank net raise
the tank's capacitance at the top band by about 11%, while the bottom moved little. The coil is now 0.85 nH, which
raises every frequency by 4.9% and puts the range near 5.59 to 6.36 GHz at fast.

The extraction also makes the oscillator slow to simulate. One band-end run of 3.2 ns at slow took 14.7 s of CPU
on the extraction against 7.6 s on the schematic, with the same 1000 time points and 3.8k iterations: device
evaluation rose from 6.1 to 9.6 s (the extraction keeps the 31 switch slices, the resistor pieces and every
varactor finger as separate devices) and the matrix's fill-in from 4110 to 12 932 non-zeros (1749 coupling
capacitors). The vco bench's band-end runs took 1153 s of CPU at slow against 484 s in the CI run of d0f2890. At
that cost CI would pass its 120 minutes, so the pll configuration keeps the bank's schematic, with the
extraction's capacitances to vss, across each switch and on the control lines entered as wire loads that LVS
leaves out.

With the coil at 0.85 nH the vco bench on the extraction at fast (run folder build/signoff/y_vco_fast,
2026-12-23) read fmin 5.606 and fmax 6.382 GHz, band overlap 200%, Kvco 34.7 MHz/V and 6 GHz nearest 0.6 V at
band 18 with 2 segments. Settled runs of the oscillator level (bench.oscillator's schedule, scratch, 2026-12-23)
at the loop's preset codes read, at 0.6 V:

| Corner, codes | Schematic with the extraction's wire loads (GHz) | Extraction (GHz) |
|---|---|---|
| tt, band 14, 3 segments | 5.9988 | 6.0074 |
| slow, band 13, 5 segments | 6.0022 | 6.0105 |

so the wire loads in the schematic leave the oscillator 8 to 9 MHz slower than the extraction, a little more than
one segment step, and the preset codes must be taken again when the extraction returns to the loop.

The extraction now joins each drawn device's fingers as the kit's model describes them, which brings its step cost
near the schematic's and lowers bank_q and Kvco (vco_bank extraction: each drawn device whole, as the kit's model
describes it). The band-end run of 3.2 ns at slow above read 17.8 s of CPU on Magic's netlist and 9.9 s on the
joined one, against 7.0 s on the schematic, in runs of commit d5b1e4a.
