# SG13G2 6 GHz forwarded-clock PLL

This is a 6.000 GHz integer-N charge-pump PLL for forwarding the clock of a die-to-die link on an IHP SG13G2
chiplet base die. It multiplies a 187.5 MHz reference by 32 and runs from sg13_lv devices at 1.2 V ±5% over
-40 to 125 C. The oscillator is an LC VCO with a 5-bit cap_cmim bank and eight MOS-varactor segments, seven of which
are parked at the ends of the control window while one follows the control voltage, so the gain in lock is about an
eighth of the full varactor's. Every analog block is a transistor-level xschem schematic on the kit's devices.

```
ref_in ─► refbuf ─┬──────────────► pfd ─ up/dn ─► cp ─► lpf ── vctrl ──┬─► vco_bank ─┐
                  │                 ▲              ▲                    │   vco_core ◄┤ coil (pi model)
                  └─► tspc_div2     │             bias ─► vcomp         │             ├─► outbuf ─► clk_out_p/n
                      clk_ctl       fb ◄─ refbuf ◄─ tspc_div2 ×4 ◄─ cml2cmos ◄─ div_cml ◄┘
                                    └─► tspc_div2 ─► cnt_clk (fvco/64)
```

## Results

Every figure below comes from the schematics (no layout is extracted yet) in sign-off run f956394: `signoff run
signoff/pll.toml` from a clean clone through `.ci/run` on 2026-12-21, at the typical (tt, 1.2 V, 27 C), slow
(ss, 1.14 V, 125 C, worst-case passives, coil Q 10) and fast (ff, 1.26 V, -40 C, best-case passives, coil Q 12)
corners. The verdict was SIGNOFF OPEN: everything that failed is in `signoff/pending`.

| Specification row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Lowest oscillator frequency (vco bench) | at most 5.85 GHz | 5.421 GHz | tt | met |
| Highest oscillator frequency (vco bench) | at least 6.15 GHz | 6.445 GHz | fast | met |
| Overlap of adjacent bands (vco bench) | at least 30% of a step | 43.2% | slow | met |
| Static phase error, 3 sigma of 30 samples (pump bench) | within ±25 ps | -13.3 ps | slow | met |
| Reference spur, 30 samples (pump bench) | at most -42 dBc | -79.9 dBc | slow | met |
| Lock on transistors, typical (loop bench) | at most 25 ps | 6.96 ps | tt | met |
| Lock on transistors, every corner (loop bench) | at most 25 ps | 29.3 ps | fast | open: not settled at fast |
| Power of the locked loop on transistors (loop bench) | at most 36 mW | 14.3 mW | tt | met |
| Bandwidth, phase margin, lock time, model agreement | | | | open: the loop model is not built |
| Random jitter, supply jitter | | | | open: the jitter and ripple benches are not built |
| Logic bench, reset test, slack, route violations | | | | open: the control logic is not built |

Figures that the benches print beside the rows, from the same run:

| Figure | tt | slow | fast |
|---|---|---|---|
| vctrl of peak oscillator gain (V) | 0.575 | 0.568 | 0.571 |
| Tracking sweep over one segment step in the window | 1.32 | 1.44 | 1.21 |
| Kvco at 0.6 V, segmented / fallback (MHz/V) | 31.7 / 237 | 32.9 / 236 | 30.7 / 244 |
| Band and segment count nearest 6 GHz at 0.6 V | 16, 6 | 16, 0 | 20, 4 |
| Highest divider input, div_cml and cml2cmos (GHz) | 11.4 | 9.1 | 9.5 |
| Detector up/down overlap over 30 samples (ps) | 155 to 175 | 220 to 240 | 115 to 130 |
| Icp·R over 30 samples (V) | 12.5 to 13.0 | 11.5 to 12.0 | 13.6 to 14.2 |
| Loop: phase error (ps) / power (mW) / CPU (s) | 6.96 / 14.3 / 947 | 3.64 / 12.5 / 708 | 29.3 / 16.8 / 977 |

The divider's lowest working input reads 1 GHz at every corner because that is the bottom of its search
grid. The loop runs used band 16 with 5 segments at tt, 16 with 0 at slow and 20 with 3 at fast; at fast the
loop started 13.5 MHz low and was still settling at the end of the run (vctrl 0.84 V).

![Lock transient at typical](doc/loop_lock_tt.png)

![Tuning curves at typical](doc/vco_tuning_tt.png)

Both plots come from the typical runs of sign-off run f956394 (`bench/plot_loop.py` and
`bench/plot_tuning.py` on their run folders).

## Quick start

Two commands, from a fresh clone on a machine with the kit and the EDA tools:

```
make loop    # netlists, then the whole transistor loop at typical, and its lock-transient plot
make test    # netlists, then the tests of the measurement scripts and the netlists' ports
```

`make vco` and `make pump` run the other benches at typical, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at the typical, slow and fast
corners (with fixed-seed mismatch samples where the rows ask for them) and holds every figure to the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which also holds every part of the specification that is not built yet. CI runs
`signoff run` on every configuration in `signoff/`.

## How it is built

Each leaf block is an xschem schematic in `xschem/`, drawn from a device list in `xschem/gen/` by a short
placement script (`make schematics`), with the reason for each size beside the device, junction areas on every
transistor and estimated wire loads as `Cwire_*` capacitors. `make netlists` turns the schematics into SPICE
under `build/netlist/`. The levels above the leaves (`spice/vco.spice`, `spice/divider.spice`,
`spice/pll.spice`) are hand-written and only instantiate leaves. The coil is a pi model (`spice/coil.spice`)
whose series loss follows the corner's coil Q, because the kit has no inductor model.

The loop bench presets the band and segment codes of its corner, holds vctrl at the preset voltage with the
detector reset while the oscillator and bias start, and then releases the loop with the reference 50 ps ahead
of the feedback edge. The release point is found from a short start-up run of the same deck. It runs 0.9 us
after the release and takes the largest reference-to-feedback offset at the detector inputs over the last ten
reference cycles. Both detector inputs come from a refbuf cell with the same load, so the offset measured at
half supply is the one that the detector sees.

Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The review of the plan and
what covers each finding is in `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and in xschem/gen/ the device lists that draw them |
| spice/ | the levels above the leaves (vco, divider, pll) and the coil's pi model |
| behav/ | behavioural views of the leaves, with the same ports, for bring-up and the loop model |
| bench/ | the command benches that sign-off runs (vco, pump, loop) and their plots |
| meas/ | measurement code shared by the benches, with tests in tests/ |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| doc/ | design review, design notes and plots |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Python 3 with NumPy and Matplotlib, pytest, and `signoff`.
