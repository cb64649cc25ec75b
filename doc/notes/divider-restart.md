# Feedback divider restart

The control logic restarts the feedback divider when it enables the detector and after each segment step, so
that acquisition starts from a known phase. restart is a CMOS level from the logic and goes to the four TSPC
stages of the feedback chain and to the counter stage. The control-clock stage ties it to vss.

## How it works

While restart is high, every tspc_div2 holds its output high. Two devices do this in each cell:

| Device | Size | Action while restart is high |
|---|---|---|
| Mhold_first | NMOS 1 um | pulls the first dynamic node low, so the evaluate stage never discharges |
| Mhold_second | PMOS 0.3 um | holds the second node high, so the latch drives state low and out high |
| Minvert_n/p, Mdelay_n/p | 0.5/1 um inverters | make restart_b and restart_late inside the cell |

Mhold_second is driven by restart_b and Mhold_first by restart_late, one inverter later. On release the pull-up
on the second node lets go first, and the first node is freed only after that, so the two never fight. In the
stages behind the first one the clock sits high during restart, and the held state is static with no current.
In the first stage, which keeps running at fvco/2, Mhold_first fights the two 2 um PMOS in series while the
clock is low. It holds the node under 0.25 V at every corner, at a cost of about 0.1 mA during restart.

With all four outputs high, the ripple chain counts down from 15. by32 falls on the 8th rising edge of the
first stage's clock after the release and rises on the 16th. The first rising fb edge therefore comes on the
16th rising edge of by2 after the release, which is 32 input cycles after the first usable edge, plus the
latency of the chain. The counter stage holds cnt_clk high and toggles from the first fb edge on.

Note that asserting restart drives fb and cnt_clk high. If fb was low, the detector sees a rising fb edge at
the assertion, so the logic should assert restart while the detector is held reset.

The behavioural view (behav/tspc_div2.spice) holds both latches high while restart is high, so it gives the
same count.

## Release at eight phases

Deck bench/decks/divider_restart_tb.sp at tt holds the whole divider level (div_cml, cml2cmos, four TSPC stages,
the fb buffer and the counter stage) on the bias block. A 6 GHz sine of 0.8 V peak differential through 100 Ohm
per side stands in for the tank, restart comes from a kit sg13g2_buf_2 with 50 ps edges at its input, fb loads a
pfd and cnt_clk loads two sg13g2_buf_1. Each run asserts restart from a different divider state and releases it
a quarter input cycle after the run before, so the eight runs span one period of the first stage. Run from a
corner folder with netlists of the working tree on 2026-12-22, started from commit e552555 (4 minutes of CPU).

| Run | Delay from restart's fall to fb (ps) | Input cycles | Input edges counted | fb after its input edge (ps) |
|---|---|---|---|---|
| 0 | 5707.3 | 34.24 | 34 | 146.85 |
| 1 | 5999.0 | 35.99 | 36 | 146.92 |
| 2 | 5957.4 | 35.74 | 35 | 146.93 |
| 3 | 5915.7 | 35.49 | 35 | 146.93 |
| 4 | 5874.0 | 35.24 | 35 | 146.92 |
| 5 | 5832.3 | 34.99 | 35 | 146.93 |
| 6 | 5790.7 | 34.74 | 34 | 146.92 |
| 7 | 5749.0 | 34.49 | 34 | 146.93 |

The delay spreads over 292 ps, which is less than the two input cycles of one first-stage period, as it must
be: div_cml is not restarted, so the release picks the next usable by2 edge. The fb edge lands on the input's
edge grid at the same place in every run (spread 0.08 ps). At tt the first fb edge comes 34.2 to 36.0 input
cycles after restart falls through half supply at the divider, 5.71 to 6.00 ns. Of this, about 0.6 ns is the
latency from the 16th by2 edge through the four stages and the fb buffer. fb and cnt_clk stayed at vdd through
every hold.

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
