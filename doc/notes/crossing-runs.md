# Crossing runs of the oscillator and pump benches

`make crossings` runs the vco and pump benches, without mismatch, at two crossings outside the locked corners:
slow-cold (ss, 1.14 V, -40 C, worst-case passives, coil Q 10) and fast-hot at the low supply (ff, 1.14 V,
125 C, best-case passives, coil Q 12). The figures below are from `signoff sim` runs of those commands on the
netlists of commit 1b80b7e, on 2026-12-22 (the two benches were started separately, with the same settings).

| Figure | slow-cold | fast-hot, 1.14 V |
|---|---|---|
| fmin / fmax (GHz) | 5.409 / 6.879 | 5.450 / 6.556 |
| Band overlap (%) | 40.2 | 95.9 |
| vctrl of peak gain (V) | 0.352 | 0.595 |
| Code overlap in the window | 1.42 | 1.43 |
| Kvco at 0.6 V, segmented / fallback (MHz/V) | 31.3 / 203 | 33.1 / 254 |
| Divider input range (GHz) | up to 7.5 (1.0 the grid's bottom) | 1.1 to 12.3 |
| Icp·R (V) | 11.02 | 12.55 |
| Static phase error, no mismatch (ps) | +2.99 | -5.40 |
| Detector overlap (ps) | 215 | 160 |
| Reference spur (dBc) | -72.6 | -81.1 |

Every specification row that these benches feed holds at both crossings. Two budgets of the plan do not:
- The oscillator's gain peaks at 0.35 V at slow-cold, outside 0.5 to 0.7 V, as found before (see the note on
  the gain peak). Not mended.
- Icp·R at slow-cold is 11.02 V, 13% under typical's 12.72 V, against the plan's ±7%. The pump current there
  is 341 uA and the filter resistor 32.3 kOhm. Not mended; the loop model will show what it does to the
  bandwidth.

The pump bench's oscillator gain run uses the corner's preset codes of the loop bench, which belong to slow and
fast; at fast-hot they put the oscillator at 6.094 GHz, so its gain there is taken 94 MHz above 6 GHz.
