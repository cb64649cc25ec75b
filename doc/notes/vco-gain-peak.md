# vco_bank: gain peak at the low edge of the control window

With the replica matched to a whole 12 um varactor at 5 uA and referred to the 0.6 V tap, the vco bench found
the peak of df/dvctrl at 0.47 V, outside 0.5 to 0.7 V. The small-signal C-V of the 0.2 um device is steepest at a
Vgs of about 0.43 V, but it is not symmetric. Capacitance keeps rising slowly above that point and drops sharply
below it, so a gate swinging 0.45 V peak averages the C-V towards the inversion side. The large-signal gain then
peaks about 0.1 V lower in vctrl than the small-signal curve.

A replica of one 2 um finger at 10 uA raised the gate bias to 1.09 V at typical, but its PMOS source (48 um by
1 um, weak inversion) then has only 0.11 V, and the peak stayed at 0.52 V at typical and slow. After the core was
widened for start-up in the cold slow case, the fast corner gave 0.44 V.

The replica now sits on a 0.675 V tap (9/16 of vdd, a half unit above the 0.6 V point of the tap divider), which
shifts the large-signal centre up by the offset above. Short runs of band 15 to 20 with four segments put the
peak at 0.567 V (slow), 0.581 V (typical) and 0.571 V (fast). The gain curve is broad (20 to 34 MHz/V from 0.35
to 0.85 V), so the bench finds the peak as the inflection of a cubic fitted to the whole sweep rather than from
three points, and small changes of load move it by 10 to 20 mV.

A run at typical with 0.13 um varactors (20 um per segment) put the peak at 0.55 V with 27 MHz/V at 0.6 V, and
with 12 um per segment at 0.63 V with 19 MHz/V, on the 0.6 V tap. The 0.2 um segments were kept.

The whole vco bench run outside sign-off at the slow process with a cold die and 1.14 V (mos_ss, res_wcs,
cap_wcs, -40 C, coil Q 10) puts the peak at 0.35 V. The cold slow threshold needs a gate bias above what the
replica's PMOS source can reach at 1.14 V, so this case stays a miss of the 0.5 to 0.7 V range.
