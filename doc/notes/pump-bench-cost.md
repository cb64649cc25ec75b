# Pump bench: cost of a run, and the loads on vctrl

The pump bench runs once for each of 30 mismatch samples at each corner, and a run cost about 270 s of CPU, most
of it the settled oscillator run for the gain. CI could not finish inside its time with it (doc/notes, CI over its
time). The bench now costs about 26 s of CPU a run with the same figures. The gain runs are in their own note
(doc/notes, the pump bench's gain runs). This note covers the lock and kick decks and the loads on vctrl.

## Lock and kick decks

| Change | Reason |
|---|---|
| The lock's quantity is the pump's net charge per reference cycle, integrated from a 0 V source in series with the pump's output, in place of the filter's zero-node step per cycle | the charge settles by the fourth cycle, where the zero node takes three times as long because C2 shares its charge with C1 through R, so 4 cycles serve in place of 8 |
| The locked run takes breakpoints every 10 ps from 100 ps before each reference edge to 700 ps after it, and steps of up to 50 ps elsewhere, in place of a 5 ps limit throughout | the charge depends on the steps through the pulses, which the limit and not the truncation error sets; at 5 ps it reads 0.017 fC (0.04 ps) off a 2 ps run, with the grid 0.004 fC, at 1953 time points against about 4700 |
| The two bracketing runs take 2 cycles at 50 ps with trtol 1 | they only estimate the balance, within about 0.1 ps |
| The overlap is timed between interpolated crossings | it was counted in whole time steps, so at 5 ps it read 165 or 170 ps |
| The kick comes at 10 ns in place of 20 ns, at steps of up to 100 ps in place of 10 ps | the ratios move by under 0.2% |
| Every operating point takes source stepping (gminsteps 0) | Newton from zero fails on these decks, and dynamic gmin stepping took 400 to 800 iterations against about 200 |

Runs at tt without mismatch, 2026-12-22. The old bench is commit c719e30 (build/signoff/base_tt). The new bench is
the working tree of commit 7ecce76 with its loads on vctrl taken off again for the comparison, that is the kick
deck's 122 fF and no comparators in the lock deck as before (build/signoff/noloads8_tt). The reference is the
lock deck at a 2 ps limit over 8 cycles at -0.5 ps (build/scratch/lock_tt, l_2p), where the charge settles at
+0.0005 fC.

| Figure | Old bench | New bench | Reference |
|---|---|---|---|
| icp_r_v | 12.739 | 12.739 | |
| static_phase_error_ps | -0.393 | -0.480 | -0.50 |
| overlap_ps | 170 (166.77 with interpolated crossings on the same run) | 166.65 | 166.56 |
| kick_decay_ratio | 18.474 | 18.440 | |
| ripple at 187.5 MHz (uV) | 970.22 | 970.64 | 967.93 |
| spur_dbc | -81.007 | -82.400 | |
| CPU of the run (s) | 266.5 | 25.5 | |

The static phase error moves by 0.087 ps, towards the reference, since the old bench's zero node had not settled.
The overlap moves by 2.0%, all of it the counting in whole steps. The spur moves only through the gain. The CPU
times were read with the machine carrying 15 to 20 other runs.

## Loads on vctrl (design review, LR-5)

The lock deck left the oscillator's and the window comparators' loads off vctrl, and the kick deck stood in for
the comparators with 43 fF. Both decks now carry the real vcomp cell on vctrl and the oscillator's 79 fF in
segmented mode (379 fF in fallback). The transistor oscillator itself cannot run in these decks at their cost.

Runs at tt without mismatch on commit 7ecce76 (build/signoff/new8_tt), against the same bench without the loads
(build/signoff/noloads8_tt) and a 2 ps, 8-cycle lock run with the loads at +0.1 ps (build/scratch/reference,
with_loads), where the charge settles at +0.007 fC.

| Figure | Without the loads | With the loads | Reference with the loads |
|---|---|---|---|
| static_phase_error_ps | -0.480 | +0.100 | +0.083 |
| overlap_ps | 166.65 | 166.15 | 166.03 |
| kick_decay_ratio | 18.44 | 19.68 | |
| ripple at 187.5 MHz (uV) | 970.6 | 793.7 | 790.1 |
| spur_dbc | -82.40 | -84.15 | |

The loads add about 85 fF on vctrl, so the ripple falls by 18% and the spur by 1.7 dB. The smaller excursion of
vctrl during each pulse also moves the pump's balance by 0.58 ps.

## Slow and fast

Runs without mismatch, 2026-12-22: the old bench at commit c719e30 (build/signoff/old_slow and old_fast, run from
a second checkout of that commit) and the new bench at commit 7ecce76 (build/signoff/final_slow and final_fast).
The new figures carry the loads on vctrl and the short gain runs as well as the cheaper decks.

| Figure | Slow, old | Slow, new | Fast, old | Fast, new |
|---|---|---|---|---|
| icp_r_v | 11.743 | 11.743 | 13.980 | 13.980 |
| static_phase_error_ps | -0.431 | +0.204 | -2.422 | -2.081 |
| overlap_ps | 235 | 232.72 | 125 | 124.46 |
| kick_decay_ratio | 18.06 | 18.97 | 20.35 | 22.14 |
| ripple at 187.5 MHz (uV) | 1208.2 | 911.1 | 775.0 | 645.8 |
| gain (MHz/V) | 34.85 | 31.99 | 27.36 | 26.17 |
| spur_dbc | -78.99 | -82.19 | -84.95 | -86.92 |
| CPU of the run (s) | 311.8 | 28.8 | 349.2 | 34.1 |

## Cost of a run

File times of the run folders, on a machine carrying 15 to 20 other runs; build/signoff/base_tt for the old bench
and build/signoff/new8_tt for the new one. Seconds of CPU, each deck on one core.

| Deck | Old bench | New bench |
|---|---|---|
| pump current | 1 | 1 |
| bracketing runs | 13 | 4 |
| locked run | 13 | 5 |
| kick runs | 23 | 4 |
| gain runs | 215 | 13 |
| whole run, with Python | 266.5 | 26.7 |
