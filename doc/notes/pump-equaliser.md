# Ringing of the pump's equalising loop

The pump has two loops that follow vctrl. In the equalising loop the amplifier (Meq_*) drives pgate, the
replica source turns pgate into a current at rep, and rep returns to the amplifier's other input. In the
replica amplifier's loop, a follower (Mdump_*) holds the dump node at vctrl. With the pump idle, a kick on
vctrl made the equalising loop ring, and at slow-cold (ss, 1.14 V, -40 C) the ringing grew into a limit cycle.

Cause: the equalising loop has two high-impedance nodes. rep carries almost no capacitance, so its pole sits
close to the crossing, and the 0.6 pF from pgate to vdd was not a dominant pole. An AC run of the loop gain
gave a crossing near 250 MHz at typical with 4 degrees of phase margin, and a negative margin at slow-cold.

Fix: the capacitor from pgate to vdd is gone. A 0.8 pF Miller capacitor (Ccomp) from rep back to pgate,
through a 5.05 kOhm zero resistor (Rzero), splits the two poles. The resistor is above 1/gm of the replica source
in both modes (about 0.7 k in normal mode and 2.3 k in fallback at typical), so the zero lies in the left half
plane. Two 0.33 kOhm resistors (Rbreak_eq, Rbreak_dump) lead rep and dump into the amplifiers' gates. They are
the break points of the loop-gain deck and add a pole above 10 GHz. No current source, sink or switch changed,
so the pump's current, matching and output range are those of before.

## Loop gain

The deck bench/decks/cp_loopgain_tb.sp breaks each loop at its break resistor with a voltage and a current
injection (Middlebrook), with the pump idle at code 8 and vctrl held at 0.6 V. The figures after the fix are
from runs of that deck in build/lg_tt, build/lg_slow, build/lg_fast, build/lg_slowcold and build/lg_fasthot
(ff, 1.14 V, 125 C) on 2026-12-22, without mismatch. The figures before the fix are from a scratch deck of the same circuit (build/lg/lg_base.sp
on build/lg/cp_base.spice, the old netlist with ideal break resistors), run on the same day.

| Loop, mode | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| Equalising, normal, before | 251 MHz, 4° | 181 MHz, 7° | 299 MHz, 10° | 305 MHz, -11° | 178 MHz, 22° |
| Equalising, fallback, before | 120 MHz, 2° | 90 MHz, 0° | 151 MHz, 4° | 171 MHz, -18° | 96 MHz, 8° |
| Equalising, normal, after | 48 MHz, 111° | 25 MHz, 106° | 84 MHz, 110° | 60 MHz, 118° | 34 MHz, 98° |
| Equalising, fallback, after | 31 MHz, 76° | 19 MHz, 75° | 47 MHz, 75° | 35 MHz, 84° | 26 MHz, 69° |
| Replica amplifier, normal, after | 26 MHz, 101° | 16 MHz, 105° | 38 MHz, 104° | 27 MHz, 91° | 20 MHz, 116° |
| Replica amplifier, fallback, after | 25 MHz, 90° | 16 MHz, 91° | 37 MHz, 89° | 27 MHz, 87° | 22 MHz, 91° |

Each cell gives the unity-gain frequency and the phase margin. Where the equalising loop's phase reaches
-180 degrees its gain is below -15 dB at all five. The replica amplifier's loop had 87 to 118 degrees
before the fix as well. Its gain at low frequency is only 5 to 24 dB, because the source and sink load the dump
node while the pump is idle.

The same deck with vctrl at 0.3 V and 0.9 V (control=0.3 and 0.9, runs range_*.sp in the same folders) gave
at least 78 degrees wherever a loop crosses unity. Where it does not cross, its gain stays below 0 dB at all
frequencies. At slow with vctrl at 0.9 V the equalising loop has no gain (-1.5 dB in normal mode, -30 dB in
fallback), so the up current is not equalised there. An operating point run there (op09.sp in build/lg_slow)
shows 0.155 V across the replica source and 0.16 V across the main source, both in triode, and rep 17 mV above
vctrl. That comes from the operating point, which this change leaves as it was, and is not mended here.

## Kick

The pump bench now kicks vctrl with the detector held reset: 2.5 uA for 1 ns and the same back, which moves
vctrl by about 5 mV and leaves no charge. A run without the kick is subtracted. The ratio is the largest
deviation over the 5 ns after the kick start over the largest one 10 ns later. The bench prints pgate's ratio in
normal mode as kick_decay_ratio. The figures below are from the bench's kick deck alone
(bench.pump.kick_deck through build/kick_try/try2.py, corner headers of build/lg_*, no mismatch, 2026-12-22).

