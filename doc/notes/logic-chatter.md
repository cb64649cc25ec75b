# Comparator chatter at a threshold with steps left

The design review's LR-13 ("Review of the second landing") found that a window comparator chattering at a
threshold cleared lock and recalibrated a loop that still had tracking steps left, which the plan allows only with
no step left (second review, SR-1).

## The failing case

The cases logic_chatter_upper and logic_chatter_lower (tests/cases) lock at segment count 4, bring vctrl to rest
near a threshold by a detune held from 14 us (0.0875% slow for the upper one, about 0.776 V; 0.086% fast for the
lower one, about 0.43 V), and from 15 us add a 4 MHz triangle to the detune. vctrl then swings about 0.1 V either
side of the threshold, and the comparator chatters at 44 to 53% duty (per microsecond) in runs of about 12 clk_ctl
cycles.

On the RTL of commit c836d3f (scratch runs on 2026-12-25, /tmp/runs/i23logic_scratch/outold_cases, from a copy of
that commit in /tmp/runs/i23logic_scratch/old) no tracking step came, lock cleared and calibration reran at
26.1 us (upper) and 27.0 us (lower), with the count still at 4 and three or four steps left in that direction.
Both cases failed seven of their ten checks.

## Cause

Two rules of the sequencer met here. A tracking step needed its comparator for 16 clk_ctl cycles in a row, which
a comparator chattering with runs of 12 never gives. And in lock every cycle outside the window was counted
towards the 512-cycle limit (5.5 us), whether or not a step was left in that direction, while only 64 cycles in a
row inside cleared that time, which the chatter never gives either. At 50% duty the limit came about 11 us after
the chatter began.

## Fix

The time outside is counted only when vctrl is outside in a direction with no step left: vc_hi at count 7,
vc_lo at count 0, or either comparator in fallback mode or with tracking disabled. Fallback and tracking
disabled behave as before.

A tracking step now also comes when its comparator was high for half of the last four 16-cycle blocks (64
clk_ctl cycles, 0.68 us), judged as each block ends, as well as after 16 cycles in a row. A steady comparator
steps as before, and a sweep through the window in a cycle slip (a few tens of nanoseconds, see the note on the
outside time restarted by cycle slips) wins neither rule. Each comparator counts its votes in the current block
and keeps the last four block counts: 54 flip-flops more (279 against 225 in
`yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`).

A first version decided on the majority alone, 16 of the last 32 cycles. It held lock in both cases, but in the
lower one the count hunted: after the step down vctrl rests near 0.75 V with the same ripple, vc_hi chatters at
20 to 40% duty, and a 32-cycle window holds little more than one ripple period (23 cycles), so single long runs
reached 16 votes. The count stepped at 15.4, 23.4 and 31.0 us, down, up and down again (a scratch run of the
same stimulus the same day, whose folder was not kept). Over 64 cycles, about 2.7 ripple periods, it steps down
once and stays. A second version took the 64-cycle majority every cycle from a 64-sample shift register for each
comparator; it passed the same runs (/tmp/runs/i23logic_scratch/sliding64, all rows met) but cost 142
flip-flops, and the flow's cell area grew from 27 260 to 38 944 um². The block counts take the same majority once
every 16 cycles.

In the loop model at tt one segment step moves vctrl by about 0.33 V against the 0.36 V window, so a step taken at
one threshold leaves vctrl near the other; with this ripple the other comparator chatters at under 40% duty, which
is no majority, and the count stays. The cases check that (one step, no hunting).

## Runs

On the changed RTL, 2026-12-25, uncommitted worktree on commit c836d3f:

- logic bench, /tmp/runs/i23logic_logic: failures 0, cases 16, reset_unknowns 0. The upper case steps up at
  16.02 us and the lower one down at 15.84 us; lock holds and there is no recalibration to 30 us. The existing
  fourteen cases pass unchanged.
- band search, /tmp/runs/i23logic_band: failures 0. The planted fault band_search_sense, redrawn for the
  changed lines around it, applied to a copy (/tmp/runs/i23logic_fault) is caught: band 31 at 9.1 us in all
  three runs.
- flow, /tmp/runs/i23logic_flow, with the count bus's crossing into clk_ctl bounded to one clk_ctl period in
  flow/pll_ctrl.sdc (design review, lesser points of the third landing): setup 0.288 ns and hold 0.359 ns at the
  slow corner, setup 1.224 ns and hold 0.091 ns at the fast corner, no route or electrical violation, 2155 cells
  in 33 984 um² on a core of 99 694 um², against 0.281, 0.369, 1.229 and 0.095 ns and 1747 cells in 27 260 um²
  on 79 082 um² in the CI run of commit 97f6ed8. On that routed database the count bus reads 0.466 ns of data
  path against its 10.667 ns bound at the slow corner, and it is the only path from cnt_clk to clk_ctl left timed
  (a scratch session, /tmp/runs/i23logic_scratch/cdc.rpt).

Not run: chatter on the transistor loop, and chatter in fallback mode or with tracking disabled, where the time
outside counts as before.
