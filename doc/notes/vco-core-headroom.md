# vco_core: headroom, pushing and start-up margin of today's core (LR-3, LR-15)

The core stacks one NMOS Vgs and one PMOS Vsg under a PMOS tail, and at ss, 1.14 V, -40 C the two thresholds alone
take 1.04 V of the supply (0.519 V each). This note measures today's core for the redesign: its current and tail
margin while oscillating, what moves its frequency, its start-up margin at both band ends, and a hand calculation
for each candidate fix (design review, LR-3 and LR-15). The schematic is not changed.

All runs are of 2026-12-25 on commit 97f6ed8 with the start-up bench of this change, the bank from its extraction,
one ngspice process at a time. The bench's run folders are startup_CORNER; the scratch decks behind the other tables
are in the scratch folder startup_scratch (named below) and stay out of the repository.

## Start-up margin at the band ends (bench/startup.py)

`signoff sim signoff/pll.toml startup` (tt, slow, fast) and `signoff sim bench/crossings.toml startup` (the four
crossings), each with -j 1 into the run folder startup_CORNER. The bench holds the start-up bypass high as at
power-up, takes the operating point and reads -Re(Ycore)/Re(Ytank) where Im(Ycore + Ytank) = 0
(bench/decks/startup_tb.sp). The bottom end is band 0 with no segment at the comparator window's low inner trip, the
top end band 31 with seven segments at its high inner trip, both measured at the corner as the vco bench reads them.
Core current and tail margin (|Vds| less PSP's vdss of MPT) are at the operating point, before any swing.

| Corner | Window (V) | Core (mA) | Tail margin (V) | f0 bottom (GHz) | margin_bottom | f0 top (GHz) | margin_top |
|---|---|---|---|---|---|---|---|
| tt | 0.425-0.776 | 2.200 | -0.089 | 5.675 | 3.25 | 6.768 | 4.45 |
| slow | 0.403-0.736 | 1.586 | -0.137 | 5.620 | **2.01** | 6.827 | 2.93 |
| fast | 0.447-0.815 | 3.126 | -0.018 | 5.731 | 4.99 | 6.702 | 6.50 |
| slow_cold | 0.404-0.738 | 0.555 | -0.135 | 5.611 | **1.32** | 6.851 | **1.89** |
| fast_hot | 0.403-0.736 | 2.988 | -0.011 | 5.790 | 3.81 | 6.739 | 5.06 |
| slow_best_passives | 0.404-0.737 | 1.682 | -0.158 | 5.898 | 2.67 | 6.921 | 3.62 |
| fast_worst_passives | 0.446-0.815 | 2.705 | +0.015 | 5.475 | 3.56 | 6.627 | 5.00 |

Three figures miss LR-15's 2.5, so the bench exits 1 at slow and slow_cold. They agree with the review's own decks
(1.32 and 1.90 at slow-cold, 2.02 at slow, 3.26 at tt).

Sanity check (scratch grow_*, the bench's bottom-end deck with a 0.1 fC kick in place of the AC source, 1 ps steps):
the swing grows from the same operating point, doubling every 0.149 ns at tt over 0.36-1.53 ns, where the AC
admittances give 0.148 ns (ln 2 x 2C / -(Gcore + Gtank), C from the slope of Im(Y)); at slow-cold it doubles every
0.967 ns over 0.4-8 ns against 0.959 ns. At slow-cold in band 13, four segments, 0.6 V the admittances give 0.59 ns,
as the crossing runs saw (a doubling about every 0.5 ns, LR-15).

## While oscillating, at the preset codes

Free runs of the oscillator level as bench/oscillator.py builds it (bias, core, extracted bank, coil, divider first
stage, buffer, loop filter and comparators on vctrl), vctrl 0.6 V, bypass held, from the operating point with a 0.1
pC kick; measured over 4.3-6 ns (slow-cold 8.3-10 ns: it is still settling at 6 ns). Scratch push.py, folders named
CORNER_nom. Q is the tank's loaded Q from the bench's AC deck at the same code (scratch acq.py, preset_*): Q = w0
C/Gtank with C half the slope of Im(Ytotal).

| Corner (band, segments) | f (GHz) | Swing (V pk diff) | Core (mA) | vt (V) | Tail margin least / mean (V) | Gtank (mS) | Q | AC margin |
|---|---|---|---|---|---|---|---|---|
| tt (12, 3) | 5.993 | 1.023 | 2.93 | 1.000 | -0.009 / +0.004 | 3.39 | 9.0 | 3.62 |
| slow (11, 6) | 5.999 | 0.892 | 2.46 | 0.949 | -0.040 / -0.034 | 3.79 | 8.0 | 2.26 |
| fast (15, 3) | 5.991 | 1.104 | 3.50 | 1.033 | +0.021 / +0.050 | 3.03 | 9.9 | 5.57 |
| slow_cold (11, 3) | 5.997 | 0.961 | 2.41 | 1.001 | -0.031 / -0.023 | 3.77 | 8.1 | 1.47 |

Once running, the swing's rectification pulls vt down and the current up fourfold at slow-cold (0.555 to 2.41 mA),
so the tail is near the edge of saturation at every corner while oscillating; the start-up is the weak point.

## What moves the frequency

Scratch push.py (decks pushA_*, pushB_*) at the same codes: the core, the bias block and the rest (bank, code lines,
loads, filter, comparators) each on a supply of its own. "DC" runs start from the operating point at the moved
supply; "step" runs move it by 20 mV in 20 ps at 4 ns (8 ns at slow-cold) and are read 0.3-2 ns later against the
unmoved run's same window, which is what 25 MHz ripple sees of the bank's slow nodes. vt is forced through 100 ohm
from a source that follows the free run's start (from the operating point's vt to the free run's mean over 1 ns, 4
ns at slow-cold) and ends at that mean or 30 mV above it, which moves vt 12-14 mV. 100 ohm is large against CT's 7
ohm at 2f0, so vt keeps its ripple: forced to its own mean the run reads within 0.3 MHz of the free run (2.2 MHz at
fast), where a 1 ohm source removed the ripple and moved the frequency 10 MHz at tt.

| Corner | Core supply DC / step (MHz/V) | vt moved per V of core supply, DC / step | Bias block DC (MHz/V) | Rest DC (MHz/V) | df/dvt DC / step (MHz/V) | dIcore/dvt (mS) | df/dI (MHz/mA) |
|---|---|---|---|---|---|---|---|
| tt | -186 / -270 | 0.25 / 0.33 | -153 | -54 | -770 / -807 | 8.3 | -93 |
| slow | -132 / -184 | 0.30 / 0.33 | -98 | -78 | -544 / -564 | 7.5 | -72 |
| fast | -260 / -385 | 0.21 / 0.30 | -236 | -26 | -1200 / -1233 | 10.6 | -114 |
| slow_cold | -251 / -270 | 0.45 / 0.43 | -93 | -86 | -619 / -645 | 7.9 | -78 |

The part of a core-supply step that reaches vt, times df/dvt (step), gives the step's pushing within 4% at every
corner, so the core's supply reaches the frequency through vt alone. As 10 mV pp at 25 MHz the step's figure gives
2.86, 1.95 and 4.08 ps pp at tt, slow and fast, against the ripple bench's 2.73, 1.96 and 4.04 (datasheet, known
limits, the CI run of commit aaf1a20). The bias block's share reaches the tail through ib_vco and is filtered by RF
and CF (1.7 MHz) at 25 MHz.

