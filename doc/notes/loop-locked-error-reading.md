# The run in lock reads its own release step

The loop bench's run in lock is released 6 ps later than the settling run's final offset, so that the pump's
correction has a sign to read, and it lasts ten reference cycles. locked_phase_error_ps is the largest offset over
those ten cycles, which is the first one, so the figure is the loop's static offset plus the bench's own 6 ps
step, less what the first cycle takes off. In the CI run of commit e147932 (bench.log of loop/CORNER):

| Corner | Settling run's final offset | Release set | Offsets in lock | locked_phase_error_ps |
|---|---|---|---|---|
| tt | +0.14 ps | 6.14 ps | +1.50 to +6.30 ps | 6.30 |
| slow | +3.99 ps | 9.99 ps | +5.84 to +9.94 ps | 9.94 |
| fast | -3.20 ps | 2.80 ps | -0.18 to +2.95 ps | 2.95 |

The rows lock_typical and lock_corners read the larger of this figure and the settling run's, so at slow they
print 9.94 ps where the loop itself holds about 4 ps. That overstates the error, and the rows are still met (25 ps).
The same was true before the release moved (6.03 ps at tt in the CI run of commit af5a84e, against a step of
6 ps). The cause is that one run serves two purposes: the correction's sign needs a step, and the phase error needs
a loop left alone. The fix is to read the run in lock's error from the offsets after the step has decayed, or
to report the static offset and the step's decay apart. That changes what the rows print, so it waits for a run
at every corner and is not done yet.
