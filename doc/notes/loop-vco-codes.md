# Loop codes taken from the formula missed 6 GHz by 117 MHz

The first loop run with the transistor oscillator used band 18 and three segments high, which the
architecture's tuning formula puts at 6.003 GHz for vctrl 0.6 V. On transistors at typical these codes
gave 6.1175 GHz, far outside what the segment window can pull. After the release vctrl ran down to
0.10 V and the feedback slipped cycles (1.68 ns offset at the end of the run).

The cause is the bank's fixed capacitance, which is smaller than the formula assumed, so every band
sits about 3 bands higher. Short transistor runs of the oscillator level with the bias block (behavioural
divider and buffer inputs on the tank) gave band 15 with three segments high at 6.0023 GHz and
36.6 MHz/V at vctrl 0.6 V. The loop bench now uses these codes, and the behavioural oscillator's tuning
parameters are fitted to the same runs.

The oscillator netlists changed four times during bring-up, and each change moved the codes. The bench
ends on band 16 with five segments high, which short oscillator runs put at 5.9934 GHz at 0.6 V. The
closed loop on transistors runs about 6 MHz faster than those runs (see the note on the loop locking 0.2 V low), and
on these codes it locked at vctrl 0.54 V. The codes must be picked again from the vco bench's
band_at_6ghz and seg_at_6ghz whenever the oscillator changes.