Shares, per V of vt (DC) at tt (slow, fast, slow-cold in brackets):
- **The tail's conductance** sets how much of the supply reaches vt: 0.33 at 25 MHz, a tail conductance of about 4
  mS against the core's 8.3 mS (slow 3.8, fast 4.5, slow-cold 5.9 mS). It multiplies everything below; a tail with 1
  mS would pass 0.11.
- **The swing and the pairs' large-signal capacitance**: from sine-driven runs (scratch drive.py, decks drive_*: the
  tank nodes driven at the free run's frequency, swing and common mode, the fundamental of each port current; at
  slow-cold the 6 ns run's swing, 0.964 against 0.961 V settled), the core's capacitance rises 70 fF per V of swing
  (51, 103, 59) and the swing rises 1.34 V per V of vt (1.55, 1.32, 1.63): -349 MHz/V, 45% of df/dvt (54%, 44%,
  57%). The rest of the core's part, 59% (47%, 59%, 47%), is the pairs at a fixed swing: their bias capacitance and
  the harmonics a sine drive leaves out (the driven admittance puts f0 48 MHz above the free run at tt).
- **The varactors' bias**: the bank's own swing dependence is -6 fF/V (-1, -7, -4), +31 MHz/V or -4% (vctrl 0.45 and
  0.75 change it by under 1 fF/V); the varactor gates and switch ends follow the tank's common mode through their
  coupling capacitors at 25 MHz, the step's excess over DC, -37 MHz/V or 5% (4%, 3%, 4%); and at DC the taps follow
  vdd, the "rest" column, -54 MHz/V.

