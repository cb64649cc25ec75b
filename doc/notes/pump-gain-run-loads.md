# Pump bench: the oscillator gain for the spur was taken 118 MHz off 6 GHz

The pump bench's two-point gain run, which gives the Kvco that turns the control-voltage ripple into the spur
figure, loaded the tank with an estimated 20 fF a side for the divider and buffer inputs and used band 15 with
3 segments, codes of an earlier loop bench. At typical it ran at 6.062 GHz, and on the loop's codes of the
time (band 16, 5 segments) at 6.118 GHz, against 5.986 GHz with the real div_cml, cml2cmos and outbuf on the tank
(`signoff sim ... pump --corner tt --samples 0` runs on 2026-12-22, netlists of commit 2c3fe2c).

Cause: the estimate was far below the real input load of the divider's first stage and the output buffer, and
the codes were copied into the bench rather than taken from the loop bench, so they went stale when the loop's
codes changed.

Fix: the gain run now carries the real div_cml with its cml2cmos and the outbuf with its 100 fF lanes, shared with
the loop bench's fit (bench/oscillator.py), and takes the corner's preset codes from the loop bench. The gain at
typical moved from 30.09 to 29.88 MHz/V; the spur figure moves by under 0.1 dB.
