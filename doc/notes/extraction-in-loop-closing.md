# Every row on the extracted bank: the closing run

Every bench with vco_bank among its cells now simulates the bank's joined extraction, each loop figure is taken at
the worst point of the comparator window measured at its corner (design review, LR-9, LR-11 and LR-12), and the
loop is re-centred on the extracted gain (LR-18). The closing run is the CI run of commit 97f6ed8 (`.ci/run` on a
clean clone with an empty HOME, 8 cores, 2026-12-25). It took 69 min 44 s of wall time and 306 minutes of CPU (299
user, 7 system), and ended SIGNOFF PASS for the bank and SIGNOFF OPEN for the pll, whose spec check met 23 of its
24 items in 2733 s and whose faults check caught all three planted faults in 1420 s. One ngspice process of other
work ran beside it for about half of its time.

## Every row's worst figure

"Before" is the CI run of commit e147932, the last on the bank's schematic with its wire loads, a fixed 0.42 to
0.78 V window and the old pump and filter; "after" is the CI run of commit 97f6ed8. Each is the worst over tt, slow
and fast, with its corner.

| Row | Limit | Before | After | Moved by | Why it moved |
|---|---|---|---|---|---|
| tuning_low | at most 5.85 GHz | 5.632 (tt) | 5.667 (tt) | +35 MHz | extraction: lighter varactors |
| tuning_high | at least 6.15 GHz | 6.361 (fast) | 6.454 (fast) | +93 MHz | extraction |
| band_overlap | at least 30% | 84.4 (slow) | 52.5 (slow) | -31.9 points | extraction, and the vco bench's inner window (LR-12) |
| loop_bandwidth | 2 to 4 MHz | 2.145 (fast) | 2.312 (fast) | +8% | extraction and window took it to 1.793 MHz (model_pex), the re-centring back up |
| phase_margin | at least 55 deg | 60.26 (fast) | 61.38 (fast) | +1.1 deg | re-centring (58.08 at fast in model_pex) |
| fallback_bandwidth | 2 to 4 MHz | 2.180 (slow) | 2.530 (slow) | +16% | extraction took it to 1.756 MHz, the re-centring and the mode capacitor (LR-9) up |
| fallback_phase_margin | at least 55 deg | 56.08 (fast) | 61.46 (fast) | +5.4 deg | re-centring |
| lock_time | at most 20 us | 12.07 (tt) | 15.49 (fast) | +3.4 us | extraction: at fast the cold start takes a longer path through the bands (15.49 us already in model_pex, before the re-centring) |
| random_jitter | at most 1.5 ps | 1.171 (slow) | 1.327 (fast) | +0.16 ps | the worst end of the window (LR-11) and the wider bandwidth; not separated |
| phase_noise_1mhz (stretch) | at most -104 dBc/Hz | -92.82 (fast) | -90.93 (fast) | +1.9 dB | the worst end of the window |
| supply_jitter | at most 2 ps | 4.081 (fast) | 4.044 (fast) | -0.04 ps | extraction, within the bench's spread |
| fallback_supply_jitter (stretch) | at most 3 ps | 3.968 (fast) | 3.871 (fast) | -0.10 ps | extraction |
| static_phase_error | within 25 ps | 17.35 (slow) | 18.43 (slow) | +1.1 ps | the re-centred pump (640 uA) and filter |
| reference_spur | at most -42 dBc | -77.61 (slow) | -80.03 (slow) | -2.4 dB | the re-centred pump and filter |
| lock_typical | at most 25 ps | 6.03 (tt) | 6.72 (tt) | +0.69 ps | the release step of the run in lock follows the settling run (design review, LR-16) |
| lock_corners | at most 25 ps | 11.38 (slow) | 9.64 (slow) | -1.7 ps | as lock_typical |
| model_agreement | at most 20% | 13.16 (slow) | 8.99 (slow) | -4.2 points | the slow preset of 6 segments (doc/notes, the bank's extraction in the loop) |
| power | at most 36 mW | 14.55 (tt) | 14.95 (tt) | +0.40 mW | the larger pump |
| logic and flow rows | | | | none | unchanged |

Every row is met but supply_jitter (pending, the oscillator core's tail, design review LR-3) and the two stretch
rows. The figures of 97f6ed8 equal those of the CI run of aaf1a20 to the printed digits, because the two commits
differ only in the planted pump fault's patch, documents and the jitter bench's sharing of the pump's charge gains
with the model bench, which gives the same numbers.

## Faults and the bank

filter_zero_short, the planted fault that moves a model row, took loop_bandwidth to 1.515 to 1.712 MHz over the
three corners (1.515 at slow), with the model bench at 810 to 1026 s of CPU a corner. pump_source_fingers, whose
patch was redrawn for the re-centred pump after the CI run of aaf1a20, now applies and fails `make pump-match`
('pump mismatch outside the 4% budget'), and band_search_sense fails `make band-search`. The bank's own fault,
bank_unequal_bit, was caught by its LVS (XCBN3's area 135.8 in the schematic against 118.82 in the layout), and the
bank ended SIGNOFF PASS with bank_q 31.18 at slow on its extraction.

## What stays open

The crossings' model runs on the extracted bank are in doc/notes, the loop re-centred on the extracted gain (run
folder model_rc4): fast_hot's segmented bandwidth is 2.134 MHz at the window's high end, under the re-centring's
own 2.2 MHz target, fast_worst_passives reads 4.104 MHz over the row's 4 MHz, and slow_cold has no loop figure
because the tuning fit misses one point; each is in signoff/pending with its figure. The segmented bandwidth's
spread over corners and crossings (2.13 to 4.10 MHz) needs a pump bias that tracks the filter resistor, which is not
built. CI's CPU is still over its 200 minutes after a fourth round that took nothing (doc/notes, CI's cost), and
ci_time stays in signoff/pending.
