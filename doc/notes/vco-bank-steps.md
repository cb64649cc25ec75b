# vco_bank: band step at the MSB 50% larger than at the LSB

With every bit built from the same 3.95 um unit capacitor and a switch scaled with it, a 6 GHz small-signal
run of the bank gave 8.65 fF for bit 0 and 9.52 fF per unit for bit 4. In the oscillator the step from band 15
to band 16 was 53 MHz against 36 MHz for the next step, and the least band overlap fell to 36%.

Each bit loses about 1 fF of step to parasitics that do not scale with the bit: the end diffusions of the switch,
the two bias resistors and the inverter drains. Each bit's unit capacitor is now sized to add 2.4 fF per side
in total. On the 3.95 um unit of that time (4.15 um for bit 0 down to 3.96 um for bit 4) the small-signal steps
were 9.4 to 9.8 fF from bit 0 to bit 4, with the step across the MSB 8.6 fF. The unit is now 4.1 um (4.29 um for
bit 0 down to 4.11 um for bit 4).
