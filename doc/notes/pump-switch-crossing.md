# Static phase error from the switch drive

With plain inverters on up, upb, dn and dnb, the two PMOS steering switches were both off for a few
picoseconds at each crossing (and the two NMOS ones likewise). The source and sink nodes then ran
away and returned their charge into vctrl, and the locked offset was 16 ps at typical.

Fix: the up-side output inverters have a strong NMOS, so upb and up cross low and both PMOS
switches conduct at the crossing; the down side crosses high. The steering switches were also
too narrow (0.34 V across the 8 um PMOS at 420 uA), so they were widened to 20 um and 12 um.
The remaining systematic offset is 3.6 ps at typical, 2.3 ps at slow and 0.0 ps at fast.
The pump alone, driven by ideal aligned pulses, leaves 0.06 fC a cycle.
