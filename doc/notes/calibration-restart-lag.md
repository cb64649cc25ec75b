# Calibration after a divider restart: the first feedback edge's lag

## Failure

Every release of restart (when the detector is enabled, after each segment step and after each band move) left the
first feedback edge late on the reference edge that the detector compares it with. At slow one tracking segment
closes only about 10 ps of phase a reference cycle, so vctrl overshot the comparator window while the loop pulled
that lag in, the segment search read vc_hi 72 cycles after a segment step (94 after acquisition or a band move) and
stepped the wrong way, and calibration gave up with cal_fail.

The model bench did not show it, because its divider gave the first edge exactly 32 oscillator cycles after
restart fell and the logic's outputs followed clk_ctl by a default 200 ps, against about 0.3 ns of lag in all.

The model bench now takes the lag's three parts from the corner (bench.blocks: detector and restart; bench.model:
logic_delay) and runs cold starts with 6 GHz across a band step of the code ladder and two relock cases (README,
benches). On the circuit and RTL of commit 9cb38ef it failed every cold start at slow and at tt:

| Corner | clk_ctl after the reference | Logic, clk_ctl to restart | Divider, restart to its first fb edge, latest | Lag at the detector | Cold starts |
|---|---|---|---|---|---|
| tt | 113 ps | 1.1 ns (the late bound) | 36.24 cycles | 1.9 ns | 13 of 13 set cal_fail |
| slow | 155 ps | 1.1 ns (the late bound) | 37.53 cycles | 2.2 ns | 13 of 13 set cal_fail |

`signoff sim signoff/pll.toml model --corner tt` and `--corner slow` on the working tree of 2026-12-26 (commit 9cb38ef
with the bench's first version: the five cold starts of before, eight with 6 GHz at eighths of the step from the
preset band to the next, and two relock cases; run folders build/signoff/fault_tt and build/signoff/fault_slow).
Both ran past the bench's 45 minutes in the relock cases, under a load of four benches on eight cores, so they
printed no figure; the cold starts' ends are in their bench.log. The same lock_measured case at tt with the old 32
cycles, 100 ps and 200 ps locked at 11.28 us (scratch folder chk in fault_tt).

The lag's parts, each measured:

- clk_ctl after the buffered reference, the control clock's tspc_div2 with 10 fF of pll_ctrl's pin and wire: the
  model bench's detector deck (bench/decks/model_pfd.sp).
- The logic: the routed pll_ctrl of `make flow` on the working tree, timed with restart and pfd_en taken out of
  the false paths: 1.084 ns from clk_ctl at the pin to restart at the slow Liberty (1.08 V, 125 C) with the 5% derate,
  0.58 ns of it the clock tree's insertion delay, then the sg13g2_dfrbpq_1 and the output buffer; 0.72 ns at the
  typical Liberty and 0.50 ns at the fast one (a scratch timing session on build/flow of 2026-12-26). With the
  bounds below in the constraints the flow's repair put restart at 1.015 ns at the slow Liberty.
- The divider: bench/decks/divider_restart_tb.sp at each corner (doc/notes, feedback divider restart).

## Cause

The release comes on a clk_ctl edge, which is itself a reference edge; the detector, enabled on the same clk_ctl
edge, compares the first feedback edge with the next reference edge, one reference period (32 oscillator cycles)
later. The feedback divider counts 32 cycles from its release, so the first feedback edge lags that reference edge
by the whole of the control clock's delay, the logic's clock tree and flop and the divider's own latency beyond 32
cycles (its chain and the wait for a usable edge of the first stage, which is not restarted). That is 1.9 to 2.2 ns
with the logic at its late bound, a third of a reference period.

## Fix

Two parts, both needed at slow.

1. The divider's first count is eight oscillator cycles shorter (doc/notes, feedback divider restart): the
   last TSPC stage takes its clock through clkgate (xschem/clkgate.sch), by16 inverted and held high while restart
   is high, so the first rising fb edge comes on the 12th by2 edge after the release instead of the 16th, while the
   chain still divides by 32. The first fb edge then comes 26.6 to 28.3 cycles after restart falls at tt, 28.3 to
   30.0 at slow and 25.3 to 27.1 at fast (eight release phases). With the logic at 1.1 ns it lags its reference
   edge by at most 0.97 ns at slow (1.01 ns on the model's four-phase reading) and 0.64 ns at tt, and with the
   logic at 0.3 ns it leads it by up to 0.72 ns at fast.
2. The sequencer reads the comparators 160 clk_ctl cycles (1.7 us) after acquisition, a band move or a segment
   step, against 94 and 72 before (rtl/pll_ctrl_sequencer.sv, ACQUIRE_WAIT and SEGMENT_WAIT).

The constraints (flow/pll_ctrl.sdc) now hold restart and pfd_en between 0.3 and 1.1 ns after a clk_ctl edge on the
routed logic, and the model releases them at those bounds: the late one at slow and typical corners, the early one
at fast. The model's divider takes its first edge from the restart deck at the corner, the latest over four release
phases, and its control clock the detector deck's delay.

## Results

The model bench on the working tree of 2026-12-26 (`signoff sim signoff/pll.toml model --corner tt` and
`--corner fast`, run folders build/signoff/fix_tt and build/signoff/fix_fast), with the cases as they are now:

| Corner | Logic's release | Divider's first edge, latest | Cold starts locked | lock_time | ladder_lock_time | relock_time |
|---|---|---|---|---|---|---|
| tt | 1.1 ns | 28.58 cycles | 10 of 10 | 14.66 us | 14.66 us | 11.81 us (10.09 for the 4% step) |
| fast | 0.3 ns | 27.60 cycles | 10 of 10 | 14.68 us | 14.65 us | 13.55 us (the same for either step) |
| slow | 1.1 ns | 30.52 cycles | 10 of 10 | 16.43 us | 16.43 us | 10.07 us (10.05 for the 4% step) |

The slow row, and the same figures at tt and fast, come from the CI run of commit ce3143b (`.ci/run` on a clean
clone with an empty HOME, 2026-12-26), stopped after its spec check; the CI system's own run of that commit did not finish within its 120 minutes (doc/notes, CI's cost, fifth round).

