# Outside time restarted by cycle slips

The rule of the second review's SR-1 clears lock and recalibrates once vctrl has stayed outside the comparator
window for a set time (512 clk_ctl cycles, 5.5 us) with no tracking step left. The first version cleared that
time whenever both filtered comparators read low.

The case logic_drift_past_end showed the fault (a scratch run of `bench/logic.py` on the netlists of the working
tree on 2026-12-22, from commit e552555, with the model's oscillator patched in a scratch folder to remove a
restart leak that the model has since mended). The oscillator slows 0.75% at 11 us, and tracking reached segment
count 7 at 19.5 us with vctrl still high. The loop then slipped cycles, and each slip swept vctrl through the
window: vc_hi fell for 44 ns at 23.66 us, and at 29.23 us vc_hi fell while vc_lo toggled. Each sweep restarted
the outside time, so lock cleared only at 35.0 us, not near 29 us. A slip period under 5.5 us would have kept lock
set for good, which is the failure that SR-1 is about.

The outside time now clears only after 64 cycles (0.68 us) in a row inside the window. Each comparator also has
its own 16-cycle persistence before a tracking step, so the swing through vc_lo during a slip cannot step the
segment count down. The same case, rerun on the mended RTL in the same way, cleared lock at 29.1 us and
recalibrated once.
