# The transistor loop locks about 0.2 V lower in vctrl than its open-loop frequency predicts

On band 16 with six segments high, the start-up run (detector held reset, preset on) ran at 5.9963 GHz with
vctrl at 0.593 V, and the oscillator's own slope is about 31 MHz/V. The loop should then lock near 0.66 V.
The closed loop locked at 0.40 to 0.42 V instead. Over the settle the feedback frequency follows
6.0004 GHz + 19 MHz/V x (vctrl - 0.451 V), which puts the open-loop point 6.8 MHz low, and the shift
appears within the first 20 ns after the release. An earlier full run on band 16 with four segments
showed the same sign (locked at 0.73 V against 0.91 V predicted).

Both the preset switch and the detector change state at the release, and the pump then puts a ripple of
about 0.1 V peak to peak on vctrl every reference cycle. Which of these moves the tank was not found. The
bench picks its codes with this offset taken into account (see the code constants in bench/codes.py), and
the model will not reproduce the transistor loop's start until the cause is known.

Part of the shift is the oscillator's own slow start. An open-loop run of the oscillator level with the bias
block, the divider and the buffer on the tank, band 16 with six segments high and vctrl held at 0.592 V by a
source, ran at 6.0023 GHz over 50 to 150 ns and settled at 6.0048 GHz after about 450 ns (a scratch deck on
the netlists of 20:40). The taps and the replica reference are filtered at 0.8 MHz and take that long to
recover from the charge that the segments draw as the swing builds up. That accounts for about 2.5 MHz of the
6.8 MHz. The vco bench measures its frequencies a few nanoseconds after start-up, so its band_at_6ghz and
seg_at_6ghz carry the same bias.

Later (2026-12-22): a 900 ns open-loop run found the oscillator itself drifting upwards by about 11 MHz over the
first microsecond after start-up, as its varactor gate bias and tail gate filters recover (see the note on the
oscillator's drift after start-up). That drift is most of this offset. The loop bench's settling run now uses
an oscillator fitted 3 to 6 ns after start-up, so its preset codes follow that fit.
