# vco bench: tail margin read at one instant

The vco bench reads the core tail's margin over saturation (Vds less PSP's vdss of xvco.xcore.xmpt) from device
vectors that its band-end decks save with `save all`. Each case used to start with alterparam and a reset. After
the reset the two device vectors kept one value through the whole transient, while the tank swung 1.06 V peak to
peak. In the CI run of commit 9e09b74 (vco/tt, ends1_31_stress.txt) both vectors are flat over 0 to 3.2 ns, so
tail_margin_v was the margin at the run's first point and not its least value over the oscillation. The node
voltages, and so the oxide figures, were saved as they should be.

The decks now set each case with alter on the code and control sources and no reset (doc/notes, the vco bench's
cost). The device vectors then follow the transient: at band 31, 7 segments, 0.75 V at tt, Vds swings by 30 mV at
twice the oscillation frequency and the margin is -0.020 V at its least, -0.006 V on average.

| Corner | tail_margin_v, CI run of 9e09b74 | After, runs vco_tt, vco_slow, vco_fast of 6f7399e |
|---|---|---|
| tt | -0.004 V | -0.020 V |
| slow | -0.058 V | -0.058 V |
| fast | +0.047 V | +0.019 V |

The least margin over the run is below the frozen value at every corner. At slow the worst case's frozen value and its
least over the run agree to 0.1 mV, by chance. The tail is deeper in its linear region at tt and fast than the figure
said. The design review's item on the
tail's headroom and every figure quoted from tail_margin_v before this change read the instant value.
