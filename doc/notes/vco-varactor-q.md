# vco_bank: varactor Q of 3 to 9 at 6 GHz

The first segments used 2 um / 0.5 um varactors. A small-signal run at 6 GHz with the gate at 1.0 V gave a Q of
6.1, 3.1 and 9.0 at vctrl 0.45, 0.6 and 0.75 V, because the channel resistance grows with the square of the length.
At 0.2 um length the Q is 20, 21 and 42. The segments are now 0.2 um long with 2 um fingers (8 um per switched
segment), and the whole bank's Q at 6 GHz rose from 28 to 35 to about 45 in every band.
