# vco_core: supply ripple through the tail (LR-3)

The ripple bench moves the output 3.51 ps pp in segmented mode and 3.32 ps pp in fallback at tt against 2 ps
(build/signoff/base_ripple_tt, 2026-12-22). This note records where the supply reaches the frequency and the
attempts at its cause.

## Path

A scratch copy of the ripple deck gave the core, the bank with its code lines and filter, the bias block and the
output buffer a supply each, and put the ripple on one at a time (build/rp_path, slow, segmented mode, band 16
with two segments). These runs are 88 ns long and measure two ripple periods from 8 ns on, so their figures compare
with each other and with the other scratch runs below, not with the bench's.

| Ripple on | Edge shift, less the line | Tail node vt | Tail gate tg | Core supply current |
|---|---|---|---|---|
| core | 2.379 ps pp | 3.81 mV pp | 9.57 mV pp | 26.6 uA pp |
| bank, code lines and filter | 0.102 ps pp | 0.08 mV pp | under 0.01 mV pp | 0.35 uA pp |
| bias block | 0.037 ps pp | under 0.01 mV pp | under 0.01 mV pp | 0.12 uA pp |
| output buffer | 0.071 ps pp | under 0.01 mV pp | under 0.01 mV pp | 0.02 uA pp |

The core's own supply pin carries nearly all of it. The tail gate already follows vdd through CF, so the tail's
source-gate voltage moves only 0.4 mV pp. The tail node moves 3.8 mV pp, so 6.2 mV pp lands across the tail, and the
core's current follows in phase with the ripple at about 4.3 mS, the tail's output conductance in its linear
region. The bias currents, the varactor taps and the buffer add under a tenth of it.

At the operating point (scratch decks in build/rp_op) the tail has 0.10 V across it at tt and 0.08 V at slow, against a saturation voltage of
0.19 and 0.22 V (output conductance 10.7 and 12.3 mS at 2.2 and 1.6 mA). While oscillating at slow the tail node
averages 0.954 V, so the tail has 0.19 V, still at the edge of saturation. The stack of one NMOS Vgs and one PMOS
Vsg sets the tail node, so a wider tail at the same mirror ratio only raises the current and takes the headroom
back (1440 um at ratio 60 passes 2.34 mA at tt with 92 mV across it, against 2.20 mA and 102 mV). The tail saturates only at a lower current.

## Attempts

Each attempt is a scratch copy of vco_core used in the same 88 ns decks at tt (band 17, three segments) and slow,
in segmented mode only, with the ripple on the whole supply (build/scr_tt, build/scr_slow). The schematic is not
changed.

| Attempt | Tail and reference | Op current tt / slow | Tail output conductance tt / slow | Edge shift tt | Edge shift slow |
|---|---|---|---|---|---|
| none | 720 um, MPD 12 um, ratio 60 | 2.20 / 1.59 mA | 10.7 / 12.3 mS | 3.525 ps pp | 2.444 ps pp |
| 1 | 1440 um, MPD 48 um, ratio 30 | 1.42 / 1.16 mA | 1.12 / 1.85 mS | 2.270 ps pp | 1.374 ps pp |
| 2 | 2880 um, MPD 72 um, ratio 40 | 1.85 / 1.46 mA | 2.21 / 4.71 mS | 3.681 ps pp | 2.265 ps pp |

The runs without an attempt agree with the bench. At tt the 88 ns run reads 3.525 ps pp against the bench's 3.529
(build/signoff/light_ripple_tt). At slow its clean run is the split-supply clean run above, which is the same
circuit.

Attempt 1 halves the mirror ratio and doubles the tail, so the tail runs saturated at a lower current. The tail node
falls from 1.000 to 0.856 V at tt while oscillating, which leaves 0.34 V across the tail, and the edge shift falls by
36% at tt and 44% at slow. It does not reach 2 ps at tt. It also costs swing, 2.07 against 1.68 V pp differential at
tt and 1.84 against 1.38 V at slow, and the band moves up 114 MHz at tt and 71 MHz at slow because the pairs' large
signal capacitance falls with the swing. Less swing raises the phase noise, which already misses its row with the
tail's noise dominant, and a lower tail current leaves less start-up margin at the slow process, -40 C and 1.14 V.

Attempt 2 keeps more of the current with a tail four times as wide. The tail node sits at 0.937 V at tt, so the
tail has 0.26 V across it, and the swing is 1.91 V pp at tt and 1.68 V at slow. The shift is 4% worse at tt and 7%
better at slow, although the tail's conductance at the operating point is a fifth of the original at tt. So the
tail's conductance alone does not set the shift. With the larger swing the pairs reach their linear region at the
peaks, where their capacitance follows the tail node, and much of attempt 1's gain may come from its smaller swing
rather than from the saturated tail.

Neither attempt met 2 ps at tt and slow, so the vco bench was not run on them and vco_core is unchanged. Trading
current for headroom does not get there without losing swing. Fixing the cause needs more headroom at the same
current, for instance a core supply regulated from vdd with enough rejection at 25 MHz.
