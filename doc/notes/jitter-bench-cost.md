# The jitter bench's cost

The jitter bench took 751 to 957 s of CPU a corner in the CI run of commit 9e09b74 (835 s at tt). Its own decks
were 475 s of that at tt, and of those the two impulse sensitivity runs (isf_reference and isf_kicked) were 424 s:
each ran 174 oscillator cycles at 200 steps a cycle. The rest is the settled tuning run at the loop's codes
through bench/oscillator.py (120 ns of transient), the model bench's block decks that the loop model needs, and
the noise and edge decks, which are cheap.

## What the bench runs now

The two sensitivity runs take 100 steps a cycle instead of 200, and the kicks come 5 cycles apart instead of 6,
so each run is 148 cycles long. Five cycles are the fewest that leave every kick four crossings of its own when
the next kick falls within its guard (10 ps) of a crossing. At 4 cycles the kick at phase 0.031 has three, and
kick_shifts refuses the run. The 16 differential and 8 common kicks, the doubled kick and its linearity check, the
18 cycles of lead-in, and the tuning run are unchanged.

## Settings tried

Each setting was run at tt on the netlists of commit 9e09b74's CI run (its header.spice and cells.spice), with the
bench's own code and the constants changed by a scratch wrapper (jvariant.py, isf.py), run folders under
scratch folder vcojit/scratch.

| Setting | Run | rj_ps | pn_1mhz_dbc | oscillator_pn_1mhz_dbc | bandwidth_mhz | Linearity | Sensitivity runs' CPU | Taken |
|---|---|---|---|---|---|---|---|---|
| before: 200 steps, kicks 6 cycles apart | CI, jitter/tt | 0.8153 | -96.331 | -92.450 | 2.599 | 0.9983 | 424 s (CI machine) | |
| kicks 5 cycles apart | jK5 | 0.8179 | -96.309 | -92.429 | 2.599 | 0.9906 | 234 s | yes |
| and 100 steps a cycle | jitter_tt (final) | 0.8164 | -96.315 | -92.435 | 2.599 | 0.9972 | 124 s | yes |
| 100 steps, kicks 6 apart | j100 | | | | | 0.9947 | 159 s | |
| 50 steps, kicks 6 apart | j50 | | | | | 0.943, refused | | no |
| tuning points of 15 ns after a 0.15 V lead-in, with the above | jitter_tt_tuning15 | 0.831 | -96.1 | -92.4 | 2.549 | 1.0096 | 124 s | no |
| tuning from three runs of 3 ns from the operating point (bench.oscillator.started) | j1 | | | | | | tuning 21 s | no |

At 100 steps a cycle the single kicks' phase shifts move by up to 0.28 mrad, against shifts of up to 7 mrad, and the
fitted sensitivity gives the same noise within 0.02 dB. At 50 steps the doubled kick reads 0.943 of twice the
single one, past the 5% the check allows. The tuning points of 15 ns read 0.3 to 0.4 MHz low, which moved vctrl for
6 GHz by 13 mV and the gain there by 2%, and the bandwidth with it, for 15 ns of a 120 ns run. The short runs from
the operating point read 4.8 MHz under the settled oscillator, and 6 GHz fell outside the window.

The bounds are 0.02 ps on rj_ps, 0.5 dB on either phase noise and 1% on bandwidth_mhz. The final bench moves rj_ps
by +0.001 ps, both phase noise figures by +0.015 dB and the bandwidth not at all at tt.

## Corners

Runs on commit 6f7399e, scratch folder vcojit/jitter_tt, jitter_slow and jitter_fast, one at a time,
against the CI run of 9e09b74. The CPU before is CI's cpu_s, the CPU after is cpu_s on this machine, which
carried six to eight other runs at the time.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| rj_ps | 0.8153 | 0.8164 | 1.1593 | 1.1614 | 1.1789 | 1.1966 |
| pn_1mhz_dbc | -96.331 | -96.315 | -99.504 | -99.484 | -91.633 | -91.499 |
| oscillator_pn_1mhz_dbc | -92.450 | -92.435 | -96.591 | -96.567 | -88.478 | -88.343 |
| bandwidth_mhz | 2.5990 | 2.5990 | 2.5811 | 2.5811 | 2.4197 | 2.4197 |
| linearity of the doubled kick | 0.9983 | 0.9972 | 0.9979 | 0.9893 | 0.9508 | 0.9880 |
| cpu_s | 835 | 412 | 751 | 437 | 957 | 471 |

At fast the phase noise moves by 0.13 dB and rj_ps by +0.018 ps, more than at tt and slow. The doubled kick there
read 0.951 of twice the single one at 200 steps, 1% inside the check's limit, and reads 0.988 at 100 steps, so at
fast the single kicks' readings themselves move with the step. Both stay inside the bounds.

Of the 412 s at tt, 157 s are the bench's own decks (124 s of them the two sensitivity runs) and about 255 s the
tuning run, the model bench's block decks and Python. The bench costs 410 to 470 s a corner against 750 to 960 s in
CI, under 450 s at tt and slow and 5% over it at fast on this machine. The tuning run is now the largest part, and
its 50 ns start-up hold and 20 ns points are those of bench/oscillator.py, which the model, loop and pump benches
share.
