# Oscillator: the frequency drifts about 11 MHz for over a microsecond after start-up

Found while checking the second review's segment-line case. A scratch deck of the oscillator level at typical
(band 16, five segments high, vctrl held at 0.6 V through 30 kOhm and 8 pF, the bias block, div_cml with
cml2cmos and outbuf on the tank, netlists of 2026-12-22 from commit 2c3fe2c) ran 900 ns, with segment 6 switched
to the high tap at 300 ns. Frequencies over 10 ns windows:

| time | 20 ns | 100 ns | 290 ns | 305 ns | 500 ns | 880 ns |
|---|---|---|---|---|---|---|
| GHz | 5.98698 | 5.99134 | 5.99608 | 6.00332 | 6.00490 | 6.00532 |

Before the step the oscillator rose 9.1 MHz in 270 ns, and after it another 2 MHz. Over the same time the
varactor gate bias (vgate) rose from 1.119 V to 1.136 V and was still moving at 880 ns, and the 0.75 V tap
fell 2 mV and recovered.

Cause: two filtered nodes are kicked when the oscillation starts and recover slowly. A second scratch run of
the same deck with no segment step saved every filtered node for 300 ns:

| node | 2 ns | 20 ns | 280 ns | 880 ns (first run) |
|---|---|---|---|---|
| varactor gate bias vgate (V) | 1.1245 | 1.1186 | 1.1270 | 1.1362 |
| replica output vrep, the filter's source (V) | 1.1373 | 1.1360 | 1.1369 | |
| vco_core tail gate tg (V) | 0.6411 | 0.6417 | 0.6469 | |
| vco_core tail node vt (V) | 1.0137 | 1.0116 | 0.9991 | |

The bias block's outputs (vref, ib_vco, ib_bank) did not move. vgate is pulled 19 mV below its source as the
swing builds up, which points at charge returned from the sixteen varactor gates through their bias resistors,
and it recovers with a time constant of 300 to 400 ns. The core's tail gate creeps up by 6 mV over the same time
and the tail node falls by 15 mV, so the tail current and the swing shrink as its gate filter settles. How the
11 MHz splits between the two was not measured.

Effects:
- The vco bench measures 1.4 to 3.2 ns after start-up, so it reads about 12 MHz low against a settled
  oscillator. Its band_at_6ghz and seg_at_6ghz carry that bias.
- The loop bench releases the detector 100 ns after start-up, so the loop tracks this drift while it settles.
  The 11 MHz accounts for most of the closed-loop offset of the earlier note on the loop locking 0.2 V low,
  which compared the loop with short open-loop runs.
- In the product, start-up and band search last more than 8 us, so the drift is over before the loop closes.
  The band search's first counts still see some of it, and the model's cold start must include it.

Not fixed yet. The way on is a start-up bypass of the gate-bias filter and of the core's tail gate filter, as
in the bias block, so that both settle within the start-up step, and then the benches' start-up times again.

The segment step itself moved the oscillator by 6.8 MHz within 5 ns, with no slew (design review, second
review SR-2).

The whole transistor loop shows it. `make loop-whole` at typical on the loop bench's preset codes (band 16,
7 segments, picked from the settling run's fit at 3 to 6 ns) ran 1.1 us in 3773 s of CPU (401815 steps,
9.4 ms a step) on commit a089935's netlists. The oscillator ran at 6.0106 GHz just before the release, 10.6 MHz
fast, vctrl ran down to 0.05 V, and the feedback slipped by about 7.5 ps a reference cycle to the end (-1277 ps
after 0.95 us): no lock. On those codes the settled oscillator is beyond the segment's reach, while the fit,
taken before the drift, puts 6 GHz at 0.506 V, where the settling run locks. The earlier whole-loop run on
band 16 with 5 segments, on which the fit cannot reach 6 GHz, locked at about 0.49 V. So until the drift is
fixed, the two runs and the whole loop need different codes, and the settling run does not stand for the whole
loop's acquisition.
