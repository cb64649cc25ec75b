# vco_core: the regulated core (LR-3, LR-15; the third attempt at supply_jitter)

The note on the oscillator core's headroom found the core's supply reaching the frequency through the tail node
alone, and the tail unable to hold that node because the stack of one NMOS Vgs and one PMOS Vsg leaves it no
saturation headroom. It recommended a regulated core supply with a forward-biased PMOS well, and wider pairs for
slow-cold. This change builds the first two; the pairs are as before.

## The circuit

The PMOS tail MPT is now the pass device of a loop that holds the tail node vt; its gate tg is the loop's output, CT
its output capacitor. The loop is a new leaf, vco_reg (xschem/vco_reg.sch), placed on vco_core's sheet, so the
core's netlist carries it and vco_core keeps its ports: no bench, level or cell list changes its instances.

- **Reference.** A replica of the core's stack in 1/24 (MPRP, MNRN) fed with about 68 uA, so vr is Vgs + Vsg at
  about 1.6 mA a side before the swing. MPRS feeds it from vdd; where the replica would rise above the supply (ss,
  -40 C) MPRS leaves saturation and vr stays 60 mV under vdd, so the pass device never sits at dropout. vg = vr less
  Vsg of MSR (MS in 1/8 at 1/8 of its current) is filtered by RF and CF (400 kOhm, 3.8 pF, 105 kHz) and bypassed
  while startup is high, as RF and CF of the old tail gate were.
- **Error amplifier.** One common-gate PMOS, MS, from the filtered reference vgf to vt: vt up, MS passes more of
  MNS's current, tg rises and the pass device passes less. MS is 160/0.5 um at 260 uA (3.1 mS); MNS 32/2 um.
- **Compensation.** tg is the dominant pole (CC, 0.5 pF to vdd, beside MPT's own gate), so that the pass device's
  Vsg holds under the ripple; vt's pole (the core, MS and CT) lies above the loop's unity gain.
- **Well.** The PMOS pairs' well (and the replica's) sits one PMOS threshold under vt, from the diode MW on 5 uA
  (MNW), with CW to vt: 0.52 V of forward bias at tt, 0.43 V at slow (125 C), 0.40 V at fast-hot. Because MNW sinks
  only 5 uA, the pairs' source junctions can take no more than that from the well, so the well's forward current
  is bounded by construction at every temperature (the parasitic PNP's base current at most 5 uA).
- **Pass device.** MPT is 480/0.2 um (W/L 2400 as before, 96 against 216 um^2 of gate): with tg at vss it drops
  about 40 mV at 3 mA.

## The steps to these sizes

Scratch variants of the core's netlist through the regulator's deck at tt (scratch folder reg, 2026-12-25), the
rejection read at vt at 25 MHz:

| Variant | MS | Loop unity gain, margin | Rejection at 25 MHz | What it showed |
|---|---|---|---|---|
| first sizes | 40/0.5, 200 uA, 1.2 mS at 0.76 V Vsg | 165 MHz, 89 deg | -19.5 dB | MS in strong inversion: little gm |
| MS 160/0.5, MNS 32/2 | 3.1 mS | 356 MHz, 75 deg | -22.5 dB | taken |
| the same without CC | | 470 MHz, 68 deg | -22.6 dB | more loop gain at 25 MHz does not help |
| MS 320/1, MNS 64/4 | | 388 MHz, 44 deg | -19.8 dB | MS's gate capacitance on vt costs the margin |
| MNS cascoded (NMOS cascode, own bias) | | 346 MHz, 74 deg | -23.7 dB | 1.2 dB for three devices: not taken |
| MNS an ideal current source | | 358 MHz, 73 deg | -26.5 dB | MNS's output conductance and the bias's ripple |
| MS and MNS an ideal 3.1 mS, 10 kOhm amplifier | | 362 MHz, 76 deg | -27.6 dB | the floor of this loop |

tg must follow vdd at 25 MHz for the pass device's Vsg to hold, and MS's and MNS's output conductances turn that
swing into an error at MS's input that no loop gain removes; the rest is the pass device in triode (Vds 0.155 V
against a vdss of 0.19 V at tt), whose conductance lets vdd through at about 0.2 before the loop. With the replica's
current raised from about 43 uA (MNR 6 um) to about 68 uA (MNR 8 um) the start-up margins rose (tt 3.15 to 3.82,
slow 1.99 to 2.29, slow-cold 1.64 to 1.80 at the bottom) and the rejection fell 1.5 to 4 dB (slow -21.0 to -18.0
dB); the margins are the review's open point, the ripple row has room, so the larger current is taken.

