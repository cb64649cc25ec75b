# vco_bank: the varactor gate replica drew its return current from the tap divider

The varactor gates are biased from a replica: one varactor finger (MREP) is diode-connected on the 0.675 V tap
(t68, 9/16 of vdd) and fed from a PMOS source (MPRS) that mirrors 10 uA, and its gate voltage, filtered by
RFG and CFG, is vgate. A sink (MNRET) mirrored from ibias took the replica current back out of t68.

## Cause

MPRS runs out of headroom. MREP needs about 0.50 V above t68 at 10 uA (0.59 V at slow-cold, since its source sits
0.64 V above the substrate), so the replica asks for 1.18 V at tt and 1.23 V at slow-cold, against a supply of
1.2 and 1.14 V. MPRS is then in triode at every corner (21 to 75 mV across it against 94 to 161 mV of saturation
voltage) and sources less than MNRET sinks. The difference came out of the divider, which has about 15 kOhm at
t68, so t68 and both segment taps sagged: at slow the low tap sat at 0.396 V, on the low comparator's trip.

## Fix

The return now carries exactly the current of the source, whatever state MPRS is in. MREP's source moved to its
own node (rep_s), and a small amplifier (MNRA/MNRB on a 5 uA tail MNRT, mirror load MPRA/MPRB) drives MNRET's
gate (rep_g) so that rep_s follows t68. t68 only sees the amplifier's gate, so the divider carries none of the
replica current and the taps sit on their ratios of vdd. MNRET is 1 um by 2 um, so its gate sits near the
mirror's diode voltage and the amplifier's offset stays within 10 mV. CRG (1.4 pF at rep_g) sets the loop's
dominant pole. With CFM's 1.4 pF on rep_s instead, the loop had 11 to 45 degrees of margin and a kick at fast left
an 8 mV limit cycle, so CFM stays on t68.

