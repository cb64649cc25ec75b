# The feedback divider's noise, by stage, and the timing a retimer must meet

The first step of the issue on the divider's noise: where the divider's random jitter comes from, and how far
apart in time the divider's edges lie at the corners, before any circuit changes.

## Noise by stage (fast-hot)

The jitter bench groups every device of the divider level under one source, divider. A scratch copy of the bench
on a worktree of commit 48eed07, its divider group split into the prescaler (div_cml), the converter (cml2cmos)
and each of the four TSPC stages, ran at fast_hot, the crossing where random_jitter misses (ff, 1.14 V, 125 C;
`signoff sim bench/crossings.toml jitter --corner fast_hot`, scratch folder j16_fast_hot, 2026-12-25). Its total
matched the product bench's to 6 fs (2.128 against 2.134 ps rms; the divider 1.981 against 1.989 ps):

| Source | Locked output, 10 kHz to 100 MHz (fs rms) | At 1 MHz (dBc/Hz) |
|---|---|---|
| converter (cml2cmos) | 1430 | -107.0 |
| stage 4 (by32) | 760 | -101.6 |
| stage 3 (by16) | 675 | -101.4 |
| stage 2 (by8) | 669 | -101.4 |
| stage 1 (by4) | 632 | -103.9 |
| prescaler (div_cml) | 21 | -129.1 |
| feedback buffer (refbuf group, with the reference's) | 25 | -128.6 |
| divider in all | 1981 | |

The converter gives more than the four stages together, and most of its share lies at low offsets: it is -107
dBc/Hz at 1 MHz, 5 dB under each stage, yet twice a stage's integrated jitter, so its flicker sets it. Its
devices are 2 to 8 um wide at 0.13 um (xschem/cml2cmos.sch) and its amplifier node slews at 15.6 V/ns there. The
CML prescaler is quiet (21 fs).

A second scratch run split the converter by device (scratch folder j16b_fast_hot, the same worktree, 2026-12-25):

| Converter devices | Locked output (fs rms) | At 1 MHz (dBc/Hz) |
|---|---|---|
| bias: Mdiode, Mbias_n, Mbias_p (2/0.13 um each, the PMOS gates' pbias) | 997 | -110.5 |
| drive inverter: Mdrive_n, Mdrive_p (3 and 6/0.13 um, self-biased through 25 kOhm) | 998 | -110.6 |
| output inverter: Mout_n, Mout_p | 181 | -125.1 |
| the four rppd resistors | 148 | -117.6 |
| push devices Mpush_p, Mpush_n | 26 | -128.8 |
| input amplifiers Mamp_p, Mamp_n | 11 | -138.9 |

Two groups of small devices at 0.13 um set it, both by their flicker: the bias mirror, whose pbias holds every
PMOS gate of the converter, and the self-biased drive inverter, whose trip point moves with its devices' flicker.

Two scratch variants of the bias mirror alone, the same bench at fast_hot on worktrees of commit 48eed07
(scratch folders jA_fast_hot and jB_fast_hot, 2026-12-25); the converter's currents were not measured in them, and
a PMOS diode at a longer length than the devices it sets moves their currents, so these show the direction only:

| Variant | conv bias (fs rms) | conv drive (fs rms) | Locked output (ps rms) |
|---|---|---|---|
| as drawn | 997 | 998 | 2.128 |
| Mdiode and Mbias_n 16/1 um (W/L kept) | 796 | 914 | 1.995 |
| and Mbias_p 4/0.26 um (W/L kept, four times the area) | 373 | 834 | 1.820 |

The PMOS diode Mbias_p carries most of the bias share. A bias whose PMOS devices all share one longer length
(the diode and the push and drive devices it sets), with a filter on pbias, and a drive inverter of larger area are
the converter's part of the change; the stages' part is a retimer or larger stages.

So a retimer clocked from the converter's output, which the issue proposes, would remove the four stages (about
1.37 ps of the 1.98) but keep the converter's 1.43 ps: the divider's 0.3 ps budget needs the converter redrawn
for low flicker as well (longer and wider devices, or a converter whose edge is set by the CML signal and not by
a small device's current), or a retimer clocked in the CML domain.

## Delays down the chain

A scratch deck of the divider level (the deck bench/decks/divider_restart_tb.sp's circuit with restart released
at 1 ns, a 6 GHz sine of 0.8 V peak differential through 100 Ohm a side; scratch folder div, netlists of commit
48eed07, 2026-12-25) read the delay from the by2 rising edge that starts a by32 rising edge to that edge, stage by
stage, and from by32 to fb:

| Corner | by2 to by4 | by4 to by8 | by8 to by16 | by16 to by32 | by2 to by32 | by32 to fb |
|---|---|---|---|---|---|---|
| fast (ff, 1.26 V, -40 C) | 109 | 88 | 88 | 77 | 362 | 70 |
| tt | 147 | 119 | 118 | 102 | 486 | 97 |
| fast_hot (ff, 1.14 V, 125 C) | 135 | 108 | 108 | 96 | 447 | 87 |
| slow (ss, 1.14 V, 125 C) | 203 | 165 | 163 | 138 | 669 | 134 |
| slow_cold (ss, 1.14 V, -40 C) | 207 | 172 | 169 | 143 | 690 | 136 |

All in ps; the by2 period is 333.4 ps. The chain's delay spreads over 328 ps from fast to slow-cold, about one by2
period, so no single flip-flop clocked by by2 can sample by32 on the same edge at every corner: a by2 edge that
samples it with margin at fast samples it inside its aperture somewhere between tt and slow. Sampling first with
by4 (period 667 ps; by32 arrives 253 to 483 ps after the by4 edge, inside one period with margin at both ends) and
then with by2 leaves only stage 1's delay and the first flip-flop's clock-to-output between the two, which spread
by about 1.9 times from fast to slow-cold: on by2's falling edge (window 187 to 470 ps after the rising edge that
moved by4, for 20 ps of hold and 30 ps of setup) the sum must lie near 226 ps at fast and 430 ps at slow-cold,
about 40 ps from each end. A synchronous divide-by-16 (an eight-stage Johnson ring, every stage clocked by by2)
puts every output edge one clock-to-output after by2 and has no such window, at eight flip-flops' clock load on
the converter.

## What follows

Not built yet; the miss it causes at fast-hot is listed in signoff/pending as crossing_fast_hot. The issue's budget of 0.3 ps for the divider needs the converter's
flicker removed as well as the stages', so the retimer and the converter are one change.
