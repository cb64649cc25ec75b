# vcomp: latch hysteresis varied threefold over corners

The first cut took its hysteresis from cross-coupled loads in each comparator (1.6 and 1.25 times the diode
loads). With vctrl ramped at 1 mV/us the hysteresis was 8.3 to 8.7 mV at typical but only 3.6 to 3.9 mV at ff,
125 C and 1.14 V, because the load ratio acts differently as the tail current moves with the beta multiplier.
The latch flip also kicked vctrl by up to 1.2 mV.

Each comparator now has its own threshold divider. A copy of its output drives a resistor into the 2 k foot of
that divider, so the hysteresis is a resistor ratio times vdd. The cross-coupled loads are kept at 0.7 times
the diodes for gain and no longer latch. At 10 mV/us the hysteresis is 8.6 to 10.6 mV over the five corners run,
and the kick on vctrl is at most 0.34 mV.
