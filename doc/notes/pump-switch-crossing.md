# Static phase error from the switch drive

With plain inverters on up, upb, dn and dnb, the two PMOS steering switches were both off for a few
picoseconds at each crossing (and the two NMOS ones likewise). The source and sink nodes then ran
away and returned their charge into vctrl, and the locked offset was 16 ps at typical.

Fix: the up-side output inverters have a strong NMOS, so upb and up cross near 0.15 V and both PMOS
switches conduct at the crossing. The steering switches were also too narrow (0.34 V across the 8 um
PMOS at 420 uA), so they were widened to 20 um and 12 um. After the sources grew for matching, the
down pulse still carried more charge than the up pulse (7 ps at typical, 11 ps at slow), so the first
output inverter of the down side has a weak NMOS that delays the start of the down pulse.

The locked offset without mismatch is now -0.2 ps at typical, -0.6 ps at slow and -2.4 ps at fast.
Note that the dn/dnb crossing now sits near 0.6 V, so the NMOS pair is briefly off at turn-on, and
the balance rests on edge shapes: a change of switch or source size moves it by several picoseconds,
so rerun the pump bench after any such change. The pump alone, driven by ideal aligned pulses with
30 ps edges, leaves about 0.3 fC a cycle.
