# outbuf: tail out of saturation with the inputs at 0.75 V

With the gates biased at 0.75 V and a 12 um pair, the pair needed about 0.7 V of Vgs at 3 mA. That left the tail
node near 0.06 V, so the tail ran in its linear region. The buffer drew 2 mA instead of 6 mA and gave 0.4 V pp at
the slow corner. Widening the pair to 40 um raised the tank load to 65 fF per side, and the tail still sat below
0.2 V.

The buffer now has a 32 um pair, 220 fF coupling capacitors and gates biased at 3/4 of vdd (0.9 V at 1.2 V) from
an rppd divider. The input then swings from 0.6 to 1.2 V, which keeps the tail near saturation. The 120:1 tail
mirror sets 4.6 to 5.2 mA at the three sign-off corners. Tank load is 51 to 54 fF per side and the swing is
about 1 V pp differential. The bias is 0.15 V above the 0.75 V given in the architecture.
