# div_cml lost its swing with a weak cross-coupled pair

The first sizing (cross-coupled pair 4 um, sense pair 6 um, 430 Ohm loads) divided for two or three
cycles and then decayed to zero swing at 6 GHz, typical. The hold-phase loop gain of the cross-coupled
pair was below one, so each latch forgot its state during hold.

Fix: cross-coupled pair 12 um against a sense pair of 8 um, which made the latch regenerate at every
corner and gave a 0.85 V peak-to-peak differential output at 6 GHz, typical.
