# Feedback divider restart

The control logic restarts the feedback divider when it enables the detector and after each segment step, so
that acquisition starts from a known phase. restart is a CMOS level from the logic and goes to the four TSPC
stages of the feedback chain, to the counter stage and to the last stage's clock gate (clkgate). The
control-clock stage ties it to vss.

## How it works

While restart is high, every tspc_div2 holds its output high. Two devices do this in each cell:

| Device | Size | Action while restart is high |
|---|---|---|
| Mhold_first | NMOS 1 um | pulls the first dynamic node low, so the evaluate stage never discharges |
| Mhold_second | PMOS 0.3 um | holds the second node high, so the latch drives state low and out high |
| Minvert_n/p, Mdelay_n/p | 0.5/1 um inverters | make restart_b and restart_late inside the cell |

Mhold_second is driven by restart_b and Mhold_first by restart_late, one inverter later. On release the pull-up
on the second node lets go first, and the first node is freed only after that, so the two never fight. The held
state needs the stage's clock high: with the clock low the latch's clocked NMOS is off and state floats. In the
stages behind the first one the clock is the stage before's output, held high, and the held state is static with no
current. In the first stage, which keeps running at fvco/2, Mhold_first fights the two 2 um PMOS in series while the
clock is low. It holds the node under 0.25 V at every corner, at a cost of about 0.1 mA during restart.

The last stage takes its clock from clkgate, a NAND of by16 and restart's inverse: by16 inverted while restart is
low, high while restart is high. The last stage therefore toggles on by16's falling edges. The chain still divides
by 32, but its first cycle after a restart is shorter. With all four outputs high the first three stages count down
from 7, by16 first falls on the 4th rising edge of by2 after the release, by32 falls then and rises on the 12th.
The first rising fb edge therefore comes on the 12th rising edge of by2 after the release, 24 input cycles after the
first usable edge, plus the latency of the chain, instead of the 16th (32 cycles) with a plain chain. The eight
cycles, 1.33 ns at 6 GHz, take up most of the time by which the release lags the reference edge that the detector
compares the first fb edge with (doc/notes, calibration after a divider restart). The counter stage holds cnt_clk
high and toggles from the first fb edge on.

Note that asserting restart drives fb and cnt_clk high. If fb was low, the detector sees a rising fb edge at
the assertion, so the logic asserts restart while the detector is held reset.

The behavioural views (behav/tspc_div2.spice, behav/clkgate.spice) hold both latches high and the gate's output
high while restart is high, so they give the same count.

## Release at eight phases

Deck bench/decks/divider_restart_tb.sp holds the whole divider level (div_cml, cml2cmos, four TSPC stages, the
clock gate, the fb buffer and the counter stage) on the bias block. A 6 GHz sine of 0.8 V peak differential
through 100 Ohm per side stands in for the tank, restart comes from a kit sg13g2_buf_2 with 50 ps edges at its
input, fb loads a pfd and cnt_clk loads two sg13g2_buf_1. Each run asserts restart from a different divider state
and releases it a quarter input cycle after the run before, so the eight runs span one period of the first stage.
Run by hand from corner folders with netlists of the working tree on 2026-12-26 (commit 9cb38ef with the clock
gate; scratch folders rs_tt, rs_slow and rs_fast of a copy of the tree, 3.5 minutes of CPU a corner). At tt:

| Run | Delay from restart's fall to fb (ps) | Input cycles | Input edges counted | fb after its input edge (ps) |
|---|---|---|---|---|
| 0 | 4429.9 | 26.58 | 27 | 40.01 |
| 1 | 4721.7 | 28.33 | 29 | 40.13 |
| 2 | 4680.0 | 28.08 | 28 | 40.13 |
| 3 | 4638.3 | 27.83 | 28 | 40.13 |
| 4 | 4596.7 | 27.58 | 28 | 40.13 |
| 5 | 4555.0 | 27.33 | 28 | 40.14 |
| 6 | 4513.3 | 27.08 | 27 | 40.13 |
| 7 | 4471.7 | 26.83 | 27 | 40.13 |

The delay spreads over 292 ps, less than the two input cycles of one first-stage period, as it must be: div_cml is
not restarted, so the release picks the next usable by2 edge. The fb edge lands on the input's edge grid at the same
place in every run (spread 0.13 ps). fb and cnt_clk stayed at the supply through every hold. Over the corners:

| Corner | First fb edge after restart falls (ps) | Input cycles | With a plain chain (ps), same deck | Shorter by (cycles) |
|---|---|---|---|---|
| tt | 4429.9 to 4721.7 | 26.58 to 28.33 | 5707.3 to 5999.0 | 7.66 |
| slow | 4711.6 to 5003.2 | 28.27 to 30.02 | 5963.6 to 6255.3 | 7.51 |
| fast | 4224.3 to 4516.0 | 25.35 to 27.10 | 5518.3 to 5810.0 | 7.76 |

The plain chain's figures are the same deck on commit 9cb38ef (scratch folders rs_CORNER, 2026-12-26). The gate
adds 40 to 80 ps to the chain, so the first edge comes 7.5 to 7.8 cycles sooner rather than 8.

The model bench runs the deck with four release phases half a cycle apart at its corner and gives the model the
latest first edge, the earliest of the four plus one first-stage period (two input cycles): 28.58 cycles at tt,
30.27 at slow and 27.35 at fast from the figures above.

## Release near a clock edge

A scratch sweep of the same circuit (netlists of the working tree on 2026-12-22, commit e552555) moved the
release in 2.5 ps steps across the first stage's clock edge. At slow (ss, 1.14 V, 125 C) a release that leads
the by2 rising edge by 124 ps or more uses that edge, and one that leads it by 119 ps or less uses the next.
Releases in between left the first stage undecided for a cycle, and their first fb edge came one by2 period
(333 ps) after the later of the two. The loop only needs the first fb edge within a small part of the 5.33 ns
reference period, so this is harmless.

## Speed and range

The hold devices add load to two dynamic nodes of every stage. Driven alone from a CMOS inverter (3/6 um) at
slow, a stage divides up to 4.95 GHz (5.15 GHz before the change). In the divider level at slow it divides
8 and 9 GHz inputs (4 and 4.5 GHz at the first stage). The clock input is unchanged, so the converter's load is
too. divrange's measure() at slow and fast on the working tree's netlists, and again with the cell before the
change, gave the same range:

| Corner | div_fmin_ghz | div_fmax_ghz | Before the change |
|---|---|---|---|
| slow | 1.00 | 9.10 | 1.00, 9.10 |
| fast | 1.00 | 9.50 | 1.00, 9.50 |

## First attempt

The first version drove Mhold_first from restart directly and Mhold_second through one inverter. At slow, with
restart falling in about 120 ps from the logic cell, the first node was freed about 40 ps before the pull-up on
the second node let go. For a release near a clock edge the evaluate stage then fought the pull-up, state sat
near 0.7 V for two cycles, and the first stage's output dipped only to 0.7 V (scratch deck at slow, release
14 ps before a by2 edge, netlists of the working tree on 2026-12-22, commit e552555). Driving Mhold_first from
the second inverter fixed the order of the two releases.