| Corner | Loop gain at DC (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | 23.3 | 4.0 | 89.5 |
| slow | 18.2 | 2.0 | 94.9 |
| fast | 33.4 | 11.2 | 76.8 |
| slow-cold | 21.6 | 2.2 | 92.5 |

The layout gains the five transistors in the bias group under bit 4 and CRG beside CFM. Their trunks pushed the
logic rows down by 1.8 um and the resistor and capacitor rows by 3.6 um, and the spines left of the block take 3 um
more. The area went from 99 628 to 101 729 um2 (328.9 by 309.3 um).

## Not fixed: MPRS out of saturation

The review also asks for MPRS to keep its saturation voltage plus 100 mV at slow-cold. With the replica on t68
this cannot be met. At slow-cold MPRS has 94 mV of saturation voltage, so vrep would have to stay under 0.946 V,
which leaves MREP 0.305 V above t68. MREP needs 0.59 V at 10 uA, 0.50 V at 1 uA and 0.47 V at 0.3 uA there (body
effect included). A replica that fits would sit 0.15 to 0.3 V lower, and vgate with it at every corner, and the
gain peak moves with vgate. So the gate bias is still clipped by the supply. It lies below the replica's own
target (t68 plus MREP's Vgs at 10 uA) by 24 mV at tt, 34 mV at slow, 13 mV at fast and 96 mV at slow-cold, against
40, 62, 15 and 111 mV before. Meeting the margin would need a different reference for the replica (a lower tap
with the varactor's centre moved to match) or a gate bias that is not derived from vdd. Both are changes to the
tuning plan rather than to this circuit.

## Operating points

Scratch decks scratch folder replica/op/before_CORNER.sp (netlist of 37ab896) and after_CORNER.sp (netlist of
efd0de7): vco_bank with the bias block feeding ib_bank, band 12, four segments, vctrl 0.6 V, the tank nodes at
0.55 V, operating point only. Slow-cold is mos_ss, res_wcs and cap_wcs at 1.14 V and -40 C. The bias block
gives the bank 48.9, 55.8, 46.8 and 31.0 uA at tt, slow, fast and slow-cold. The loop figures above come from
scratch folder replica/op/loopgain.py (loop broken at MNRET's gate).

| Corner | | MPRS (uA) | Return (uA) | From divider (uA) | MPRS Vds / Vdsat (mV) | vgate (V) | t68 (V) | vgate - t68 (V) | tap_hi (V) | tap_lo (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 8.60 | 10.52 | 1.93 | 61 / 125 | 1.139 | 0.647 | 0.492 | 0.726 | 0.431 |
| tt | after | 7.36 | 7.36 | 0.00 | 46 / 125 | 1.154 | 0.675 | 0.479 | 0.750 | 0.450 |
| slow | before | 8.64 | 11.56 | 2.92 | 63 / 161 | 1.077 | 0.594 | 0.483 | 0.672 | 0.396 |
| slow | after | 5.86 | 5.86 | 0.00 | 35 / 161 | 1.105 | 0.641 | 0.464 | 0.713 | 0.428 |
| fast | before | 9.63 | 10.50 | 0.87 | 75 / 101 | 1.185 | 0.697 | 0.488 | 0.778 | 0.465 |
| fast | after | 9.60 | 9.60 | 0.00 | 74 / 101 | 1.186 | 0.709 | 0.478 | 0.788 | 0.472 |
| slow-cold | before | 3.20 | 6.56 | 3.36 | 21 / 94 | 1.119 | 0.588 | 0.531 | 0.667 | 0.392 |
| slow-cold | after | 1.10 | 1.10 | 0.00 | 6 / 94 | 1.134 | 0.641 | 0.493 | 0.713 | 0.427 |

The divider's own ratios give t68 at 0.675, 0.641, 0.709 and 0.641 V and the taps at 0.750 and 0.450 V (tt),
0.713 and 0.428 V (slow and slow-cold) and 0.788 and 0.473 V (fast). rep_s sits 5.2 mV below t68 at tt, 1.8 mV
above at slow, 10.0 mV below at fast and 7.1 mV below at slow-cold.

## vco bench

The bench now prints vgate less t68 and both taps (vgate_t68_v, tap_high_v, tap_low_v) from an operating point
of the band nearest 6 GHz with four segments at 0.6 V. No row reads them. Runs of `signoff sim signoff/pll.toml
vco --corner CORNER -j 2` on efd0de7, folders scratch folder replica/vco_CORNER/spec/vco/CORNER, against the CI run
of 9e09b74:

| Figure | tt, 9e09b74 | tt, efd0de7 | slow, 9e09b74 | slow, efd0de7 | fast, 9e09b74 | fast, efd0de7 |
|---|---|---|---|---|---|---|
| Lowest frequency (GHz) | 5.6317 | 5.6319 | 5.6040 | 5.6043 | 5.6064 | 5.6072 |
| Highest frequency (GHz) | 6.5396 | 6.5409 | 6.6583 | 6.6605 | 6.3595 | 6.3609 |
| Least band overlap (%) | 104.8 | 108.4 | 79.8 | 84.4 | 145.1 | 146.1 |
| vctrl of peak gain (V) | 0.591 | 0.598 | 0.568 | 0.599 | 0.572 | 0.577 |
| Code overlap | 1.364 | 1.342 | 1.464 | 1.441 | 1.270 | 1.265 |
| Kvco at 0.6 V (MHz/V) | 29.25 | 30.11 | 31.04 | 30.53 | 28.82 | 28.69 |
| Fallback Kvco (MHz/V) | 214.7 | 219.4 | 220.5 | 226.9 | 218.8 | 218.1 |
| Band nearest 6 GHz | 14 | 14 | 13 | 13 | 17 | 18 |
| Segments nearest 6 GHz | 4 | 4 | 5 | 5 | 6 | 2 |
| vgate - t68 (V) | not printed | 0.479 | not printed | 0.464 | not printed | 0.478 |
| tap_hi (V) | not printed | 0.750 | not printed | 0.713 | not printed | 0.788 |
| tap_lo (V) | not printed | 0.450 | not printed | 0.428 | not printed | 0.472 |
| Largest Vgs (V) | 1.212 | 1.212 | 1.161 | 1.161 | 1.273 | 1.273 |
| Largest Vgb (V) | 1.051 | 1.052 | 1.049 | 1.049 | 1.062 | 1.070 |
| Tail margin (V) | -0.004 | -0.004 | -0.058 | -0.058 | 0.047 | 0.047 |
| Divider's top (GHz) | 11.4 | 11.4 | 9.1 | 9.1 | 9.5 | 9.5 |

The three rows (tuning_low, tuning_high, band_overlap) stay met at the three corners. The taps printed by the
bench match the operating points above. With t68 back on its ratio the gain peaks nearer 0.6 V, most at slow
(0.568 to 0.599 V). Kvco at 0.6 V moved by +2.9% (tt), -1.6% (slow) and -0.5% (fast), and the fallback gain by
+2.2%, +2.9% and -0.3%. At fast the code nearest 6 GHz is now band 18 with two segments, which the loop bench
already uses there.

At the slow-cold crossing (`signoff sim bench/crossings.toml vco --corner slow_cold -j 2`, outside CI) the
change matters most. On 37ab896 (folder scratch folder replica/vco_slow_cold_before) the bench withheld the gain peak
(largest gain at 0.271 V, outside its sweep); on efd0de7 (folder scratch folder replica/vco_slow_cold) the peak is at
0.482 V, still short of the plan's 0.5 V because vgate stays clipped there. Kvco at 0.6 V went from 28.54 to
29.74 MHz/V and the fallback gain from 198.8 to 205.1 MHz/V. The rows stay met (5.618 and 6.680 GHz, 81.4%
overlap, against 5.615, 6.674 and 80.3% before), and the new figures read 0.493, 0.713 and 0.427 V.

## Start-up

The return loop sits behind the start-up bypass, so we checked that it does not slow the bias down after
start-up. The drift testbench (bench/decks/vco_drift_tb.sp, the bypass held 50 ns, vctrl held at 0.6 V through
the loop filter) was run at tt on the loop's codes (band 14, three segments) up to 300 ns, on the netlists of
37ab896 and efd0de7 (scratch copies scratch folder replica/drift/drift_before.sp and drift_after.sp). Frequencies over
60 cycles from each window's start, in GHz:

| Window start | 20 ns | 95 ns | 145 ns | 200 ns | 235 ns | vgate at 45 / 290 ns (V) |
|---|---|---|---|---|---|---|
| before | 5.99742 | 5.99897 | 5.99929 | 5.99952 | 5.99962 | 1.13805 / 1.13818 |
| after | 5.99807 | 5.99967 | 5.99996 | 6.00017 | 6.00025 | 1.15364 / 1.15395 |

The oscillator runs 0.6 MHz faster and drifts 0.29 MHz from 145 to 235 ns, against 0.33 MHz before, and vgate is
settled within 0.3 mV by the end of the bypass. At 290 ns t68 and the taps read 0.6751, 0.7507 and 0.4501 V, against
0.6470, 0.7265 and 0.4313 V before. Slow and fast were not run.

## Drawn bank

`signoff run signoff/bank.toml` on efd0de7 ends SIGNOFF PASS: DRC, LVS and the extraction pass, the planted fault
(bank_unequal_bit) fails LVS as it should, and bank_q reads 38.43 (tt), 32.02 (slow) and 36.87 (fast), against
38.23, 31.92 and 36.60 in the CI run of 9e09b74. The extraction puts 51.1 and 51.9 fF on outp and outn as before,
46.4 fF on vctrl (46.2 before) and 29.6 to 36.6 fF on the control lines (29.5 to 36.5 before), so the wire loads
that the schematic carries for the pll configuration stand as they are.
