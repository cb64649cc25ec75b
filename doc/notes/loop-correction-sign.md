# Run in lock failed its correction check at slow

The run in lock at slow (signoff sim of the loop bench on the working tree of 2026-12-22, build/signoff/lr1_loop_slow)
held lock with 32 cycles in each feedback cycle, yet failed with "the filter steps fall as the feedback edge comes
later". The offsets fell from 5.8 to 2.0 ps while the zero node's step per cycle rose from 40 to 200 uV.

Cause: the check took the zero node's step per cycle against the same cycle's offset. Charge from the pump lands
on C2 at vctrl and reaches C1 only through the 30 kOhm zero resistor, about 15 ns later, so the zero node's step
lags the offset by several cycles and its slope against the offset can take either sign.

Fix: the check takes the filter's whole charge, C1 times the zero node plus C2 times vctrl, half a cycle after
each reference edge, when that edge's pump pulse is in. Its step over the next cycle is that cycle's correction,
whatever the lag between the capacitors. Recomputed from the same waveforms it gives 0.33 fC a ps of offset at
slow and 0.50 at tt (the pump delivers 0.43 mA at tt), and reruns at all three corners passed
(build/signoff/lr1b_loop_CORNER and lr4_loop_CORNER).
