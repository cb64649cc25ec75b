# Pump bench: cost of a run, and the loads on vctrl

The pump bench runs once for each of 30 mismatch samples at each corner, and a run cost about 270 s of CPU, most
of it the settled oscillator run for the gain. CI could not finish inside its time with it (doc/notes, CI over its
time). The bench now costs 24 to 33 s of CPU a run with the same figures. The gain runs are in their own note
(doc/notes, the pump bench's gain runs). This note covers the lock and kick decks and the loads on vctrl.

## Lock and kick decks

| Change | Reason |
|---|---|
| The lock's quantity is the pump's net charge per reference cycle, integrated from a 0 V source in series with the pump's output, in place of the filter's zero-node step per cycle | the charge settles by the fourth cycle, where the zero node takes three times as long because C2 shares its charge with C1 through R, so 4 cycles serve in place of 8 |
| The locked run takes breakpoints every 10 ps from 100 ps before each reference edge to 700 ps after it, and steps of up to 50 ps elsewhere, in place of a 5 ps limit throughout | the charge depends on the steps through the pulses, which the limit and not the truncation error sets; at 5 ps it reads 0.017 fC (0.04 ps) off a 2 ps run, with the grid 0.004 fC, at 1953 time points against about 4700 |
| The two bracketing runs take 2 cycles at steps of up to 100 ps with trtol 1 | they only estimate the balance, within about 0.1 ps |
| The overlap is timed between interpolated crossings | it was counted in whole time steps, so at 5 ps it read 165 or 170 ps |
| The kick comes at 6 ns in place of 20 ns, at steps of up to 100 ps in place of 10 ps | the ratios move by under 0.3% |
| Every operating point takes source stepping (gminsteps 0) | Newton from zero fails on these decks, and dynamic gmin stepping took 400 to 800 iterations against about 200 |

Runs at tt without mismatch, 2026-12-22. The old bench is commit c719e30 (build/signoff/base_tt). The new bench is
commit 1b17d99 with its loads on vctrl taken off again for the comparison, that is the kick deck's 122 fF and no
comparators in the lock deck as before (build/signoff/noloads9_tt, from a copy of the tree in build/noloads_copy).
The reference is the lock deck at a 2 ps limit over 8 cycles at -0.5 ps (build/scratch/lock_tt, l_2p), where the
charge settles at +0.0005 fC.

| Figure | Old bench | New bench | Reference |
|---|---|---|---|
| icp_r_v | 12.739 | 12.739 | |
| static_phase_error_ps | -0.393 | -0.480 | -0.50 |
| overlap_ps | 170 (166.77 with interpolated crossings on the same run) | 166.65 | 166.56 |
| kick_decay_ratio | 18.474 | 18.433 | |
| ripple at 187.5 MHz (uV) | 970.22 | 970.64 | 967.93 |
| spur_dbc | -81.007 | -82.400 | |
| CPU of the run (s) | 266.5 | 24.4 | |

The static phase error moves by 0.087 ps, towards the reference, since the old bench's zero node had not settled.
The overlap moves by 2.0%, all of it the counting in whole steps. The spur moves only through the gain. The CPU
times were read with the machine carrying 15 to 20 other runs.

## Loads on vctrl (design review, LR-5)

The lock deck left the oscillator's and the window comparators' loads off vctrl, and the kick deck stood in for
the comparators with 43 fF. Both decks now carry the real vcomp cell on vctrl and the oscillator's 79 fF in
segmented mode (379 fF in fallback). The transistor oscillator itself cannot run in these decks at their cost.

Runs at tt without mismatch on commit 1b17d99 (build/signoff/new9_tt), against the same bench without the loads
(build/signoff/noloads9_tt) and a 2 ps, 8-cycle lock run with the loads at +0.1 ps (build/scratch/reference,
with_loads), where the charge settles at +0.007 fC.

| Figure | Without the loads | With the loads | Reference with the loads |
|---|---|---|---|
| static_phase_error_ps | -0.480 | +0.100 | +0.083 |
| overlap_ps | 166.65 | 166.15 | 166.03 |
| kick_decay_ratio | 18.43 | 19.67 | |
| ripple at 187.5 MHz (uV) | 970.6 | 793.7 | 790.1 |
| spur_dbc | -82.40 | -84.15 | |

The loads add about 85 fF on vctrl, so the ripple falls by 18% and the spur by 1.7 dB. The smaller excursion of
vctrl during each pulse also moves the pump's balance by 0.58 ps.

With mismatch, `signoff sim signoff/pll.toml pump --corner tt` with its 30 samples on two cores, 2026-12-22, on
commit 1b17d99 (build/signoff/final9_tt30) and on the same tree without the loads (build/signoff/noloads9_tt30),
against the old bench's run in the equaliser's work (doc/notes, ringing of the pump's equalising loop,
build/signoff/pump_tt of that work):

| Figure, 30 samples at tt | Old bench | New bench without the loads | New bench |
|---|---|---|---|
| icp_r_v | 12.471 to 13.020 | 12.471 to 13.020 | 12.471 to 13.020 |
| static_phase_error_ps, range | -8.30 to +6.75 | -8.39 to +6.61 | -9.65 to +10.60 |
| static_phase_error_ps, mean and 3 sigma | -10.19 to +9.15 | -10.23 to +9.00 | -13.44 to +13.95 |
| overlap_ps | 160 to 175 | 157.6 to 172.8 | 160.9 to 173.6 |
| kick_decay_ratio | 17.69 to 19.07 | 17.64 to 19.03 | 18.91 to 21.02 |
| spur_dbc | -86.11 to -79.18 | -87.05 to -80.15 | -88.33 to -80.73 |
| CPU of the 30 runs (s) | | 885 | 972 |
| wall time on two cores (s) | | 453 | 496 |

Without the loads the new bench gives the old spread. With them the static phase error's sigma grows from 3.2 to
4.6 ps, and its 3 sigma of 13.9 ps stays inside the 25 ps limit. The cause of the larger spread was not looked
into. The loads cost about 3 s of CPU a run.

## Slow and fast

Runs without mismatch, 2026-12-22: the old bench at commit c719e30 (build/signoff/old_slow and old_fast, run from
a second checkout of that commit) and the new bench at commit 1b17d99 (build/signoff/final9_slow and final9_fast).
The new figures carry the loads on vctrl and the short gain runs as well as the cheaper decks.

| Figure | Slow, old | Slow, new | Fast, old | Fast, new |
|---|---|---|---|---|
| icp_r_v | 11.743 | 11.743 | 13.980 | 13.980 |
| static_phase_error_ps | -0.431 | +0.204 | -2.422 | -2.075 |
| overlap_ps | 235 | 232.72 | 125 | 124.52 |
| kick_decay_ratio | 18.06 | 18.97 | 20.35 | 22.13 |
| ripple at 187.5 MHz (uV) | 1208.2 | 911.1 | 775.0 | 647.5 |
| gain (MHz/V) | 34.85 | 31.99 | 27.36 | 26.17 |
| spur_dbc | -78.99 | -82.19 | -84.95 | -86.90 |
| CPU of the run (s) | 311.8 | 26.3 | 349.2 | 33.0 |

## Cost of a run

File times of the run folders, on a machine carrying 15 to 20 other runs; build/signoff/base_tt for the old bench
and build/signoff/new9_tt for the new one. Seconds of CPU, each deck on one core.

| Deck | Old bench | New bench |
|---|---|---|
| pump current | 1 | 1 |
| bracketing runs | 13 | 3.5 |
| locked run | 13 | 4.2 |
| kick runs | 23 | 4 |
| gain runs | 215 | 14.6 |
| whole run, with Python | 266.5 | 27.2 |

The same decks cost more at fast. There the oscillator runs take about 2.4 ms of matrix load a Newton iteration
against 1.6 ms at tt with the same number of iterations (an ngspice rusage of each corner's gain deck, run by hand
one after the other on the same core), and the whole run costs 33 s. The times above were all read on a loaded
machine, and no run on a quiet core was made.
