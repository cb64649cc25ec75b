# The model bench's cold start: the reset edge

## Failure

`make crossings` on commit 583aab2 (2026-12-25, build/signoff/crossing_slow_cold) printed no lock_time at
slow-cold: all five cold starts of the model bench ended at 25 us with band 16 and 4 segments, the codes that reset
gives, and vctrl at the preset level. The band search never made its first decision.

## Cause

A scratch copy of the RTL with a VCD dump, run in the lock_band1 case's deck (scratch folder lk, 2026-12-25),
showed the first count window close at 3.85 us with `done` and `timeout` both unknown: the window's `expected` bit
is the inverse of the counter's synchronised acknowledge, and the acknowledge was unknown because the counter's
flops in the cnt_clk domain had never been cleared.

The deck held rst_n low from time 0 and released it at the end of the 1 us supply ramp. d_cosim sets its inputs
before the RTL's processes wait on them, so the RTL sees no falling edge of rst_n; each domain's asynchronous
clear then acts only on that domain's first clock edge while rst_n is still low. clk_ctl runs from 0.5 us, inside
the ramp, so the control domain was cleared. The loop model's bias follows the bias block's measured settling: at
slow-cold its current starts at 1.05 us (bias_t1 in the run's measured.spice), so the oscillator, and with it
cnt_clk, starts only after rst_n has risen, and the counter's domain was never cleared. At the other three
crossings it starts at 0.54, 0.84 and 0.89 us (fast_hot, fast_worst_passives, slow_best_passives), inside the ramp;
their cold starts reached their band searches.

The logic bench had met the same effect and drops rst_n 20 ns after time 0 (bench/logic.py). In silicon the clear
acts on the level, so the RTL is not at fault; the deck was.

## Fix

bench/decks/model_lock.sp now drives rst_n high at time 0, low from 20 ns and high again at the end of the ramp,
as the logic bench does; tests/test_fallback.py holds the deck to a falling edge after time 0 that stays low to the
ramp's end (it fails on the old deck).

The same lock_band1 case at slow-cold then locked at 12.12 us (band 1, 7 segments; scratch folder lk,
2026-12-25). The model bench at slow-cold and fast_worst_passives with the fix:
`signoff sim bench/crossings.toml model --corner CORNER`, run folders build/signoff/reset_CORNER, 2026-12-25
(figures in the crossing note, regulated core).
