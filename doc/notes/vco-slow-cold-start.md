# vco_core: no start-up at the slow process, -40 C and 1.14 V

The core with a 48 um NMOS pair and a 128 um PMOS pair met the three sign-off corners, but a run at the slow
process with a cold die and low supply (mos_ss, res_wcs, cap_wcs, -40 C, 1.14 V, coil Q 10) died out in band 0.
The swing fell from 0.254 to 0.244 V peak differential between the halves of the measured window. Both pairs sat
at a threshold of 0.52 V, so the stack of one Vgs and one Vsg left 13 mV across the tail, which passed 0.39 mA.
The negative conductance of the pairs at that current was below the loss of the tank.

Both pairs are now 1.5 times wider (72 um and 192 um), which lowers each Vgs at a given current. The same run now
oscillates in band 0 at 5.416 GHz with 0.88 V peak differential. The pairs add about 0.12 pF across the tank, so the
fixed tank capacitor was removed, the coil went from 0.95 to 0.935 nH, and the bank's unit capacitors and switches
grew by 8% to keep the tuning ratio. A core twice as wide also started, but put band 31 below 6.2 GHz.

With the wider pairs the core draws 2.86 mA at typical, 2.41 mA at slow and 3.43 mA at fast (band 16, three
segments, vctrl 0.6 V, real bias, divider and buffer on the tank).
