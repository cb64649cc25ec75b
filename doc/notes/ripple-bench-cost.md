# Ripple bench: cost of its runs

The ripple bench runs bench/decks/ripple_tb.sp four times a corner, with and without 10 mV pp at 25 MHz on vdd in
segmented and fallback mode, at 200 steps a cycle. Each run was 182 ns long, of which the first 20 ns were left for
the oscillator to settle, and carried the divider's first stage and converter on the tank. That made 218 000 time
points and about 840 s of CPU a run on a quiet core, and twelve such runs in every CI run.

The method is unchanged. Two things came out of the runs.

- The divider's first stage and converter are replaced by the divider's input admittance, measured at 6 GHz on
  the settled oscillator at tt (scratch deck build/rp_tt/divload.sp, 2026-12-22). It is 0.132 mS and 43.4 fF a
  side, which a 49 Ohm resistor in series with 43.9 fF to ground reproduces without a DC path, as the divider's
  coupling capacitors do. Diode-connected NMOS devices of the divider's and converter's own size take ib_div and
  ib_c2c, so the bias block's operating point is unchanged. This takes 47 transistors out of the deck.
- The lead-in is 6 ns instead of 20 ns. The oscillator starts from a 30 mV offset on the tank and its differential
  swing at slow is within 0.1% of its later value by 6 ns (scratch deck build/rp_path/clean.sp). The tail gate's
  filter keeps drifting for about 100 ns whatever the lead-in, and both runs of a pair drift alike. Four ripple
  periods and 2 ns more follow, so the deck stops at 168 ns and takes 202 000 time points.

| Run (tt, 2026-12-22) | Deck | Segmented | Fallback | CPU a run |
|---|---|---|---|---|
| build/signoff/base_ripple_tt | before, 182 ns, edges from 20 ns | 3.511 ps pp | 3.322 ps pp | about 1047 s |
| build/rp_tt/*_light.sp, edges from 20 to 182 ns | divider as its admittance, 182 ns | 3.530 ps pp | 3.339 ps pp | about 950 s |
| same runs, edges from 6 to 168 ns | same | 3.529 ps pp | 3.341 ps pp | |
| build/signoff/light_ripple_tt | after, 168 ns, edges from 6 ns | 3.529 ps pp | 3.341 ps pp | 869 s |

The runs before and after shared cores 2 to 4 with eight to thirteen other runs, so their CPU reads above a quiet
core's. The first two rows' CPU was read with ps every 10 s, the last row's is the bench's own cpu_s (3475 s for four
runs) from wait4. The light deck's edges from 3 to 20 ns on gave the same figures within 0.002 ps, and the divider's
admittance moves them by 0.018 and 0.019 ps, under the 0.1 ps allowed. Each run is now 17% cheaper: 8% fewer time
points and 10% less CPU a point (4.31 against 4.79 ms). On a quiet core that would be about 700 s a run and 140
minutes of CPU for the bench's twelve runs at three corners, still more than half of the 240 minutes the whole CI
may take.

The bench's cpu_s figure read 10413 s for the four runs before, more than twice their CPU. bench/ngspice.py took
each run's CPU as the change of RUSAGE_CHILDREN over the run, and with four runs side by side every run also counted
the others that ended during it. It now takes each child's own CPU from wait4, as the logic bench does.

The rest of the run's cost is the bank's 128 PSP devices, which the bench has to keep. The KLU solver was tried on
a 2.5 ns run of the same deck and saved 3%, which is not worth its known faults.
