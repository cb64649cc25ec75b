# CI's cost

CI must fit in 200 minutes of CPU (user plus system, from `time bash .ci/run`) so that a 2-core machine still
lands inside its 120 minutes. The CI run of commit 9e09b74 took 598 minutes. This round made every bench cheaper a
run without dropping a row, corner, sample or case, and the CI run of commit 2f543a1 took 406 minutes (395 user, 11 system) and 78 min 20 s of
wall time against 101 min 14 s, so the budget is still missed and ci_time stays in signoff/pending.

Both runs are `.ci/run` on a clean clone with an empty HOME on the 8-core machine, 2026-12-23 and 2026-12-24.
Each bench's CPU is its own cpu_s figure (each ngspice child's CPU from wait4, plus the script's); the vco and
pump benches printed none before this round, so their earlier figures are the sum of their decks' wall times,
which overstates CPU.

| Bench | Runs | CPU a corner, 9e09b74 (s) | CPU a corner, 2f543a1 (s) | Where the saving came from |
|---|---|---|---|---|
| ripple | one corner | 3734 to 3838 | 509 to 565 | one rippled run a mode instead of a clean and a rippled one, two ripple periods instead of four, 100 steps a cycle instead of 200 |
| pump | 30 samples a corner | about 1620 to 2560 (wall time) | 741 to 1034 (25 to 34 a sample) | one bracketing cycle, a coarser grid in the locked run, the kick in the bench's own mode, no failed Newton attempt |
| vco | one corner | about 1340 to 1410 (wall time) | 698 to 756 | cases set by alter without a reset, each read 1.4 to 2.6 ns after start |
| model | one corner | 1074 to 1295 | 1073 to 1236 | KLU in the far band's run, cold starts held 0.2 us after lock with 20 ps edges |
| loop | one corner | 1058 to 1286 | 1003 to 1200 | settling run up to 80 ps a step with trtol 1, run in lock ends after its eleventh reference edge |
| jitter | one corner | 751 to 957 | 579 to 651 | ISF runs at 100 steps a cycle, kicks 5 cycles apart |
| logic | no corner | 609 (sum of its cases) | 719 | none |
| flow | no corner | 390 | 497 | none |
| faults | three, in all | 7671 (the model bench twice at 1030 to 1258 a corner, logic 670) | 7901 (the model bench twice at 982 to 1422 a corner, logic 695) | none; two of them rerun the model bench at three corners |

