# Loop bring-up at typical

The loop was closed on behavioural views first, and the leaves were then moved to transistors in groups as
their netlists landed. Every run below is at the typical corner (tt, 1.2 V, 27 C) with fallback 0 and pump
code 8. The figures are those that `bench/loop.py` prints. Runs named "scratch" used the same bench code from
a working folder outside the repository with the project's netlists and levels of that moment. Runs named "signoff" are
`signoff sim signoff/pll.toml loop --corner tt` or `... loop_behav --corner tt` from the project root.

## Runs

| Transistor leaves | Codes (band, segments) | Settle | phase_error_ps | cpu_s | steps | Result |
|---|---|---|---|---|---|---|
| none (scratch) | 18, 3 | 0.3 us | 17.5 | 147 | 193270 | still settling at the end |
| pfd, cp, lpf (scratch) | 18, 3 | 0.3 us | 5.3 | 175 | 155133 | still settling at the end |
| none (scratch) | 18, 3 | 1.5 us | 0.19 | 419 | 649109 | settled within 5 ps at 0.52 us |
| vco_core, vco_bank, bias, pfd, cp, lpf (scratch) | 18, 3 | 0.05 us | 1681 | 204 | 66910 | no lock, see the note on the loop codes that missed 6 GHz |
| none (signoff loop_behav) | 15, 3 | 1.0 us | 0.33 | 301 | 461407 | settled at 0.52 us |
| vco_core, vco_bank, bias, pfd, cp, lpf (scratch) | 15, 3 | 1.0 us | 3.27 | 1191 | 480791 | settled at 0.55 us, 2.17 ms a step |
| pfd, cp, lpf (scratch) | 16, 3 | 0.8 us | 9.14 | 276 | 293111 | settled to a static +9 ps |
| all twelve (signoff loop) | 16, 3 | 0.8 us | 31.6 | 1226 | 366370 | static about -29 ps, power_mw 14.04 |
| none (signoff loop_behav) | 16, 4 | 0.8 us | 0.60 | 245 | 366098 | settled at 0.38 us |
| all twelve (signoff loop) | 16, 4 | 0.8 us | 27.3 | 1290 | 374350 | still drifting at the end, power_mw 14.30 |
| all twelve (scratch) | 16, 6 | 0.9 us | 32.4 | 1302 | 401756 | static -30 ps at vctrl 0.42 V, power_mw 14.37 |
| all but outbuf, vcomp, refbuf (scratch) | 16, 6 | 0.9 us | 134 | 1157 | 424800 | vctrl at 1.09 V, see the note on the behavioural tank loads |
| none (signoff loop_behav, oscillator refitted) | 16, 5 | 0.9 us | 2.70 | 211 | 405160 | settled to -2.4 ps at 0.59 us, vctrl 0.83 V |
| all twelve (signoff loop) | 16, 5 | 0.9 us | 25.5 | 941 | 401990 | static -23.5 ps at vctrl 0.54 V, power_mw 14.32 |
| all twelve, feedback buffered by refbuf (signoff loop) | 16, 5 | 0.9 us | 6.96 | 942 | 399954 | settled at +6.7 ps 0.80 us after the release, power_mw 14.32 |

The first divider-chain step was stopped halfway, because the oscillator netlists changed under it. The
scratch runs from 20:12 on used the netlists of 20:06 but no `rshunt` option, which sign-off has since
added to every run.

## What the transistor loop shows

The whole transistor loop locks at typical and holds lock edge for edge. It costs 3.0 to 3.6 ms of CPU a
time step, which is 1150 to 1180 s a simulated microsecond at about 430 000 steps a microsecond, so a run of
100 ns start-up and 0.8 us settle takes 21 to 22 minutes of one core.

The last run, with the sign-off options (`rshunt=1e11`) and the netlists of 20:06, cost 2.07 ms a step and
788 s a simulated microsecond, 941 s in all. It locked at vctrl 0.54 V, inside the comparator window, and
printed phase_error_ps 25.5 against the 25 ps row, power_mw 14.3 against 36 mW.

It misses the 25 ps phase-error row in every full run, for two reasons that the behavioural loop does not
share:
- The settled offset is -22 to -30 ps (feedback ahead of the reference), against +9 ps with the transistor
  pfd, cp and lpf fed by behavioural dividers and receiver. The feedback edge at the detector rises in 93 to
  99 ps (20 to 80%), against 19 ps for the reference, because the last TSPC stage drives the detector and the
  counter stage through a 0.8/1.6 um inverter. The detector then switches well away from the half-supply
  point at which the bench measures the offset.
- The counter stage on fb loads alternate feedback edges differently, so the feedback period alternates
  between 5.3304 and 5.3369 ns, which adds a ±1.7 ps pattern to the offset.

The transistor loop also moves much further than the model after the release (an overshoot to +85 ps and an
undershoot to -51 ps from a 9.5 MHz start offset, against -24 ps in the model from 2.8 MHz), so it is still
drifting by about 0.5 ps a cycle at 0.8 us. The settle is now 0.9 us, and the transistor loop then settles
within 5 ps of its final offset at 0.86 us, so the hold starts just after it.

The first offset after the release is 56.3 to 56.5 ps on transistors against the 50 ps set from the
start-up run. The start-up run holds the detector reset, and the detector's inputs load the feedback and
reference lines differently once it runs. With behavioural receiver and dividers the first offset is 49.2 to
50.2 ps.

The standing offset of the full transistor runs came from the slow feedback edge described in the
note on the loop that settled 24 ps off. With the feedback buffered like the reference, the loop meets the 25 ps row.

The first clean-clone sign-off run of the loop stopped at every corner on a fault of the bench itself: a local
string named like the new preset-code function hid that function, so Python raised UnboundLocalError before
any simulation. The function was renamed and the second run (f956394) gave the figures in the README.
