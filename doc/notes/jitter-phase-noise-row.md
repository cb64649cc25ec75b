# Jitter bench: the phase-noise row reads the free-running oscillator

Design review, LR-10: the row phase_noise_1mhz (a stretch row, at most -104 dBc/Hz) and the specification ask
for the oscillator's phase noise at 1 MHz. The jitter bench printed pn_1mhz_dbc from the locked output's total
(-96.81 dBc/Hz at tt in the CI run of commit 97f6ed8), which the loop holds down at 1 MHz, inside its 2.8 to
3.2 MHz bandwidth at tt. The free-running figure, which the row asks for, came out under another name,
oscillator_pn_1mhz_dbc (-92.4 dBc/Hz at tt in the same run). Cause: the bench gave the row's figure name to the locked
total, and no test checked which of the two densities the row reads.

## What the bench prints now

- pn_1mhz_dbc (row phase_noise_1mhz) is the free-running oscillator's L(f) at 1 MHz: the sum of the oscillator's
  own sources (its injected and tuning-node noise), before the loop. oscillator_pn_1mhz_dbc, the same figure
  under a second name, is gone.
- locked_pn_1mhz_dbc is the locked output's L(f) at 1 MHz, at the point where the jitter is worst, the point of
  rj_ps, bandwidth_mhz, the lines by source and the locked columns of phase_noise.txt. In fallback mode both take
  the fallback_ prefix, as before.
- Each figure is taken at its own worst point of the three where the loop is evaluated (the window's two ends and
  the vctrl of 6 GHz): rj_ps and locked_pn_1mhz_dbc at the worst jitter, pn_1mhz_dbc at the worst free-running
  L(f), the first named on a tie. bench.log gives the locked jitter and L(f) and the free-running L(f) at each
  point, and names the point of each figure.
- The free-running figure is the same at all three points, so the tie gives the 6 GHz point. The oscillator's
  noise runs (impulse sensitivity and frozen points) take the oscillator only at the vctrl of 6 GHz. The points
  differ only in the loop's transfer, which the free-running figure leaves out. bench.log says so. No run takes
  the oscillator's own noise at a window end: there its gain differs (27.0 and 23.1 MHz/V at tt against 25.3),
  and the tuning nodes' share of the noise with it. Taking it would add two impulse-sensitivity and frozen-point
  sets a corner, about 350 s of CPU at tt (174 s a set in this run: 72 and 82 s the sensitivity runs, 20 s the
  frozen points). Not done.
- The phase-noise plot (bench/plot_jitter.py) already drew both totals. Its legend now names each total with its
  figure and value at 1 MHz, with a marker at 1 MHz on each. The sources are labelled as parts of the locked
  output. The legend sits below the axes, and the default run folder is the one that `signoff sim` leaves
  (build/signoff/pll.sim.jitter).

Tests (tests/test_jitter_loop.py, tests/test_jitter_plot.py): a known answer for both figures at 1 MHz (two
sources that add, a 1/f^2 density that the neighbouring offset would read 0.5 dB off, white locked noise and its
integral), unequal points in both orders with the two figures at different points, a tie, and missing, short,
NaN and negative densities, a missing table and one with its columns swapped, each of which must fail.

## Run at tt

`signoff sim signoff/pll.toml jitter --corner tt -j 1 --out /tmp/runs/i23jit_tt`, run folder i23jit_tt,
2026-12-25, on the working tree of commit c836d3f with this change (band 12 with 3 segments, the bank
extracted). Before: the CI run of commit 97f6ed8 at tt.

| Figure | Before (CI, 97f6ed8) | After (i23jit_tt) |
|---|---|---|
| rj_ps | 0.810 | 0.8105 (high end, 0.7847 V) |
| pn_1mhz_dbc (row phase_noise_1mhz, stretch, at most -104) | -96.81 (locked output) | -92.40 (free-running) |
| oscillator_pn_1mhz_dbc | -92.4 | not printed |
| locked_pn_1mhz_dbc | not printed | -96.81 (high end) |
| bandwidth_mhz | not quoted here | 2.7885 (high end) |

At each point: locked output 0.768 ps and -97.50 dBc/Hz at the 6 GHz point (0.5714 V), 0.751 ps and
-97.81 dBc/Hz at the low end (0.4158 V), 0.810 ps and -96.81 dBc/Hz at the high end (0.7847 V); free-running
-92.40 dBc/Hz at each. The row stays missed at tt, now by 11.6 dB instead of 7.2 dB. The tail dominates both:
-97.8 dBc/Hz of the locked output's -96.8 at 1 MHz. The bench's CPU was 573 s, 196 s of it its own decks, on a
machine shared with a CI run. The estimate itself is unchanged: the figures equal those of CI to the printed
digits.

doc/phase_noise_tt.png was redrawn from run folder i23jit_tt.

Not run: slow, fast and fallback mode. By the same CI run's figures the row reads about -96.5 at slow and -88.4
dBc/Hz at fast from the free-running oscillator, against -99.5 and -90.9 for the locked output.
