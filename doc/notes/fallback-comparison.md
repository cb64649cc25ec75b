# Segmented and fallback modes side by side

The pump, jitter and model benches each have a fallback option (`--fallback`), registered in signoff/pll.toml as
pump_fallback, jitter_fallback and model_fallback. No row reads them, so CI leaves them out; `make fallback` runs
them at tt, slow and fast without mismatch. The vco, model and ripple benches print both modes in their own
runs. The runs quoted here:

- **fallback**: `make fallback` on commit d5f1463, 2026-12-23, folder build/signoff/fallback (a corner: the pump
  bench under a minute of wall time, the jitter bench 668 to 724 s of CPU, the model bench 1078 to 1215 s).
- **nominal**: the segmented pump bench without mismatch on the same commit and day,
  `signoff sim signoff/pll.toml pump --corner tt,slow,fast --samples 0`, folder build/signoff/segmented_nominal,
  so that the reference spur and the static phase error are compared on the same nominal circuit.
- **CI**: the sign-off runs of the CI run of commit 9e09b74 (2026-12-23), for the vco, ripple, jitter and model
  benches in segmented mode and the figures those benches print for fallback.

| Figure | Mode | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Bandwidth (MHz) | fallback | 2.235 | 2.206 | 2.182 | fallback (model) |
| Phase margin (deg) | fallback | 59.3 | 61.6 | 56.1 | fallback (model) |
| Bandwidth (MHz) | segmented | 2.520 | 2.585 | 2.165 | fallback (model, its segmented equations) |
| Phase margin (deg) | segmented | 63.6 | 64.6 | 60.4 | fallback (model, its segmented equations) |
| Lock time from power-up, worst of five cold starts (us) | fallback | 10.48 | 10.51 | 10.50 | fallback (model) |
| Random jitter, 10 kHz to 100 MHz, estimate (ps) | fallback | 0.941 | 1.234 | 1.236 | fallback (jitter) |
| Phase noise at 1 MHz, locked, estimate (dBc/Hz) | fallback | -94.8 | -97.7 | -91.3 | fallback (jitter) |
| Reference spur, no mismatch (dBc) | fallback | -66.8 | -64.4 | -69.0 | fallback (pump) |
| Reference spur, no mismatch (dBc) | segmented | -84.3 | -82.8 | -86.7 | nominal (pump) |
| Static phase error, no mismatch (ps) | fallback | -10.9 | -4.9 | -23.1 | fallback (pump) |
| Static phase error, no mismatch (ps) | segmented | +0.10 | +0.20 | -2.07 | nominal (pump) |
| Icp·R (V) | fallback / segmented | 1.627 / 12.74 | 1.520 / 11.74 | 1.774 / 13.98 | fallback / nominal (pump) |
| Kick decay of the pump's equaliser over 10 ns | fallback / segmented | 4.6 / 19.6 | 4.0 / 18.9 | 6.6 / 22.0 | fallback / nominal (pump) |

The model's bandwidth and margin in both modes come from the same bench run, which solves the loop's equations in
each mode from the same block measurements, so the model_fallback run also repeats the segmented figures of the
model bench; they equal the CI run's to the printed digits (2.520, 2.585 and 2.165 MHz; 63.6, 64.6 and 60.4 deg).

What the comparison shows:

- **Bandwidth and margin.** Fallback keeps the bandwidth within 2.18 to 2.24 MHz over the corners, because the
  pump unit falls to an eighth as the gain rises about seven times. Its margin is 3 to 5 degrees under segmented
  mode's, because the larger gain moves the crossover closer to the filter's upper pole; at fast it is 56.1 deg
  against the specification's 55.
- **Lock time.** In fallback the cold start needs no segment search: 10.5 us at every corner against 11.3 to
  12.1 us in segmented mode, both under 20 us.
- **Reference spur.** The spur is 17 to 18 dB higher in fallback. The ripple on vctrl at 187.5 MHz is within 16% of segmented
  mode's (847 against 794 uV at tt, 1056 against 911 at slow, 664 against 648 at fast), but the gain that turns
  it into frequency is about seven times larger. It stays 22 dB or more inside the specification's -42 dBc.
- **Static phase error.** The pump at an eighth has the same absolute leakage and mirror offsets against a
  current eight times smaller, so the phase at which its charge balances moves from a fraction of a picosecond to
  -23.1 ps at fast, without mismatch. With the mismatch samples that the specification applies to segmented mode
  it would pass ±25 ps; fallback is not held to that row.
- **Random jitter.** In fallback at tt the core tail leads the estimate (722 fs rms), then the divider (362 fs),
  the bias (319 fs), the pump (279 fs) and the filter resistor (114 fs), from the jitter_fallback run's table by
  source; the segmented figures are the jitter bench's in the CI run.
- **Supply jitter.** The ripple bench prints both modes in the CI run: 2.81, 2.06 and 4.10 ps pp segmented at tt,
  slow and fast, against 2.70, 1.90 and 3.99 ps pp in fallback.

The fallback pump's equalising loop decays only 4.0 to 6.6 times in 10 ns against ten, as signoff/pending says
(pump_equaliser).