| Node, mode | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| pgate, normal, before | 1.5 | | | 0.4 | |
| pgate, fallback, before | 1.1 | | | 0.2 | |
| pgate, normal, after | 18.5 | 18.1 | 20.4 | 28.0 | 11.7 |
| pgate, fallback, after | 4.6 | 4.0 | 6.3 | 5.4 | 3.8 |
| rep - vctrl, normal, after | 46.7 | 46.3 | 55.4 | 99.4 | 32.9 |
| rep - vctrl, fallback, after | 22.2 | 15.5 | 44.2 | 27.8 | 15.6 |

Before the fix the ringing grew at slow-cold (ratio below 1). After it no node rings. In fallback, pgate
follows the rate of change of rep through the Miller capacitor, and the loop there settles with a time
constant of about 5 ns, so pgate's deviation falls only 3.8 to 6.3 times in 10 ns. The equalising error itself
(rep - vctrl) falls at least 15 times. The dump node settles 2.8 to 7 times in 10 ns in both modes without
ringing, at the replica amplifier's 16 to 38 MHz. Fast-hot has the least margin over tenfold in normal mode.

Not met: a tenfold fall of pgate in fallback. By estimate it needs the fallback crossing near twice its present
frequency, which the gate capacitance of the replica and main sources on pgate does not allow at 60 degrees.
Two changes were tried on scratch netlists. A 4 kOhm resistor in front of the main source's gate (with
0.5 pF and 6 kOhm for the Miller pair) raised the fallback crossing to 28 MHz at slow and 43 MHz at typical in
the AC run. That still leaves a settling time constant near 6 ns at slow (the kick was not run), and the
resistor's thermal noise, 8 nV/rtHz, sits directly on the source's gate, about four times the source's own
thermal noise referred to its gate by a hand estimate. The dump follower at four times its current left
pgate's fallback ratio at 3.7 at typical. Neither change is in the cell.

## Pump bench

`signoff sim signoff/pll.toml pump --corner tt` with its 30 mismatch samples, on 2026-12-22, before the change
(build/signoff/pump_tt_before, from the copy in build/before_tree) and after it (build/signoff/pump_tt):

| Figure, 30 samples at tt | before | after |
|---|---|---|
| icp_r_v (V) | 12.465 to 12.991 | 12.471 to 13.020 |
| static_phase_error_ps, range | -7.98 to +7.02 | -8.30 to +6.75 |
| static_phase_error_ps, mean and 3 sigma | -9.86 to +9.36 | -10.19 to +9.15 |
| overlap_ps | 155 to 175 | 160 to 175 |
| spur_dbc | -84.99 to -79.10 | -86.11 to -79.18 |
| kick_decay_ratio | | 17.69 to 19.07 |

Sample by sample, the static phase error moved by -0.2 to -0.4 ps.

Runs of `signoff sim signoff/pll.toml pump` without mismatch (`--samples 0`) on 2026-12-22, in
build/signoff/pump_tt_nominal_before (the old cell, from a copy of the project in build/before_tree),
build/signoff/pump_tt_nominal, build/signoff/pump_slow_nominal, build/signoff/pump_fast_nominal and
build/signoff/pump_slow_cold (slow at -40 C).

| Figure | tt, before | tt | slow | fast | slow-cold |
|---|---|---|---|---|---|
| Up / down current at 0.6 V (uA) | 430.2 / 430.1 | 430.2 / 430.1 | 353.4 / 353.3 | 529.4 / 529.3 | 341.5 / 341.4 |
| icp_r_v (V) | 12.739 | 12.739 | 11.743 | 13.98 | 11.016 |
| static_phase_error_ps | -0.12 | -0.39 | -0.43 | -2.42 | +1.77 |
| overlap_ps | 165 | 170 | 235 | 125 | 215 |
| spur_dbc | -80.9 | -81.3 | -77.8 | -84.3 | -75.6 |
| kick_decay_ratio | | 18.5 | 18.1 | 20.4 | 28.0 |

At slow-cold the locked run's step per cycle now stays within -4.1 to -5.6 uV over its last seven cycles,
where the design review found it wandering from +77 to -263 uV with the loop oscillating. The crossing runs
before this change gave +2.99 ps and -72.6 dBc there.
