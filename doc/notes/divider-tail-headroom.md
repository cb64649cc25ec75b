# div_cml tail current fell to 0.7 mA per latch at slow

With the clock inputs biased at 0.75 V, the tail node sits at 0.07 to 0.2 V, so the tail devices run in
triode at every corner. A first mirror with a 0.26 um diode and 0.13 um tails gave about 1 mA only
because of the length mismatch. Matching the lengths (2 um diode, 20 fingers of 2 um) dropped the current
to 0.65 to 0.7 mA per latch, and the divider stopped dividing at slow (5.1 and 7.2 GHz).

Fix: 28 tail fingers per latch (nominal ratio 28) with the diode matched in length, and loads of 490 Ohm.
The measured div_cml supply current is 1.74 mA at slow, 1.90 mA at typical and 2.04 mA at fast
(divrange bench, 6 GHz). Raising the input bias to 0.8 V instead did not restore the current.
