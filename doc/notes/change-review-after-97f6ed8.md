# The start-up bench, the chatter-proof tracking and the phase-noise row, read again

The change from commit 97f6ed8 to 14883fb was read again as a whole (`git diff 97f6ed8 14883fb`). Files read in
full: bench/startup.py, meas/startup.py, bench/decks/startup_tb.sp, bench/ngspice.py, bench/pump_match.py,
bench/ripple.py (for comparison), the changed parts of bench/jitter.py and bench/plot_jitter.py,
rtl/pll_ctrl_sequencer.sv, flow/pll_ctrl.sdc, signoff/pll.toml, the Makefile, signoff/pending; the notes and
documents only where figures changed (README's results and known problems, the datasheet's sequence table, known
limits and areas, doc/design_review.rst's new rows). The tests and the two chatter cases were read by their names
and checks, not line by line.

## Mended

- The start-up bench's deck filling (bench/startup.py) was a copy of the ripple bench's: the same header, netlist
  and level include rewriting and the same wrdata renaming. Both now call bench.ngspice.plain_deck, with its own
  tests (tests/test_plain_deck.py). The four decks that the two benches write at tt (ripple segmented and
  fallback, start-up bottom and top) are byte for byte those of before, written by both versions with the same
  inputs (scratch folder eq, 2026-12-25), and the tests pass. The CI run of that commit, a559de8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25), ended
SIGNOFF PASS for the bank and SIGNOFF OPEN for the pll, with the ripple figures unchanged, in 63 min 6 s of wall
time and 286 minutes of CPU (278 user, 8 system).

## Not mended

- pn_1mhz_dbc is the free-running oscillator's figure at the vctrl of 6 GHz, because the oscillator's noise runs
  only there. bench/jitter.py still picks the worst of three identical values over the loop's points; the fix at
  the right depth is to run the oscillator's noise at both window ends (about 350 s of CPU a corner), not more
  selection code.
- The 1 MHz offset and its lookup are written twice, in bench/jitter.py and bench/plot_jitter.py.
- bench/startup.py imports bench.blocks inside a function because bench.blocks imports the benches' codes, as
  bench/vco.py does; the import cycle is not broken.
- flow/pll_ctrl.sdc writes the count bus's bound as 2.0 / 0.1875 ns, twice the reference period, which is one
  clk_ctl period as its comment says, but through another clock's figure.
- bench.ngspice.run limits a run by wall time, which failed the CI run of commit c836d3f under extra load
  (doc/notes, CI stopped by a run's time-out under extra load).

## The checks asked before stopping

- CI: the CI run of commit 9801d0b on a clean clone with an empty HOME ended SIGNOFF PASS for the bank and
  SIGNOFF OPEN for the pll in 60 min 52 s of wall time and 282 minutes of CPU, over the 200-minute budget
  (ci_time in signoff/pending). 14883fb changed documents only, and the CI run of the mend, a559de8, is above; both are over the
200 minutes of CPU.
- No analog circuit changed on the main line in this change: the start-up bench is a new bench on today's core,
  the sequencer and the flow constraints are logic, and the jitter bench's change renames figures. So the
  crossings were not rerun as a whole; the start-up bench itself ran at tt, slow, fast and the four crossings at
  both band ends (doc/notes, the oscillator core's headroom).
- Read beyond the printed figures: the start-up bench's operating points (the tail in triode at every corner
  before the oscillator swings, -0.018 to -0.158 V of margin, and the tank's common mode at 0.55 to 0.58 V), a
  transient start against the AC margin's growth rate, and the chatter cases' comparator duty (44 to 53%). The
  jitter bench's and the loop's waveforms were not read again for this change.