## Candidates for the redesign

Hand calculations from the runs above, with device figures from scratch devices.py (dev_*, single devices at the
corner) and cand.py (cand_*, scratch copies of vco_core in the bench's deck). Leeson at 1 MHz with the measured Q
and swing, Psig = A^2 Gtank / 2, F = 3 (assumed: gamma 1, tail included); today that gives -118.1 dBc/Hz at tt,
-115.1 slow, -120.2 fast, -118.2 slow-cold. The jitter bench's free-running estimate is -92.4 at tt (datasheet, CI
run of aaf1a20), 26 dB above, so its dominant term is outside Leeson's white-noise form and its absolute figure
needs the jitter bench on the new core. The tail's own channel noise at 1 MHz (30.7 pA/rtHz at tt, .noise of MPT at
its oscillating bias, noise_*) through df/dI gives -117 dBc/Hz at tt, -115 at fast.

**a) Wider pairs at lower overdrive.** Vgs + Vsg at 1.1 mA a device (2.2 mA core) at ss, 1.14 V, -40 C:

| Pairs' width | x1 | x2 | x4 | x8 | x16 | x32 |
|---|---|---|---|---|---|---|
| Vgs + Vsg (V) | 1.280 | 1.191 | 1.120 | 1.063 | 1.015 | 0.972 |

The tail needs 0.147 V (vdss of MPT at 2.2 mA) plus 0.1 V, so the stack may take 0.893 V: about 120 times today's
width at 43 mV a doubling, 40 pF of pairs against a 0.8 pF tank. The goal cannot be met by width. Twice the width
(0.33 pF more across the tank, the coil re-centred at 0.71 times, Gtank 1.36 to 1.41 times at the same Q): 0.93 mA
at slow-cold before swing, margin 1.86 at band 0's new 4.83 GHz, about 1.6 re-centred; fast still limited by the
tail (3.1-3.5 mA); swing and Psig fall by 1/1.41 (0.73 V at tt), Leeson -116.6 dBc/Hz at tt (+1.5 dB); pushing about
as today (twice the pairs' AM-PM over 1.4 times the capacitance, against a lower share through the tail).

**b) Forward bias of the PMOS pair's well** 0.4 V below vt, from a bias node (a current-fed diode, so that it falls
with temperature): Vth 0.519 to 0.460 V; Vsg at 1.1 mA falls 59 mV (ss, -40 C), 73 mV (ss, 125 C), 86 mV (ff, 125
C). Margin: slow-cold 1.32 to 1.80 at the bottom (2.58 top; 0.5 V: 1.94), slow 2.01 to 2.29, tt 3.25 to 3.57, fast
4.99 to 5.21; current before swing 0.89 mA at slow-cold, 3.33 mA at fast (tail-limited while oscillating, as today).
Well current of one 192 um device: under 0.1 nA at -40 C, 0.14 uA at 0.3 V, 0.70-0.80 uA at 0.4 V and 4.6-5.1 uA at
0.5 V at 125 C (ss, ff). That current is the emitter current of the vertical PNP, so at most a few uA reach the
substrate; across an assumed 1 kOhm of substrate that is under 10 mV, far from the 0.6 V that would turn on the NPN,
so the latch-up margin is large at 0.4 V, and the bias must stay under 0.5 V hot. A free run with the well so biased
at tt (scratch pushb.py, tt_bnom and tt_bcore_step) oscillates 47 MHz lower with 0.987 V of swing and 2.97 mA; the
tail's margin is +0.027 V at its least (+0.043 V mean), but it still passes 0.27 of a core-supply step, and the
pushing is -227 MHz/V (2.4 ps pp at 25 MHz): the tail at the edge of saturation is not yet a current source. Leeson
-117.8 dBc/Hz.