## Its noise

A .noise run of the regulator's deck at tt (scratch folder reg/nz, no oscillation) put 21.1 nV/rtHz on vt at 1 MHz
with RF at 100 kOhm, the largest part RF's own thermal noise (14.5 nV/rtHz: above its corner an RC filter's output
noise falls as sqrt(4kT/R)/(2 pi f C), so a larger R lowers it), then the bias block's output devices and the
core's 50 uA diode (about 6 nV/rtHz each, through MNS's current into MS), then the replica's and reference's
devices (3 to 5 nV/rtHz each, through the filter) and MS itself (4.2 nV/rtHz and 3.0 of flicker). At 400 kOhm vt
carries 14.6 nV/rtHz, RF 7.9 of it. The jitter bench on the first sizes (RF 100 kOhm, run folder final_jitter_tt)
read the regulator as the largest source of the locked output at tt: 606 fs rms and -99.6 dBc/Hz at 1 MHz, the
free-running oscillator at -94.7 dBc/Hz at 1 MHz against -92.4 before. A filter in MNS's gate does not help: its
own resistor's noise, through MNS's gm, is larger than the bias's at any capacitor this block can hold.

## The regulator's own bench (bench/decks/vco_reg_tb.sp, `make vco-reg`)

The deck holds the core with a 2 ohm resistor in place of the coil, so that it reads the regulator's loop at the
core's DC load without an oscillation. Since MS is a common-gate stage from vgf to vt, vt follows vgf with T = L / (1
+ L), and a test current into vgf gives L = T / (1 - T). `signoff sim signoff/pll.toml vco_reg` and `signoff sim
bench/crossings.toml vco_reg` on commit 583aab2 (RF 400 kOhm; run folders build/signoff/own_CORNER at tt, slow
and fast and build/signoff/crossing_CORNER at the crossings, 2026-12-25):

| Corner | vt / vr (V) | Pass drop (V) | Supply current (mA) | Loop gain at 100 kHz | Unity gain | Phase margin | Rejection 1 MHz / 25 MHz | vt after the ramp |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0450 / 1.0438 | 0.155 | 3.45 | 27.9 dB | 245 MHz | 83.1 deg | -23.2 / -20.8 dB | 1.0450 V |
| slow | 1.0139 / 1.0133 | 0.126 | 2.49 | 26.7 dB | 146 MHz | 86.3 deg | -22.4 / -17.8 dB | 1.0138 V |
| fast | 1.0498 / 1.0468 | 0.210 | 4.64 | 27.7 dB | 400 MHz | 79.0 deg | -23.7 / -22.6 dB | 1.0497 V |
| slow_cold | 1.0795 / 1.0795 | 0.060 | 1.42 | 25.1 dB | 156 MHz | 89.7 deg | -19.9 / -16.6 dB | 1.0794 V |
| fast_hot | 0.8784 / 0.8731 | 0.262 | 4.39 | 23.2 dB | 268 MHz | 81.3 deg | -21.8 / -19.9 dB | 0.8778 V |
| slow_best_passives | 1.0221 / 1.0217 | 0.118 | 2.71 | 25.6 dB | 151 MHz | 88.2 deg | -19.7 / -17.0 dB | 1.0217 V |
| fast_worst_passives | 1.0280 / 1.0241 | 0.232 | 3.98 | 27.7 dB | 374 MHz | 76.7 deg | -25.0 / -23.1 dB | 1.0276 V |

The supply current includes MS's 260 uA. The supply ramps from 0 to vdd in 1 us with the bypass held; 1 us later
the bypass opens, and vt sits within 1 mV of its operating point before and 2 us after. vr follows vdd by about a
fifth through MPRS and the bias current; RF and CF's corner at 105 kHz takes that path 20 dB down at 1 MHz and 47 dB
at 25 MHz, where what is left is the loop's own (the table of steps above). With RF at 100 kOhm the 1 MHz figure
was the reference's, -16.7 dB at tt.

## Start-up margin, before and after (bench/startup.py)