At the crossings (`signoff sim bench/crossings.toml model --corner CORNER --samples 0`, run folders
build/signoff/fix_slow_cold and fix_fast_worst_passives): at slow-cold every cold start locks, ladder5 at 19.96 us
after a band move and the others in 11.23 to 18.22 us, and relock_time is 18.76 us (11.81 for the 4% step); with
fast transistors against worst-case passives every cold start locks in 11.14 to 14.67 us, the 2% relock takes
11.80 us, and the 4% step puts 6 GHz above the top of the range (band 31 with 7 segments reads 5.985 GHz with vctrl
at 1.10 V), so relock_time has no figure there (signoff/pending). The five cold starts of before had set cal_fail
in lock_band24 at that crossing.

At tt the 2% step is tracked by the segments for about 10 us before vctrl stays outside with no step left and
lock clears (22 us at fast); the 4% step clears it through the watch windows in 0.8 us. The model bench took 2965
and 3180 s of CPU at tt and fast on a machine running four or five benches at once, against 1113 to 1227 s a corner
in the CI run of deb0bb4: the ten cold starts, two of them relock runs of 35 to 51 us, and the restart deck add
about 800 s a corner, and the rest is the load (signoff/pending, ci_time). The jitter bench at tt on the gate read
0.623 ps of random jitter (run folder fix_jitter; 0.642 ps in the CI run of 48eed07). The flow with the new
constraints: slack 0.083 ns at slow setup (the restart path), 0.097 ns at fast hold, no route violation. The logic
bench: 0 of 16 cases failed (run folder fix_logic), with the cases whose disturbances began at 11 us, as lock had
come before 10.5 us, starting them 1.024 us (96 clk_ctl cycles, so the comparator ripple meets the vote blocks at
the same phase) later, and the two out-of-range cases reading cal_fail after the longer search.

The waits: in the cold starts at slow with the gate and waits of 160 cycles (scratch run wait_slow), vctrl after
each restart was read 1.37, 1.54 and 1.71 us later. In ladder5 it read 0.98, 0.93 and 0.69 V and in lock_band30
0.98, 0.91 and 0.71 V, against vc_hi's 0.74 V, on codes that then locked: only the 160-cycle read (1.71 us) found
them inside.

## Attempts

- The last stage's clock through a plain inverter (a cell clkinv, not kept): a TSPC stage holds its output under
  restart only with its clock high, since with the clock low its latch's clocked device is off and state floats,
  and the inverter held that clock low. In the restart deck's first release at tt and at fast fb stayed low
  through the hold and its first edge came 10 cycles after the release (scratch folders rs_CORNER of a copy of the
  tree, 2026-12-26; the runs were stopped there). clkgate holds the clock high while restart is high; with it fb
  and cnt_clk stay at the supply through every hold of the eight releases at the three corners.
- The gate alone, with the waits of before: at slow the cold starts lock_measured and lock_band1 still set cal_fail
  with the first edge up to 0.97 ns late (run folder gate_slow of a copy of the tree, stopped after three cases,
  2026-12-26, with the five cold starts of before and the ladder's eight places from the preset band).
- The gate with the waits at 160 cycles: every cold start at slow locked, in 11.17 to 16.39 us (run folder
  wait_slow of a copy of the tree, 2026-12-26, the bench's first cases; its relock cases never stepped the
  oscillator, because the deck's control script named the detune vector as the node is named, and ngspice said
  only "alter: too many args": the script's copy is now detune_start, and the bench treats that message as an
  error).
- Waits of 128 cycles, which would fit the longest path in 20 us (signoff/pending, lock_time_longest_path): the
  model bench at slow did not finish, as its tuning run ran past 30 minutes under the load of five benches (scratch
  run w128_slow); the reads above show that 128 cycles (1.37 us) would find vctrl above the window in both cases.
- The jitter bench's edge run with restart released on its first reference edge, as before the gate: in the CI
  run of commit ce3143b random_jitter read 1.915 ps at slow, against 1.5, because the first feedback edge now led
  its reference edge by 0.48 ns and the detector's up was a runt of 30 ps, whose edge read 2.7 ps of white jitter.
  The edge run now releases restart eight oscillator cycles after that edge, the cycles that the gate takes off,
  and reads 0.950 ps at slow (`signoff sim signoff/pll.toml jitter --corner slow`, run folder
  build/signoff/jit_slow2, 2026-12-26, on the tree of ce3143b with that change).
