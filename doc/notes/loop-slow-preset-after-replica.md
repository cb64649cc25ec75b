# The loop at slow after the replica's return was mended

With the bank's replica return mended (doc/notes, the bank's replica return), t68 and both segment taps sit on
their ratios of vdd, 25 to 47 mV higher at slow than before. The loop's preset codes at slow (band 13, five
segments, bench/codes.py) were taken on the bank before that change, so the oscillator now reaches 6 GHz lower
in the window: the loop bench's fit at those codes reads 6.0001 GHz at 0.45 V against 5.9980 GHz in the CI run
of commit 9e09b74.

In the CI run of commit 2f543a1 the settling run at slow therefore settles with vctrl at 0.44 V instead of
0.51 V, where the pump's up and down currents are further apart, and its final offset is -10.5 ps instead of
-4.5 ps. The largest offset over its last ten reference cycles, which lock_corners reads at slow, rose from 5.60
to 11.38 ps (limit 25 ps), and the model's gap to the settling run from 7.3% to 13.2% of the step (limit 20%).
The run in lock itself holds 5.85 ps, as before. tt and fast moved by under 0.1 ps.

The fix is to retake the preset codes of tt, slow and fast (CODES in bench/codes.py) from settled runs on the
mended bank, as bench/codes.py already finds them for the crossings, so that vctrl settles near the window's
centre again. That was not run in this round, and the codes are unchanged.