-Re(Ycore)/Re(Ytank) where Im(Ytotal) = 0 with the bypass held (design review, LR-15). Before: commit 97f6ed8, run
folders startup_CORNER (the note on the core's headroom); after: commit 583aab2, run folders build/signoff/own_CORNER and build/signoff/crossing_CORNER,
2026-12-25. Core current is the pass device's at the operating point before any swing (MS's 260 uA included
after).

| Corner | Core before (mA) | Core after (mA) | Bottom before | Bottom after | Top before | Top after |
|---|---|---|---|---|---|---|
| tt | 2.200 | 3.075 | 3.25 | 3.82 | 4.45 | 5.22 |
| slow | 1.586 | 2.169 | 2.01 | **2.29** | 2.93 | 3.34 |
| fast | 3.126 | 4.185 | 4.99 | 5.75 | 6.50 | 7.49 |
| slow_cold | 0.555 | 1.133 | 1.32 | **1.80** | 1.89 | 2.58 |
| fast_hot | 2.988 | 3.960 | 3.81 | 4.36 | 5.06 | 5.77 |
| slow_best_passives | 1.682 | 2.331 | 2.67 | 3.05 | 3.62 | 4.13 |
| fast_worst_passives | 2.705 | 3.606 | 3.56 | 4.10 | 5.00 | 5.75 |

Two figures still miss the review's 2.5: slow's and slow-cold's bottom band end. At slow-cold the reference is
clamped 60 mV under the supply and the stack's thresholds take the rest, so only a lower stack (the wider pairs of
the note on the core's headroom, with the coil and bank re-centred) lifts it; at slow the replica's current could
rise further, at the rejection's cost. Both stay listed in signoff/pending as startup_margin.

## A second attempt at the start-up margin: wider pairs (not taken)

Scratch runs of the start-up and regulator benches on a worktree of commit 583aab2 with both pairs twice as wide
(MP1 and MP2 384/0.13 um, MN1 and MN2 144/0.13 um) and the replica twice as wide (MPRP 16 um, MNRN 6 um), so that
it stays 1/24 of the core and the core keeps its current (scratch folders w1_CORNER, 2026-12-25), bottom and top:

| Corner | Core (mA) | Margin bottom | Margin top | f0 bottom / top (GHz) | Pass drop (V) |
|---|---|---|---|---|---|
| tt | 4.01 | 4.21 | 5.30 | 4.819 / 5.440 | 0.238 |
| slow | 3.12 | 2.75 | 3.62 | 4.816 / 5.519 | 0.189 |
| fast | 5.11 | 6.04 | 7.33 | 4.825 / 5.365 | 0.304 |
| slow_cold | 1.99 (1.69 before the swing) | 2.46 | 3.21 | 4.786 / 5.493 | 0.083 |
| fast_hot | 4.93 | 4.64 | 5.68 | 4.883 / 5.416 | 0.366 |
| slow_best_passives | 3.54 | 3.76 | 4.67 | 4.990 / 5.567 | 0.174 |
| fast_worst_passives | 4.34 | 4.31 | 5.52 | 4.667 / 5.327 | 0.324 |

At slow-cold the lower stack does what the note on the core's headroom expected: the replica no longer meets the
supply, the core passes 1.69 mA before the swing against 1.13, and the bottom margin rises from 1.80 to 2.46. But
the pairs' capacitance moved the bottom band end from 5.649 to 4.819 GHz at tt, a tank capacitance 1.37 times
larger, and the top from 6.723 to 5.440 GHz (the band range from 1.19 to 1.13). Bringing the bands back to 6 GHz
takes a coil 1.37 times smaller (about 0.62 nH), whose loss conductance at the same Q is 1.37 times larger, so the
margins would fall by the same factor: about 1.80 at slow-cold's bottom, 2.01 at slow's and 3.07 at tt's. The
pairs' gm grows less than their capacitance at a fixed current, so at every corner but slow-cold wider pairs lose
margin, and at slow-cold they only break even. Not taken; the margin at slow's and slow-cold's bottom band end
stays listed. What is left to try is a larger core current only while the core starts (the start-up bypass
raising the regulator's reference to the supply, with a second phase that lets the reference filter settle before
the band search), or a coil of higher Q.

## Codes

