# Jitter bench: the loop at both ends of the comparator window

Design review, LR-11: the jitter bench took the pump's gain from the raw pump table, without the charge gains
that the model bench applies, evaluated the loop only at the vctrl of 6 GHz, and integrated the jitter on the 13
offsets of its noise runs (three a decade). The review's recomputation at fast gave 1.179 ps as printed and about
1.40 ps at vc_hi's trip with the gains and a fine grid, a margin of about 0.1 ps to the 1.5 ps limit, not 0.32.

## What changed

- The bench measures the comparators with the model bench's sweep and takes the outer window, from vc_lo's trip
  on a falling vctrl to vc_hi's on a rising one: the farthest the loop rests at either end before a tracking step.
  Its three tuning points are the window's two ends and 0.6 V (before: 0.45, 0.6 and 0.75 V), so the oscillator's
  gain at each end is measured, not extrapolated; the vctrl of 6 GHz is sought inside that window.
- Icp is formed as the model bench forms it: the table's up and down currents, each scaled by its pulse's charge
  gain around the balance (measured in segmented mode, used in both modes). Fallback keeps its lagged share of the
  oscillator's gain behind the segment lines' pole, as before.
- The loop is evaluated at the vctrl of 6 GHz and at both ends of the window. rj_ps is the larger of the two ends;
  bench.log gives all three values and names the end. pn_1mhz_dbc, oscillator_pn_1mhz_dbc, bandwidth_mhz,
  the lines by source and phase_noise.txt are that end's.
- The noise runs keep their 13 offsets. Each source's density where it enters the loop (the free-running
  oscillator's phase noise, the pump's gated current, the voltage at vctrl, the edges' timing) is taken as a power
  law between them onto 40 points a decade (161 points), and the loop's transfers at each point are applied there
  before the integral. phase_noise.txt has those 161 rows.

Not done: the oscillator's own noise (its impulse sensitivity and frozen points) and the loop sources' densities
are those at the vctrl of 6 GHz at every point; only the loop's transfer, with its Icp and Kvco, moves to each end.
The bench says so in bench.log. At an end the oscillator runs at another vctrl, which no noise run takes.

## Run at tt

`signoff sim signoff/pll.toml jitter --corner tt -j 1`, scratch run folder jit_tt, 2026-12-24, on the working tree
of commit be23ba6 with the bank simulated from its extraction and the preset codes band 12 with 3 segments (both
not yet committed then). Window 0.4158 to 0.7847 V (vc_lo 0.4158 to 0.4247 V, vc_hi 0.7758 to 0.7847 V); charge
gains up 1.039, down 0.937.

| Point | vctrl | Icp (table) | Kvco | Bandwidth | Margin | rj |
|---|---|---|---|---|---|---|
| 6 GHz | 0.5707 V | 423.6 uA (428.7) | 25.27 MHz/V | 2.288 MHz | 63.3 deg | 0.918 ps |
| low end | 0.4158 V | 412.9 uA (417.9) | 26.58 MHz/V | 2.344 MHz | 63.5 deg | 0.902 ps |
| high end | 0.7847 V | 428.1 uA (433.3) | 23.45 MHz/V | 2.151 MHz | 63.0 deg | 0.961 ps |

Printed (the high end): rj_ps 0.9615, pn_1mhz_dbc -94.74, oscillator_pn_1mhz_dbc -92.37, bandwidth_mhz 2.151,
cpu_s 488. Largest lines: tail 797 fs, divider 361 fs, bias 353 fs, varactor bias 100 fs, core pair 93 fs,
detector 83 fs, pump 82 fs. The high end has the least Kvco and bandwidth, so the oscillator's noise is held
off least there.

The high end's locked spectrum from phase_noise.txt, taken back onto the 13 offsets and integrated there, gives
0.935 ps against 0.961 ps on the fine grid: at tt the coarse grid read 2.7% low. The charge gains take 1.2% off
Icp at tt (5.2 uA at the high end).

## CPU

488 s at tt, of which 176 s are the bench's own decks (139 s the two sensitivity runs). The decks that this change
adds are the pump's charge runs, 19.4 s, and the comparators' sweep, 1.8 s (each run again alone from the run
folder); the loop on the fine grid at three points takes well under a second.

Not run: slow, fast and the fallback mode. The review's case is fast, where the margin is smallest.