The spec check took 4218 s of wall time before and 2676 s after. Summed over the corners, the benches took about
32 500 s of CPU before (with the vco and pump benches' wall times) and 16 200 s after, and the faults 7700 and
7900 s. The faults, all three caught in both runs, are now a third of CI's CPU.

The table's "after" column reads above the figures the same benches gave on a quieter machine during the work
(ripple 354 to 368 s, jitter 412 to 471 s, vco 522 to 563 s, model 799 to 994 s, loop 811 to 977 s, pump 19 to 23 s
a sample; each bench's own note). With every core busy each step costs more CPU, up to half as much again, so
the model and loop benches show almost none of their saving here.

## Second round

The faults moved to their cheapest runs (below), the pump bench centres its charge runs again on a far balance,
and the run in lock is released from the settling run's own final offset. The CI run of commit e147932 (`.ci/run`
on a clean clone with an empty HOME on the 8-core machine, 2026-12-24) took 281 minutes of CPU (275 user, 6
system) and 62 min 29 s of wall time, against 432 minutes and 81 min 12 s for af5a84e, and exited with the bank
at SIGNOFF PASS and the pll at SIGNOFF OPEN. The budget is still missed by 81 minutes.

| Bench | CPU a corner, 2f543a1 (s) | CPU a corner, e147932 (s) |
|---|---|---|
| ripple | 509 to 565 | 395 to 446 |
| pump (30 samples) | 741 to 1034 | 673 to 919 |
| vco | 698 to 756 | 610 to 653 |
| model | 1073 to 1236 | 909 to 1069 |
| loop | 1003 to 1200 | 860 to 1001 |
| jitter | 579 to 651 | 471 to 523 |
| flow (no corner) | 497 | 375 |
| faults, in all | 7901 | about 3080 (filter_zero_short's model reruns 808 to 1133 a corner, and the two own checks) |

Apart from the faults, no bench's settings changed since the CI run of 2f543a1 (the loop bench's run in lock took
50 210 steps at tt against 50 138). The lower figures most likely come from less contention, with the model bench
no longer run six times by the faults beside the other benches.

## How far each setting moves its figures

Each cheaper setting was run at tt against the CI run of 9e09b74 and taken only inside a stated bound. The
tables with every setting tried, rejected ones included, are in each bench's own note.

| Bench | Setting | Largest move at tt | Bound | Note |
|---|---|---|---|---|
| ripple | two periods, one run a mode with the drift fitted, 100 steps a cycle | -0.030 ps segmented, -0.016 ps fallback (-0.035 and +0.003 at slow, -0.031 and -0.018 at fast) | 0.05 ps | ripple bench: cost of its runs |
| pump | brackets, grid, kick, operating point | 0.0005 ps static phase error, 0.008 dB spur over 30 samples | 0.01 ps, 0.05 dB | pump bench: cost of a run |
| vco | alter without reset, reading 1.4 to 2.6 ns | 0.05 MHz on fmin and fmax, +0.78 point overlap, -0.4% Kvco | 0.5 MHz, 1 point, 1% | the vco bench's cost |
| jitter | 100 steps a cycle, kicks 5 cycles apart | +0.001 ps random jitter, 0.02 dB phase noise | 0.02 ps, 0.5 dB | the jitter bench's cost |
| model | KLU in the far band's run, cold-start hold and edges | 10 kHz on the far band, lock time unchanged | 0.5% of the band step, 0.2 us | the model bench's cost |
| loop | settling run's step and tolerance, end of the run in lock | +0.12 ps phase error, +0.06 point model gap | 0.5 ps, 1 point | the loop bench's cost |
| loop | run in lock released 6 ps from the settling run's final offset, lead-in unchanged | -0.32 ps locked and phase error (the step is 5.69 ps at tt), +0.3% correction, CPU unchanged | none, a change of method | the loop bench's cost |

The ripple bench's figures read 0.03 ps low against the two-run method at every corner. The vco bench's
tail_margin_v moved from -0.004 to -0.020 V at tt because the old decks read one instant of a frozen vector, not
because of the cost cut (doc/notes, the vco bench's tail-margin reading).

## Faults

A fault with fails = "spec:ROW" reruns that row's bench at each of its corners and samples, and a fault with a
command runs the command twice, on a clean copy and on the patched one. Each fault now goes to the cheapest run
that shows it.

| Fault | Caught by | CPU in the CI run of af5a84e (s) | CPU now (s) |
|---|---|---|---|
| filter_zero_short | loop_bandwidth, the model bench at three corners | 3615 (1071 to 1365 a corner) | the same |
| pump_source_fingers | `make pump-match`, the pump's table deck at tt | 3708 (the model bench, 1149 to 1341 a corner) | 7.2 (3.3 clean, 3.9 patched) |
| band_search_sense | `make band-search`, the divider phase sweep's three cold starts | 720 (the logic bench's cases) | 158 (80.2 clean, 77.6 patched) |

The faults took 7901 s in the CI run of 2f543a1 and 8043 s in that of af5a84e, and would now take about 3780 s, a
saving of about 71 minutes of CPU. One fault must still move a model row, and filter_zero_short does.

The two own checks are benches that no row reads, so `signoff run` leaves them out. pump_match runs the model
bench's pump table deck at the loop's code and holds the up and down currents within 4% of their mean at every
table point from 0.4 to 0.8 V in both modes, the equalising loop's budget (design review of the architecture, DR-4). band_search runs
the logic bench's divider phase sweep, which ends 0.6 us after the band search and checks that it left band 16.
Each exits 1 and names what missed on its last line, which signoff sim quotes. A crashed run exits 1 as well but
names nothing, so it is no catch.

Each was run with /usr/bin/time on scratch clones of commit 8a4f862, one clean and one with the fault's patch,
2026-12-24 (the CPU above is user plus system).

| Command | Clean copy | Patched copy |
|---|---|---|
| `make pump-match` | exit 0, segmented_mismatch_pct 0.069, fallback 0.518 | exit 2, "pump mismatch outside the 4% budget: segmented -70.3% at 0.4 V, fallback -70.6% at 0.7 V" |
| `make band-search` | exit 0, failures 0 | exit 2, "band search cases failed: logic_divider_phase_0: band 16: band at 9.1 us = 31 (outside 16 to 16)", three checks failed |

signoff's own faults check then planted both in a scratch clone of commit 1bce49e whose configuration left
filter_zero_short out (`signoff run signoff/pll.toml --only faults -j 2`, run folder faults_only, 2026-12-24). It
passed both, "the command exited with 2 and printed" each says, in 99 s of wall time and 153 s of CPU (129 user,
25 system) with the copies, the clean runs and the patched ones.

The pump bench would also catch pump_source_fingers now that it centres its brackets again on a far balance
(doc/notes, pump bench: a pump that balances far from step), but static_phase_error runs 30 samples at three
corners, about 2700 s. The model bench's own centring moved into shared code and gives the patched copy the same
charge runs as before at tt (balance +640.50 ps, up gain 0.712, down gain 0.345, as in the CI run of af5a84e;
run folder model_fault_tt of a scratch clone of commit 0fda27b).

## What is left

The largest costs are now the model bench's three reruns for filter_zero_short, the model bench's main tuning run
at the loop's codes (255 ns of the transistor oscillator level, whose fit turns any change of solver into 1.6 to
2.4% of gain at the window's end), the loop bench's run in lock (about 450 s a corner, half of it the 70 ns
lead-in before the release) and the pump's 90 gain runs.

Splitting the model bench would not pay. A shorter bench for the bandwidth and margin would still need the tuning
run at the loop's codes, which is most of the model bench's cost, and the cold starts that it would leave behind
need the same run for their fit. The split would run that tuning run twice a corner in the spec check and save
only the cold starts and the far band's run in filter_zero_short's reruns.

A shorter lead-in for the run in lock was tried and not taken (doc/notes, the loop bench's cost, third round): with
the tail gate and varactor bias held at their settled values and the release at 33 ns, the run took 346 s of CPU
against 514 s, but the oscillator started 1.2 MHz high and the locked error moved 0.61 ps against a bound of 0.5.

The extracted bank, which the specification asks for in every bench, now costs about a third more a step than the
schematic once each drawn device is joined into one (6.8 against 5.1 ms a step in a band-end run at slow; doc/notes,
the bank's extraction with each device whole), against twice as much on Magic's own netlist.

## Third round: the extraction in every bench

The bank's joined extraction is now simulated in every bench with vco_bank among its cells, the model, vco and
jitter benches measure the comparators' window at the corner, and the jitter bench measures the pump's charge
gains; all of these add work. Each bench's CPU a corner, from its cpu_s figure:

| Bench | CPU a corner, e147932 (s) | CPU a corner, 7235092 (s) | CPU a corner, aaf1a20 (s) | What changed |
|---|---|---|---|---|
| vco | 610 to 653 | 746 to 816 | 827 to 912 | the extraction; the comparators' sweep (about 2 s) |
| model | 909 to 1069 | 961 to 1180 | 1025 to 1224 | the extraction |
| loop | 860 to 1001 | 905 to 1092 | 979 to 1185 | the extraction |
| jitter | 471 to 523 | 598 to 640 | 627 to 691 | the extraction; the comparators' sweep and the pump's charge runs (about 21 s); the loop at three points on 161 offsets (under 1 s) |
| ripple | 395 to 446 | 436 to 463 | 426 to 484 | the extraction |
| pump (30 samples) | 673 to 919 | 675 to 794 | 646 to 913 | the extraction; the bracketing and kick runs without a deck of their own and the locked run's grid fitted to its pulses (about 1 s a sample; doc/notes, the pump bench's cost, extraction round) |
| flow (no corner) | 375 | 350 | 415 | none |

The run of aaf1a20 differs from that of 7235092 only in the slow corner's preset code; at tt and fast, where the
decks are the same, its figures read 3 to 15% higher; the cause was not looked for (the second round saw the
same decks' CPU move by up to half with the machine's load).

The CI run of commit 7235092 (`.ci/run` on a clean clone with an empty HOME, 2026-12-24, 8 cores) was stopped
after its spec check (2520 s of wall time for the spec check against 2676 s in the CI run of 2f543a1), while its
faults ran, once model_agreement had failed at slow (doc/notes, the bank's extraction in the loop); its per-bench
figures above are complete.

The pump bench's settings were each held to a bound at tt, slow and fast, sample by sample (static phase error
0.0014 ps against 0.01, spur 0.0024 dB against 0.05, kick ratio 0.0005% against 1%, overlap 0.001 ps against 0.2;
run folders pumpcost_base and pumpcost_new). Its two gain runs, two thirds of a sample, were tried shorter, with
one start, without a reset, with KLU and without the first Newton attempt: each moved the spur by 0.05 to 0.2 dB
a sample, over its bound, and none was taken. No other bench's settings changed in this round.

The CI run of commit aaf1a20 (`.ci/run` on a clean clone with an empty HOME, 2026-12-24, 8 cores) took 74 min 6 s of
wall time and 317 minutes of CPU (309 user, 9 system), against 281 minutes for e147932 on the schematic, and
ended SIGNOFF PASS for the bank and SIGNOFF FAIL (its faults check; spec OPEN) for the pll. The budget of 200 minutes is still missed, and ci_time
stays in signoff/pending. This is the third recorded round; what is left is the same as after the second: the
model bench's tuning run at the loop's codes, three times more in filter_zero_short's reruns, the loop bench's run
in lock and the pump's gain runs, now each on the extraction.

## Fourth round: shorter start-ups and other solvers, none taken

Most of CI's CPU is the oscillator level's transient: about 2.4 s of CPU a simulated nanosecond on one idle core
(the model bench's two tuning decks of the CI run of aaf1a20 at tt, run again alone with /usr/bin/time on
2026-12-25: 624 s for the 255 ns run at the loop's codes and 181 s for the 80 ns far band's run), with 3.6 Newton
iterations a time point, four fifths of it in the devices' load (the bank's extraction alone holds 133 MOS devices).
So a cheaper bench needs fewer simulated nanoseconds or fewer steps for the same figure. Three routes were tried
against the decks of that CI run (scratch folders osc_CORNER_hold_20_kick and osc_CORNER_started, from a scratch script that calls
bench.oscillator on that run's netlists, 2026-12-25):

| Route | What moved | Bound | Saving if taken | Taken |
|---|---|---|---|---|
| Start-up bypass held 20 ns instead of 50, the first point 10 ns after it, a 0.1 pC start kick | every tuning reading 1.8 to 3.8 MHz low at tt and 0.8 to 2.0 MHz at slow; segmented gain over the window +13% at tt (29.14 against 25.73 MHz/V) and +6% at slow | 0.1 MHz a reading, 1% on the gain | 30 ns of every settled run and of the run in lock's lead-in, about 1600 s of CI's CPU | no |
| Neighbouring bands from runs at the operating point (bench.oscillator.started), as tried in the third round | bit-0 band step 29.64 against 32.04 MHz settled at tt (-7.5%), the other neighbour -1.1%; at slow +1.1% and +0.8%; the loop's own band read 6.5 MHz low at tt | 0.5% of the band step | 140 ns of each model bench run, about 2000 s | no |
| KLU, or reltol 2e-3, on 15 ns of the tuning deck and of the run in lock's deck at tt | CPU 35.3 and 33.8 s against 38.9 s (tuning deck), 53.7 and 53.6 s against 58.6 s (run in lock); the figures were not rerun, since KLU on the tuning run had moved the window's end gain by 1.6% in the third round | 1% on the gain | 8 to 13% of each bench | no |

The start-up result says more than the cost: the oscillator's frequency after the bypass opens depends on how
long the bypass was held, by MHz, because its filtered bias nodes settle over hundreds of nanoseconds
(oscillator_drift in signoff/pending). Every settled run therefore keeps its 50 ns hold and its 15 to 60 ns
dwells, and the benches cannot be shortened without moving their figures until the core and its bias settle
faster; that belongs to the oscillator core's redesign (design review, LR-3 and LR-15). ci_time stays in
signoff/pending with the figure of the CI run of commit 97f6ed8 (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-25): 69 min 44 s of wall time and 306 minutes of CPU (299 user, 7 system), with one ngspice process of other
work beside it for about half of that time. Its benches took 789 to 877 s of CPU a corner (vco), 1040 to 1275
(model), 873 to 1066 (loop), 634 to 789 (pump, 30 samples), 637 to 678 (jitter), 504 to 514 (ripple) and 368
(flow), and filter_zero_short's model reruns 810 to 1026 s a corner, on the same decks as the run of aaf1a20.

The CI run of commit 9801d0b (the same decks, with nothing else on the machine, 2026-12-25) took 60 min 52 s of
wall time and 282 minutes of CPU (275 user, 8 system): 729 to 802 s a corner (vco), 955 to 1134 (model), 792 to 948
(loop), 580 to 747 (pump, 30 samples), 569 to 614 (jitter), 443 to 464 (ripple), 347 (flow), and 758 to 973 s a
corner for filter_zero_short's model reruns. The 24 minutes against the run of 97f6ed8 come from the machine, not
the decks, so the same CI varies by about a tenth with what runs beside it.

## On the regulated core

The CI run of commit 48eed07 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-25, with one
single-thread scratch run of the jitter bench beside it for about 20 of its 69 minutes) took 69 min 3 s of wall
time and 315 minutes of CPU (307 user, 8 system), against 282 for 9801d0b on the tail-fed core. Each bench's cpu_s:

| Bench | CPU a corner, 9801d0b (s) | CPU a corner, 48eed07 (s) |
|---|---|---|
| vco | 729 to 802 | 809 to 898 |
| model | 955 to 1134 | 1113 to 1227 |
| loop | 792 to 948 | 886 to 1016 |
| jitter | 569 to 614 | 740 to 784 (kicks 8 cycles apart instead of 5) |
| ripple | 443 to 464 | 455 to 526 |
| pump (30 samples a corner) | 580 to 747 | 2206 over the 90 samples, about 25 a sample |
| flow (no corner) | 347 | 342 |
| filter_zero_short's model reruns | 758 to 973 | 937 to 971 |

The spec check took 2661 s of wall time and the faults 1448 s. The oscillator level costs more a step on the
regulated core: the first three cases of a vco band-end deck at slow-cold, once with the core of commit 2e21166 and
once with the regulated core in the same deck (scratch decks cmp_old and cmp_new, 2026-12-25, ngspice's rusage),
took 2781 time points and 11 113 iterations in 50.8 s against 3199 and 12 384 in 64.6 s: 15% more time points
and 14% more CPU an iteration, 27% in all. The core's netlist grows from 17 elements to 28 with the regulator, beside the
bank's extraction of 343 devices and 698 capacitors, and the core's larger swing shortens the steps. No cheaper setting was tried in this round;
ci_time stays in signoff/pending with this run's figures.

The CI run of commit deb0bb4 (the same circuits and benches; only documents changed since 48eed07; a clean clone
with an empty HOME, 8 cores, 2026-12-25, nothing beside it) took 75 min 20 s of wall time and 347 minutes of CPU
(341 user, 6 system). Every bench was dearer: vco 814 to 898 s a corner, model 1173 to 1319, loop 994 to 1157,
jitter 740 to 796, ripple 518 to 573, pump 2481 s over its 90 samples, flow 371, and filter_zero_short's model
reruns 1139 to 1193 s a corner; the spec check took 2758 s and the faults 1720 s. The same decks on the same
machine thus vary by 5 to 23% a bench in CPU from run to run, so a cost figure names its run and a saving smaller
than that needs two runs to show.

## Fifth round: over the CI system's 120 minutes

The CI system's run of commit ce3143b gave no verdict within its 120 minutes: its spec check took 6920 s, and the
jitter bench at tt ran past its 40-minute time-out. On a clean clone here (`.ci/run` with an empty HOME, 8 cores,
2026-12-26, stopped after the spec check) the same spec check took 6226 s, and every bench took 2.0 to 2.4 times
the CPU of the same decks in the CI run of deb0bb4: vco 1758 to 1964 s a corner, model 2885 to 3174, loop 2453 to
2837, jitter 1540 to 1642, ripple 998 to 1064, the pump 4510 s over its 90 samples and the flow 1064. The model
bench's cold starts and restart deck of ce3143b add only a part of that (about 800 s a corner at this speed). One
pump sample's oscillator deck alone took 35.4 s of CPU, and 56 to 58 s with seven more samples beside it (scratch
folders speed1 and pumpspeed, 2026-12-26). The faults would have rerun the model bench at three corners after the
spec check, about 50 minutes more.

signoff starts the benches in the order of the specification's rows, eight at a time, so the three loop benches
started 56 minutes into the spec check, once the vco, model, jitter, ripple and pump runs before them had left
their slots, and took 45 minutes more, the last 35 of them with three or four cores busy. Their run in lock
(1520 s of CPU at tt) cannot start before the settling run that gives its state. So this round shortens the wall
time of each bench before them without new start-ups, and leaves the decks as they were:

| Change | Check | Figures | Wall time | Taken |
|---|---|---|---|---|
| vco: four decks side by side instead of two (each case is a run of its own from its operating point) | v2_vco at tt | tuning_low 5.52744 GHz, band_overlap 68.781%, kvco 23.891 MHz/V, as in the CI run of ce3143b | 14 min against 26 | yes |
| pump: the two gain runs in decks of their own, beside the detector and pump decks | v2_pump at tt, 30 samples | static_phase_error 15.07458 ps and reference_spur -82.3726 dBc, as before (pumpspeed) | 62.5 s of CPU a sample against 69.5, eight at once | yes |
| model and loop: the oscillator's runs beside the other block decks and the restart deck; model: its 255 ns run split in two (the window and the next segment count; fallback and the band next in bit 0), one start-up more; the cold starts four at a time, the relock cases first | v_model at tt, v_model_slow at slow | the window's points as before; fallback 0.5 to 0.6 MHz higher at slow, read about 100 ns earlier after the bypass; lock_time 16.39 us at slow (16.43), ladder_lock_time 14.67 (16.43: ladder7 now locks on band 31 with four segments at 11.20 us), relock_time 10.07 (10.07); at tt, with the band next in bit 0 in a run of its own (next row), 14.66, 14.66 and 11.82 us (14.66, 14.66 and 11.81) | 28 min against 49 at slow | yes |
| model: the band next in bit 0 in a run of its own from the operating point | v_model at tt | 6.03213 GHz against 6.03461 after the step of bit 0 | | no: 2.5 MHz lower, so it keeps its step |
| jitter: the loop's block decks beside the oscillator part | v_jitter at tt | | about 3.5 min less | yes |
| jitter: each tuning point in a run of its own | v_jitter at tt | gain 23.40 against 23.19 MHz/V | 29 min | no: each run has its own 60 ns start-up, so the bench took 2817 s of CPU against 1641, while the machine is full |
| loop: each tuning point in a run of its own | v_loop at tt, v3_loop_slow at slow | gain 22.93 against 22.58 MHz/V at tt | | no: in the CI run of 4027680 the machine was still full when the loop benches started (below) |
| filter_zero_short only with `signoff run --release` | | | about 50 min less after the spec check | yes (signoff/pending, fault_filter_zero_short) |

The vco and jitter benches may now take 60 minutes. The scratch runs ran four or five benches at once, so their
wall and CPU times are those of that load and not CI's.

The CI run of commit 7bfb15e (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-26, with one scratch
run of the loop bench at slow beside its last 40 minutes) ended SIGNOFF PASS for the bank and the pll (spec 26 of
26 items in 5914 s, faults 2 of 2 in 154 s, filter_zero_short planted only at a release) in 102 min 24 s of wall
time and 616 minutes of CPU (606 user, 10 system). A corner took 1683 to 1846 s of CPU in the vco bench, 3162 to
3471 in the model, 1857 to 2289 in the loop, 1490 to 1581 in the jitter and 991 to 1138 in the ripple; the pump
took 5310 s over its 90 samples and the flow 752. The machine was full until the loop benches started, 59 minutes
into the spec check, and had three to five benches on its eight cores for the 40 minutes that they took. The
loop bench's three tuning points were then run side by side, which took its tuning from 14 minutes to 9 in a
scratch run with cores to spare (v3_loop_slow, at about 600 s more CPU; phase_error_ps 10.209 at slow against
10.191, model_error_pct 8.19 against 8.25). The CI run of commit 4027680, which has it, ended SIGNOFF PASS in
106 min 5 s and 685 minutes of CPU (675 user, 10 system); its spec check took 6216 s against 5914 and ended 26 of 26: the loop benches started 60.5 minutes in, while the pump's last samples,
the logic and the flow still filled the machine, and reached their run in lock 19 minutes later against 17, so
the extra start-ups only cost CPU there, and the loop bench is back to one tuning run. ci_time stays in signoff/pending: CI still needs about 600
minutes of CPU at this machine's speed, against 200.
