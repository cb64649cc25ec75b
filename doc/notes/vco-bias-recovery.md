# Oscillator: start-up drift of the filtered bias nodes

## Cause

Several RC-filtered nodes of the oscillator are kicked when the tank swing builds up and recover slowly: the
varactor gate bias (vgate, behind RFG/CFG in vco_bank), the core's tail gate (tg, behind RF/CF in vco_core)
and the two segment taps (tap_hi and tap_lo, behind RFH and RFL). The tail node follows the tail gate, so the
tail current and the swing shrink as that filter settles. An earlier scratch run on the netlists of commit
2c3fe2c showed the frequency still rising 11 MHz over the first microsecond, and the loop's fit, taken 3 to 6 ns
after start-up, read the oscillator that much low.

## Fix

While startup is high, a transmission gate shorts each filter resistor (MNBY/MPBY across RF, MPBG across RFG,
MNBH/MPBH across RFH, MNBL/MPBL across RFL), so each node settles with its source's own impedance during the
start-up step. Because the switch has no DC across it when startup falls, the release kicks nothing. Each cell
makes its own startup_n with a small inverter (MPSI/MNSI, MPSU/MNSU).

The benches that need the oscillator's frequency (the loop's fit, the pump's gain run, the model and the jitter
bench) now take it from bench/oscillator.py, which holds the bypass for 50 ns as the control logic's start-up step
does and then steps the codes and vctrl through a list of points in one run, 20 ns a point (50 ns after a band
step), measuring the last 3 ns of each. The loop's run in lock holds the bypass for the same 50 ns and starts at
70 ns, so the fit and the run in lock see the oscillator at about the same age.

## Runs

Deck bench/decks/vco_drift_tb.sp, run by hand from build/drift_CORNER on the netlists of the working tree of
2026-12-22 as committed in 2092499, before the bank's off switches moved to half the supply (doc/notes, bank
oxide stress), the bypass held for 50 ns, vctrl held at
0.6 V through the loop filter, on the loop's preset codes of that tree (16 and 5 at tt, 16 and 0 at slow, 20 and
4 at fast). Frequencies over 60 cycles from the start of each window, in GHz; the 145 ns window comes from a
second run of the same deck stopped at 160 ns (build/drift150_CORNER).

| Window start | 20 ns (bypassed) | 95 ns | 145 ns | 200 ns | 500 ns | 985 ns | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 5.99486 | 5.99634 | 5.99664 | 5.99686 | 5.99734 | 5.99742 | 4299 |
| slow | 6.00192 | 6.00319 | 6.00354 | 6.00380 | 6.00437 | 6.00438 | 3864 |
| fast | 6.00066 | 6.00008 | 6.00018 | 6.00022 | 6.00039 | 6.00051 | 4758 |

100 ns after the start-up step ends (the 145 ns window) the oscillator lies 0.78 MHz (tt), 0.84 MHz (slow) and
0.33 MHz (fast) below its value at 1 us, within the 1 MHz that the design asks. Counted from power-up instead (the
95 ns window) it lies 1.08, 1.19 and 0.43 MHz below, so a longer bypass would be needed on that reading. The loop's fit
now measures its three points at 77 to 80, 97 to 100 and 117 to 120 ns, and the run in lock spans about 72 to
130 ns, so both read about 1 MHz under the microsecond value, the same for both.

The run that first showed the bypass working (startup high to 100 ns, band 16 with five segments, vctrl 0.6 V at
tt, netlists of commit e552555) moved 0.17 MHz from 95 to 295 ns, while without the bypass the oscillator was
still rising 0.7 MHz per 100 ns at 295 ns.

## Open

The vco bench still measures each case 1.4 to 3.2 ns after its own operating point, with the bypass off, because
the settled schedule (114 points of 20 to 50 ns against 3.2 ns each) would cost it several times its CPU. Its frequencies read a few MHz below the settled
oscillator; its rows (range and overlap) keep margins far larger than that, and the loop's codes no longer come
from it.
