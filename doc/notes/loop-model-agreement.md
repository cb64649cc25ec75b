# Model against the settling run at fast

model_error_pct at fast read 18.86% in build/signoff/lr4_loop_fast and 19.06% in build/signoff/c1_loop_fast
(2026-12-22, the compensated pump), against the row's 20%, and 20.56% at fast in the last CI run. At tt it read
12.06% in that CI run.

## Where the trajectories part

Offsets (feedback minus reference) of the settling run and of the model at the same edges, from c1_loop_fast
(loop_offsets.txt and model_offsets.txt, `python3 -m bench.plot_loop` draws both):

| Time after the release | 3 ns | 163 ns | 323 ns | 483 ns | 643 ns | 803 ns |
|---|---|---|---|---|---|---|
| Settling run (ps) | 50.13 | -36.44 | -32.09 | -12.45 | -3.24 | -1.85 |
| Model (ps) | 49.98 | -35.27 | -23.70 | -5.19 | -0.20 | 0.30 |

The two agree down to the undershoot near 200 ns. The transistor loop then comes back from about -40 ps more
slowly, the gap peaks at 8.4 ps near 320 ns, and the settling run holds a final offset of -2.6 ps where the
model holds none. Model reruns by hand against lr4_loop_fast's settling run, from its model_step folder, showed
what moves the tail: C1 at 8.5 pF instead of 7.22 pF took the gap to 13.2%, and the pump's current scaled by 0.88
to 9.9%. C2 and R moved it by a few percent only.

## Cause

The model gave the pump its DC current tables alone. Beyond the overlap, where one switch is on by itself, the
transistor pump delivers its current times a gain of its own, and its charge balances with the feedback edge
early. The new deck bench/decks/model_charge.sp (transistor refbuf cells and detector into the cp, vctrl on the
lpf, comparators and 79 fF, two cycles at each offset, 5 ps step) gave at 0.6 V, in fast (build/charge):

| Feedback offset | -30 ps | 0 | +30 ps |
|---|---|---|---|
| Charge a cycle | -13.09 fC | +1.19 fC | +16.77 fC |

That is 0.476 fC a ps on the down side and 0.519 fC a ps on the up side, against the table's 0.529 mA, so
down gains 0.90 and up 0.98, and the charge balances at -2.51 ps. In a first form of the deck at +/-20 ps,
vctrl held by a source gave 0.63 fC a ps against 0.55 on the filter, so the swing on vctrl during a pulse is part
of the gain and the deck keeps the filter. In that form a 10 ps step moved the balance by 0.7 ps, while 5 ps and
2 ps agreed within 0.03 ps. At tt
and slow (scratch runs in build/charge_tt and build/charge_slow) the gains were 0.94 and 1.04, and 0.97 and
1.04, with the balance at +0.25 ps and +0.77 ps.

A second, smaller difference was in the comparison. The settling run's preset held vctrl at 0.6260 V at the
release, 7 mV under the lpf cell's own preset level that the model used, so the model started from a different
state. Its cause in the transistor loop was not looked for. On its own this change widens the gap (table
below), because the missing pump error had partly made up for it.

## Fix

- The model bench measures the pump's charge with model_charge and gives pll_model pump_up_gain,
  pump_down_gain and balance. While one switch is on alone its current is scaled by its gain, and the two
  flip-flops' clock delays differ by the balance.
- The loop bench starts the model with vctrl preset to the settling run's level at the release.

Reruns of the model by hand against c1_loop_fast's settling run, with the deck's values:

| Model | Gap |
|---|---|
| As before | 19.07% |
| Settling run's preset level alone | 21.88% |
| Pump gains and balance | 9.08% |
| Both | 6.19% |

The bench run with both, build/signoff/c2_loop_fast, printed the same pump figures (up 0.981, down 0.900, balance
-2.50 ps) and model_error_pct 6.19%, with the model's final offset at -3.2 ps against the settling run's
-2.63 ps. Its other figures did not move (phase_error_ps 5.44, power_mw 16.85). At tt the bench run
build/signoff/c2_loop_tt gave up 1.039, down 0.936 and balance +0.25 ps, and model_error_pct 7.26%, against
12.06% in the CI run. Slow was not rerun.
