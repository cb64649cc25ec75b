# Behavioural buffer and divider inputs moved the transistor oscillator by 69 MHz

With every leaf on transistors except outbuf, vcomp and refbuf, the oscillator ran free at 6.067 GHz
against 5.998 GHz with the transistor outbuf, on the same codes. The behavioural outbuf and div_cml put
only 10 and 8 fF on each tank side, while an AC run of the transistor leaves at 6 GHz on the tank's common
mode gives 53 fF a side for outbuf and 49 fF a side for div_cml (AC coupling, input pair and its Miller
load). The missing 35 to 40 fF a side is about 2.3% of the tank.

The behavioural views now carry 53 and 49 fF a side. The behavioural oscillator is unaffected, because it
drives the tank through 2 ohm.

With these loads and every other leaf on transistors, the oscillator ran free at 5.9825 GHz, 14 MHz below
the all-transistor loop on the same codes. The transistor buffer and divider therefore load the
oscillating tank about 7 fF a side less than their small-signal value. The small-signal values are kept,
because the split of that difference between the two leaves was not measured.
