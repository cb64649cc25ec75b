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

## Four segments at slow, tried

The model bench's tuning runs in the CI run of commit af5a84e read band 13 at 0.6 V as 6.0046 GHz with five
segments and 5.9982 GHz with four, so four segments should put 6 GHz near the window's centre. The codes bench
(`signoff sim bench/crossings.toml codes --corner slow` on commit 5084e13, run folder codes/slow, 2026-12-24)
still chose five, because it interpolates between settled runs at 0, 4 and 7 segments, and its reading of five
segments (6.0008 GHz) lies 3.9 MHz under the model bench's.

The loop bench at slow with band 13 and four segments (`signoff sim signoff/pll.toml loop --corner slow` on commit
5084e13 with CODES changed, run folder codes/loop_slow, 2026-12-24) gave:

| Figure | Five segments (CI run of af5a84e) | Four segments |
|---|---|---|
| Fit at 0.6 V | 6.00473 GHz | 5.99720 GHz |
| vctrl over the hold | 0.442 V | 0.691 V |
| Final offset of the settling run | -10.51 ps | +5.86 ps |
| Model's gap to the settling run | 13.16% | 17.94% |
| Run in lock | offsets -0.61 to +5.85 ps | stopped: offsets spread 1.74 ps, under 2 ps |

With four segments the loop settles 0.09 V above the centre instead of 0.16 V under it, and its static offset
changes sign. The run in lock is released 6 ps late, which is now almost the loop's own static offset, so its
offsets barely move and the bench cannot tell the correction's sign. The model's gap grew as well. Neither code
centres the loop, so five segments stay until the codes are taken again on the extracted bank. The run in lock
is now released 6 ps away from the settling run's final offset rather than from zero (doc/notes, the loop
bench's cost, third round).
