# vco_core: tail in its linear region

The first core had a 24 um NMOS pair and a 48 um PMOS pair with the PMOS wells on vdd. With the tank common
mode at 0.56 V and the PMOS pair needing 0.6 V of Vsg, the tail node sat at 1.15 V, only 50 mV below vdd. The
720 um tail ran in its linear region and the core drew 1.4 to 2.1 mA instead of 3 mA.

The pairs went to 48 um (NMOS) and 128 um (PMOS), and the PMOS wells sit on the tail node to remove the body
effect. In band 16 the tail node then averaged 1.05 V and the core drew 2.65 mA at typical. The tail
still has less than 0.2 V, so the swing is set partly by headroom. The larger pairs added about 150 fF across the
tank, which came out of the fixed tank capacitor. The pairs were widened again later for start-up in the cold
slow case (see the note on that).
