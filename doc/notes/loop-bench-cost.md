# Loop bench cost a corner

The loop bench took 1566 s of CPU at fast in build/signoff/lr4_loop_fast (2026-12-22), against the 700 s a corner
that CI's time asks. Most of it went to three runs: the model's tuning runs (260 ns of settled oscillator in two
runs side by side, about 700 s), the run in lock (144 ns, 641 s) and the settling run on the fitted oscillator
(200 s).

## Changes

- The loop's fit asks `bench/oscillator.py` for three points at its own codes only, 0.45, 0.6 and 0.75 V, in one
  run of 120 ns. Ripple aside, the settling run's vctrl stays within 0.50 to 0.73 V at fast. The model's phase step
  takes its tuning from the same three points (`meas.model.code_tuning`), which holds at the loop's codes alone,
  so the segment step, the neighbouring band and the second quadratic over five points are gone.
- The run in lock measures the feedback period over rising edges 6 to 9 (52 to 68 ns, after the bypass ends at
  50 ns) and starts at 70 ns instead of 80 ns.

The model's new run of the pump's charge (doc/notes, model against the settling run at fast) adds three
transients of 21 ns, about 35 s.

Two changes were tried and left out.

- The settling run's step limit at 15 ps and 20 ps (scratch reruns of the lr4_loop_fast settling deck in
  build/settle15 and build/settle20) cut its CPU from 200 s to 147 s and 130 s, but moved the phase error from
  2.85 ps to 1.95 ps and 3.52 ps, and the trajectory by up to 1.2 and 1.7 ps. The pump's charge in a cycle is a
  small difference of two pulses that the step resolves, so the step stays at 10 ps.
- The run in lock keeps its 3.3 ps limit, which the fit shares. The trapezoidal rule lowers an LC oscillator's
  frequency by about (omega h)^2/12, an estimate of some 5 MHz at the 2.6 ps steps that the run takes, so a
  looser step in one run and not the other would start the run in lock megahertz off lock. No run in lock with
  a looser step was made.

## Runs

`signoff sim signoff/pll.toml loop --corner fast` (and `--corner tt` for c2_loop_tt) on core 7 of this machine,
2026-12-22. CPU seconds are the bench's cpu_s. Scratch runs shared the core during part of c1_loop_fast.

| Run | Fit | Settling run | Run in lock | cpu_s | phase_error_ps | locked_phase_error_ps |
|---|---|---|---|---|---|---|
| lr4_loop_fast, before | 7 points, 2 runs | 200 s, 101788 steps | 641 s, 56208 steps | 1566 | 5.48 | 5.48 |
| c1_loop_fast | 3 points, 1 run | 232 s, 101788 steps | 580 s, 52434 steps | 1201 | 5.44 | 5.44 |
| c2_loop_fast, with the pump's charge run | 3 points, 1 run | 221 s, 101788 steps | 643 s, 52434 steps | 1253 | 5.44 | 5.44 |
| c2_loop_tt, the same at tt | 3 points, 1 run | 260 s, 101786 steps | 578 s, 51906 steps | 1217 | 5.79 | 5.79 |

The three-point fit put f0 at 6.00198 GHz and k1 at 28.01 MHz/V (5.99747, 6.00198 and 6.00587 GHz), against
6.00211 GHz and 27.88 MHz/V from five points in lr4_loop_fast, and the settling run's trajectory moved by at
most 1.7 ps.

## Open

The bench still needs 1200 to 1250 s at fast and at tt, above the 700 s asked. The run in lock read 11.1 ms a
step in c1 and 12.3 ms in c2 on the same 52434 steps, so the load on the machine moves it by 10%. What is left
is the start-up of the two transistor runs: the fit's first point and the run in lock cannot begin before the
50 ns start-up bypass ends, and the ten reference cycles in lock cost about 250 s by themselves. Holding the bypass for less in the run in
lock alone would change the oscillator's age against the fit's (doc/notes, the oscillator's drift after
start-up) and was not tried. Slow was not rerun.
