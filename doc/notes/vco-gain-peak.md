# vco_bank: gain peak below the control window with a replica at low current density

With the replica matched to a whole 12 um varactor at 5 uA, the vco bench found the peak of df/dvctrl at 0.47 V,
outside 0.5 to 0.7 V. The small-signal C-V of the 0.2 um device is steepest at a Vgs of about 0.43 V, but it is
not symmetric. Capacitance keeps rising slowly above that point and drops sharply below it, so a gate swinging
0.45 V peak averages the C-V towards the inversion side. The large-signal gain then peaks about 0.1 V lower in
vctrl than the small-signal curve.

The replica is now one 2 um varactor finger at 10 uA, which gives the 0.6 V tap plus 0.49 V of Vgs. That needs
1.09 V on the gate bias node, so its PMOS source (48 um by 1 um, weak inversion) is left with 0.11 V at typical and
about 0.1 V at the slow corner. It cannot go higher without running out of headroom at 1.14 V. The vco bench now puts
the peak at 0.52 to 0.55 V over the three corners, near the low edge of the range. The gain curve is broad (within 10% from 0.35 to 0.8 V), so the
bench finds the peak as the inflection of a cubic fitted to the whole sweep, rather than from three points.
