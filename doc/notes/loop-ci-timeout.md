# Loop bench ran past its time-out in CI, and the whole transistor loop takes over an hour a corner

The first CI run after the loop closed (`.ci/run` on the commits up to 2c3fe2c) ended SIGNOFF FAIL after 2951 s:
at tt the loop bench had not finished after the 30 minutes that its `minutes` allowed, so lock_typical and
power gave no value. The same bench had taken 947 s of CPU at tt in the sign-off run f956394 on another machine.

Cause: the whole transistor loop costs far more on this machine than on the one that first ran it, and more
than the specification's 30 minutes of one core a corner:
- The start-up run alone, 112 ns with the detector held reset, took 391 s of CPU at tt (48158 steps, 8.1 ms a
  step, 3.5 iterations a step), and the loop run then simulated the same start-up again before the release.
- With the start-up simulated once (one run that stops at the end of start-up, places the step and resumes),
  the whole loop at fast had not finished after 60 minutes of one core (`signoff sim ... loop --corner fast`
  with a 60-minute time-out), and at tt it had not finished after 45 minutes when it was stopped.
- The oscillator level alone, about half the loop's devices, cost 4 ms a step over 900 ns (1538 s of analysis
  for 379882 time points, 3.5 iterations a point), so the loop's 1.1 us of about 470000 steps needs more than an
  hour whatever the time-out.

Fix: the two runs that the specification allows where the whole loop would take over 30 minutes a corner.
- Settling run: the detector, pump, filter, comparators, bias and buffers on transistors around a phase model
  of the oscillator and divider (behav/oscillator_fit.spice in spice/pll_fitted.spice). The bench fits the
  model's frequency, a quadratic in vctrl, to three transistor runs of the oscillator level with its real loads
  at the corner's preset codes (0.45, 0.6 and 0.75 V). With no 6 GHz node the run steps at up to 10 ps. It
  starts 30 ns after the operating point with the 50 ps step, settles for 0.9 us and holds ten reference
  cycles; phase_error_ps comes from it.
- Run in lock: the whole transistor loop released with no step 60 ns after the operating point, for ten and a
  half reference cycles. It must count 32 oscillator cycles in every feedback cycle and show the filter's step
  per cycle rising with the offset (the pump's correction of the right sign), or the bench fails. power_mw comes
  from it.
- The whole loop in one run stays as the bench loop_whole (`make loop-whole`), outside CI, with a 120-minute
  time-out.
- The pump bench, which runs 90 times, measures four cycles after four of settling instead of six after six,
  and its two bracketing runs use a 10 ps step limit; at typical one sample went from 76 s to 46 s of CPU with
  the static phase error 0.06 ps apart.

In sign-off run 1b80b7e (`.ci/run` from a clean clone on 8 cores) the loop bench took 652 s of CPU at tt, 590 s
at slow and 696 s at fast, of which the run in lock was 427, 367 and 469 s and the settling run about 195 s, and
the whole sign-off took 25.5 minutes.

The whole loop in one run at typical (`make loop-whole`, on the loop bench's preset codes) later took 3773 s of
CPU for 1.1 us (401815 steps, 9.4 ms a step, 3546 s a simulated microsecond), and did not lock on those codes
(see the note on the oscillator's drift after start-up).