The regulated core passes 3.1 mA at tt before the swing against 2.2, and its larger swing adds pair capacitance,
so 6 GHz at 0.6 V moved from band 12 with 3 segments to band 18 with 1 at tt, from 11 with 6 to 15 with 3 at slow
and from 15 with 3 to 22 with 3 at fast (codes bench, run folders codes_tt, codes_slow and codes_fast, 2026-12-25).

## The jitter bench's kick reading

In a CI run of this change before the kicks were spaced as below (2026-12-25; its commit was not kept) the jitter
bench failed at fast: a doubled 10 fC kick read 0.904 of twice the
single kick at the same phase, against 1 within 0.05. The phase after each kick, read crossing by crossing from
that run's own waves, kept moving by 0.1 to 0.25 mrad a cycle for the four crossings before the next kick, so the
geometric tail that the bench adds to the last reading went one way for the single kick and the other for the
doubled one; the raw readings at the last crossing stand in a ratio of 1.01. A stiffer well (MW and MNW ten times
wider, 50 uA) did not change it (0.895, scratch run j1_jitter_fast); reading each kick after eight cycles instead
of five did (1.004, rj 0.778 ps and the free-running oscillator -94.6 dBc/Hz at 1 MHz at fast, 815 s of CPU
against about 600; scratch run j2_jitter_fast, 2026-12-25). The bench now spaces its kicks eight cycles apart at
every corner; its tolerance is unchanged.

## Before and after (the closing of the issue on the oscillator core)

Before: the tail-fed core, figures from the CI run of commit 9801d0b (supply jitter, random jitter, the
free-running oscillator at 1 MHz), the start-up bench on commit 97f6ed8 (current before the swing, margins) and
the note on the core's headroom (pushing of a 20 mV core-supply step, read 0.3 to 2 ns after it, which 25 MHz
ripple sees). After: the regulated core, figures from the CI run of commit 48eed07 (supply jitter, random jitter,
the oscillator at 1 MHz, and the pushing at 25 MHz from the ripple bench's edges) and the start-up bench on this
change (run folders build/signoff/own_CORNER). Slow-cold's after figures come from `make crossings` on commit
583aab2 (build/signoff/crossing_slow_cold; doc/notes, crossing runs), whose jitter bench failed its linearity
check there (a doubled kick read 0.907 of twice a single one), so it has no random jitter or phase noise; its
before figures are from `make crossings` on commit d5f1463, which gave none either.

| Corner | Core before / after (mA) | Margin bottom before / after | Margin top before / after | Pushing before / after (MHz/V) | Supply jitter before / after (ps pp) | Random jitter before / after (ps) | Oscillator at 1 MHz before / after (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 2.200 / 3.075 | 3.25 / 3.82 | 4.45 / 5.22 | -270 / 116 | 2.73 / 1.234 | 0.810 / 0.642 | -92.4 / -97.9 |
| slow | 1.586 / 2.169 | 2.01 / 2.29 | 2.93 / 3.34 | -184 / 105 | 1.96 / 1.110 | 1.171 / 1.124 | -96.5 / -101.3 |
| fast | 3.126 / 4.185 | 4.99 / 5.75 | 6.50 / 7.49 | -385 / 129 | 4.04 / 1.372 | 1.327 / 0.778 | -88.4 / -94.6 |
| slow_cold | 0.555 / 1.133 | 1.32 / 1.80 | 1.89 / 2.58 | -270 / 285 | 2.82 / **3.030** | none / none | none / none |

The pushing before is signed (the frequency falls as the supply rises); after, the ripple bench gives its size.
supply_jitter and its fallback stretch row are met at tt, slow and fast and at three of the four crossings (this
is the third recorded attempt at the row, and the first that meets it at the sign-off corners); at slow-cold the
reference is held 60 mV under the supply, the pass device has no range left and the tail node follows the supply,
so supply_jitter misses there (3.030 ps pp) and the pushing, 285 MHz/V, is over the 150 MHz/V allowed at any
corner. random_jitter keeps its margin at tt, slow and fast; the phase-noise stretch row and the start-up margin at
slow's and slow-cold's bottom band end are still missed and listed, and the pushing is over the architecture's 50
MHz/V at every corner. Next: the pairs about twice as wide with the coil and bank re-centred (start-up margin),
a lower-noise reference and error-amplifier load (phase noise), and a cascoded error amplifier or a pass device
with headroom (pushing).
