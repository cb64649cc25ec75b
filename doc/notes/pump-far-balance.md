# Pump bench: a pump that balances far from step stopped the bench

With the planted fault pump_source_fingers the pump's up current is about half its down current (201 against 423
uA at 0.6 V and tt). The pump bench stopped with "balance at 3.42e-10 lies far outside the offsets run, so the fit
cannot be trusted" instead of printing a failing static phase error. Its two bracketing runs put the feedback edge
10 ps early and 10 ps late, and the straight line through them is trusted only within twice their span. With such
a pump the charge stays negative over both runs, and a line through them reaches only half way to the balance,
because the early run moves at the down current's rate and the late one at the up current's.

The model bench had met the same fault earlier (doc/notes, model bench: a pump that balances far from step) and
centres its charge runs again on the estimate. The pump bench now does the same through the same code
(bench.blocks.centred). A fit that lands beyond twice the span raises BalanceOutside with its estimate, and the
brackets are run again around it, up to four sets within 1 ns of step. The locked run and the refinement against
the other bracket then use the last set.

A balance inside the old limit never starts a second set, so a pump that passed before gives exactly the same
figures.

## Runs

Both runs are `signoff sim signoff/pll.toml pump --corner tt` on scratch clones of commit 0fda27b, 2026-12-24.

| Run | Brackets centred at | static_phase_error_ps | Row |
|---|---|---|---|
| pump_fault_tt, patched, sample 1 | 0, 342, 675 ps | +654.7 | missed, 705 ps at 3 sigma over both samples against 25 |
| pump_fault_tt, patched, sample 2 | 0, 377, 686 ps | +673.9 | |
| pump_clean_tt, clean, 30 samples | 0 ps | -9.65 to +10.60 | met, 13.95 ps at 3 sigma |

In the clean run every figure other than cpu_s of all 30 samples equals the CI run of commit af5a84e, line for
line. The patched run costs 34.7 to 34.9 s of CPU a sample against 23 to 32 s for the clean one, for the two
extra bracket sets. The patched pump still meets reference_spur (-50.6 dBc against -42), with a ripple of 35.7 mV at 187.5 MHz.