**c) Regulated core supply**, MPT as the pass device of a loop that holds vt, CT as its output capacitor. A pass
device needs no saturation headroom, so this is the one fix of pushing that does not fight the stack. Rejection at
25 MHz: 0.33/|1 + L|; with the output pole at (8.3 + 4) mS / (2 pi 2 pF) = 1 GHz and the pass gate as dominant pole,
a 100 MHz unity-gain loop gives |L| about 4: -65 MHz/V at tt (0.69 ps pp, LR-3's "near 1 ps"); 250 MHz gives -25
MHz/V. The error amplifier's input noise lands on vt at df/dvt: 5 nV/rtHz at 1 MHz gives -111 dBc/Hz at tt and -107
at fast, so it needs about 3 nV/rtHz (an input pair of about 4 mS, with large devices for flicker) and a filtered
reference, some 0.2-0.3 mA. The tail's own noise is suppressed by the loop gain at 1 MHz. At slow-cold the reference
sits above the stack, so the pass device is at dropout (scratch: gate at vss): 0.65 mA, margin 1.47; with b) 1.12
mA, 2.09 at the bottom and 2.99 at the top. At fast the loop sets the current from a replica (2.9 mA, not 3.5).
Swing and Leeson as today at the design current.

**d) Biasing for a swing-insensitive capacitance.** The pairs' +70 fF/V outweighs the bank's -6 fF/V by ten, and
moving the varactors' bias over the window changes the bank's by under 1 fF/V, so the bank cannot cancel it; the
pairs' own rise (their devices entering the triode region at the swing's peaks) must shrink. Were the net zero, both
swing shares go: pushing times 0.59 at tt (0.47 slow, 0.59 fast, 0.47 slow-cold), and the amplitude noise no longer
converts to phase. No change in current, margin or Leeson.

**e) A tail twice as long**, 1440/0.6 um at the same W/L: gate area 864 against 216 um^2, four times, and the drawn
device grows alike; vdss 0.141 against 0.147 V at 2.2 mA, so no headroom is gained. Its drain noise at 1 MHz falls
from 30.7 to 28.0 pA/rtHz at tt (-0.8 dB): at 1 MHz it is mostly channel noise, not flicker. Under c) the loop
suppresses it anyway.

| Candidate | Slow-cold current, before swing (mA) | Fast current (mA) | Margin slow-cold bottom / top | Pushing at tt, 25 MHz (MHz/V) | Swing tt (V) | Leeson tt (dBc/Hz) |
|---|---|---|---|---|---|---|
| today | 0.56 | 3.5 | 1.32 / 1.89 | -270 | 1.02 | -118.1 |
| a) pairs x2, tank re-centred | 0.93 | 3.5 | about 1.6 | about -270 | 0.73 | -116.6 |
| b) well 0.4 V forward | 0.89 | 3.5 | 1.80 / 2.58 | -227 | 0.99 | -117.8 |
| c) regulated, 100 MHz loop | 0.65 (dropout) | 2.9 | 1.47 | -65 | 1.02 | -118.1, regulator noise at or under -111 |
| b) + c) | 1.12 | 2.9 | 2.09 / 2.99 | -65 | 1.02 | as c) |
| a) x2 + b) + c) | 2.12 | 2.9 | about 2.7 (3.17 at 4.77 GHz before re-centring) | -65 | 0.73 | -116.6 |
| d) net dC/dA = 0 | 0.56 | 3.5 | 1.32 / 1.89 | -160 | 1.02 | -118.1 |
| e) tail 1440/0.6 | 0.56 | 3.5 | 1.32 / 1.89 | -270 | 1.02 | -118.1 |

## Recommendation

Take c) with b), and widen the pairs enough (about twice, with the coil and bank re-centred) to carry slow-cold's
bottom end past 2.5. The regulated supply is the only candidate that cuts the pushing to LR-3's goal without
headroom, since its pass device may sit in triode; b) is the cheapest way to take 60-86 mV off the stack, at under 1
uA of well current a device at 125 C, though alone it leaves the tail too close to its edge to stop the pushing
(-227 against -270 MHz/V); together they lift slow-cold to 2.09 and 2.99, and only the bottom end still needs the
wider pairs (about 2.7 estimated). a) alone cannot meet its own goal: the two thresholds take 1.04 V at slow-cold.
d) takes 40% off what pushing is left and is worth a second step once the pairs are resized; e) buys under 1 dB at 1
MHz for four times the tail's area and is not worth it. The jitter bench must be run on the new core for the
absolute phase noise.
