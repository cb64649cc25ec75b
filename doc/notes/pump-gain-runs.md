# Pump bench: the settled gain run read the oscillator's drift as gain

The pump bench turns the ripple on vctrl into spur_dbc with the oscillator gain between 0.55 and 0.65 V, which it
measured on the settled oscillator (bench.oscillator.frequencies) at a cost of about 250 s of CPU per run. That run
holds 0.55 V and measures 77 to 80 ns, then ramps to 0.65 V and measures 97 to 100 ns. The oscillator still drifts
upwards by about 0.02 MHz per ns at that age (doc/notes, the oscillator's drift after start-up), so the 20 ns
between the two windows adds about 0.4 MHz to a step of about 3 MHz.

Cause: the drift between the two points, which is not part of the gain. Running the same deck with the two points
in the opposite order shows it, because the drift then subtracts.

Fix: the bench now takes the gain from two short runs of the same oscillator level on the same loads
(bench.oscillator.started), one per control voltage, each from its own operating point with the start-up bypass
held as the control logic holds it during start-up. A kick of 0.1 pC starts the tank near its swing, and the last
1.5 ns of 3 ns are measured. Both runs see the same early drift of the bias nodes, so it cancels in the difference.
The two runs cost 13 to 19 s of CPU together.

## Runs

Settled gains from bench.oscillator.frequencies in both orders on the corner's preset codes, without mismatch
(build/scratch/gain_tt/settled.sp and reversed.sp, build/scratch/settled_slow and settled_fast, run by hand on the
netlists of commit c719e30, 2026-12-22). The old bench's own runs read the same first-order gains
(build/signoff/base_tt, old_slow and old_fast). The short runs are the bench's own at commit 1b17d99
(build/signoff/new9_tt, final9_slow and final9_fast, `--samples 0`). Gains in MHz/V.

| Corner | Codes | Settled, 0.55 V first | Settled, 0.65 V first | Mean of both orders | Short runs | Short against the mean |
|---|---|---|---|---|---|---|
| tt | 17, 3 | 34.42 | 26.70 | 30.56 | 29.31 | -4.1% |
| slow | 16, 2 | 34.85 | 28.38 | 31.62 | 31.99 | +1.2% |
| fast | 20, 7 | 27.36 | 24.23 | 25.80 | 26.17 | +1.5% |

Against the mean of both orders, the short runs move spur_dbc by -0.36 dB at tt, +0.10 dB at slow and +0.13 dB at
fast. Against the old bench's figure, which used the first order only, they move it by -1.40, -0.74 and -0.39 dB.
The spur stands about 40 dB inside its limit of -42 dBc.

The short runs' gain also moves by about 2% with the start of the run. With a kick of 10 fC instead, the same runs
at tt read 29.63 MHz/V with gmin stepping for the operating point and 30.32 with source stepping
(build/signoff/new1_tt and new2_tt). With the smaller kick the slow corner's tank had not settled by 1.5 ns, and
its gain over 1.5 to 3 ns read 37.0 MHz/V against 32.5 from 2.5 to 4 ns (build/scratch/settled_slow, started_0.txt
and started_1.txt), which is why the kick is 0.1 pC.

## Open

The loop bench's fit, the model and the jitter bench take their frequencies from the same kind of run, points 20 ns
apart in one transient, so their gains may carry the same drift. They were not rerun for this note.
