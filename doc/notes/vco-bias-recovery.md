# Oscillator: start-up drift of the filtered bias nodes

## Cause

Several RC-filtered nodes of the oscillator are kicked when the tank swing builds up and recover slowly: the
varactor gate bias (vgate, behind RFG/CFG in vco_bank), the core's tail gate (tg, behind RF/CF in vco_core)
and the two segment taps (tap_hi and tap_lo, behind RFH and RFL). The tail node follows the tail gate, so the
tail current and the swing shrink as that filter settles. An earlier scratch run on the netlists of commit
2c3fe2c showed the frequency still rising 11 MHz over the first microsecond.

## Fix

While startup is high, a transmission gate shorts each filter resistor (MNBY/MPBY across RF, MPBG across RFG,
MNBH/MPBH across RFH, MNBL/MPBL across RFL), so each node settles with its source's own impedance within the
start-up step. Because the switch has no DC across it when startup falls, the release kicks nothing. Each cell
makes its own startup_n with a small inverter (MPSI/MNSI, MPSU/MNSU).

## Runs

Scratch deck build/osc/bp1_tt.sp and build/osc/base300_tt.sp, tt, 300 ns, band 16, five segments, vctrl at
0.6 V, bias block and the tank's real loads (div_cml, cml2cmos, tspc_div2, outbuf), netlists of the working
tree on 2026-12-22 from commit e552555. In bp1 startup is high for the first 100 ns, in base300 it is tied low
(the filters unbypassed). Frequencies over 10 ns windows:

| time | 20 ns | 95 ns | 195 ns | 295 ns |
|---|---|---|---|---|
| startup low throughout (GHz) | 6.04352 | 6.04495 | 6.04619 | 6.04690 |
| startup high to 100 ns (GHz) | 6.04514 | 6.04747 | 6.04752 | 6.04764 |

With the bypass the oscillator moves 0.17 MHz from 95 ns to 295 ns, and across the release vgate stays within
0.3 mV of vrep and tg within 0.2 mV. Without it the oscillator is still rising 0.7 MHz per 100 ns at 295 ns.
The run took 1129 s of CPU.

## Open

The value at 1 us was not run, and neither were slow and fast, so the 1 MHz requirement 100 ns after start-up
is shown only up to 300 ns at tt. The vco bench and bench/oscillator.py still measure 1.4 to 3.2 ns after
start-up with startup tied low, so they read a few MHz below the settled oscillator, and bench/oscillator.py
still loads vctrl with 30 kOhm and no capacitor (LR-5).
