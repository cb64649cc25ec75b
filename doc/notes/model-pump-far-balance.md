# Model bench: a pump that balances far from step stopped the bench

The planted fault pump_source_fingers draws the pump's main source with ten fingers instead of twenty-one. The
model bench stopped with an error at every corner of the CI run of commit 44b3f1f: "the charge balances at 764
ps, outside the offsets run". Its charge runs put the feedback edge 30 ps early, in step and 30 ps late. With the
up current at half the down current (207 against 430 uA at tt), the charge stays negative over all three, and the
balance was only an extrapolation. The row went from pass to error, not to fail, so the fault was not caught.

Two more things were wrong for such a pump:

- The linear loop took the pump's gain as the mean of the table's up and down currents. Far from step, only the
  up pulse's width moves with the offset, so the loop's gain is the up current alone.
- The model's detector puts the balance into its flops' clock delays as +/- half the balance. A balance wider
  than twice the detector's delay would have made a delay negative.

Fix:

- The charge runs are centred again on the balance's estimate while it lies outside them, up to four sets within
  1 ns (bench.blocks.centred, which the pump bench shares since; doc/notes, pump bench: a pump that balances far from step).
- The linear loop's Icp is each table current scaled by the gain that the charge runs measure around the
  balance.
- A balance wider than the detector's delay adds to both flops' delays in pll_model.

The charge per cycle does not rise in a straight line from step. `signoff sim signoff/pll.toml model --corner
fast` on a clone of the working tree after commit 5a75ff3 with the pump_source_fingers fault
applied (2026-12-23, run folder build/signoff/pll.sim.model of that clone) centred its runs at 626 ps, then at 532 ps:

| run | balance | up gain | down gain | Icp at 0.78 V | loop_bandwidth |
|---|---|---|---|---|---|
| first, in step | 626 ps (estimate) | | | | |
| second, at 626 ps | 532 ps (estimate) | | | | |
| third, at 532 ps | 533.5 ps | 0.715 | 0.339 | 182.5 uA | 1.003 MHz, missed |

The fault is now caught by the loop_bandwidth row at fast.

On the clean pump the gains (0.981 and 0.900 at fast) now scale Icp too, about 6% under the table's mean.
