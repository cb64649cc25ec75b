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

The figures below come from the CI run of commit 10274ac (`.ci/run` from a clean clone with an empty HOME,
2026-12-23, run folders build/signoff/bank and build/signoff/pll of that clone), at the typical (tt, 1.2 V, 27 C),
slow (ss, 1.14 V, 125 C, worst-case passives, coil Q 10) and fast (ff, 1.26 V, -40 C, best-case passives, coil
Q 12) corners. The bank's own row is judged on its extracted layout; every pll row on the schematics, the bank's
with the wire loads of its extraction (see The drawn bank). The bank's sign-off ended SIGNOFF PASS. The pll
sign-off ended SIGNOFF FAIL: every row that failed is on the pending list, but the planted faults filter_zero_short
and pump_source_fingers were not counted as caught, because in each patched copy one cold start of the model did
not lock (at fast and at slow) and the model bench then exited with an error instead of printing its failing
bandwidth. The next commit makes a cold start that does not lock withhold only lock_time_us (see Known problems).
The CI run of commit d0f2890, before the drawn bank, is quoted where a figure moved.

| Specification row | Source | Limit | Worst figure | Where | Status |
|---|---|---|---|---|---|
| Bank Q at 6 GHz over 32 band codes (bank) | extracted layout | at least 30 | 31.9 | slow | met (38.2 at tt, 36.6 at fast) |
| Lowest oscillator frequency (vco) | schematic | at most 5.85 GHz | 5.632 GHz | tt | met |
| Highest oscillator frequency (vco) | schematic | at least 6.15 GHz | 6.360 GHz | fast | met |
| Overlap of adjacent bands (vco) | schematic | at least 30% of a step | 79.8% | slow | met |
| Loop bandwidth, segmented (model) | model on block runs of the schematics | 2 to 4 MHz | 2.17 to 2.59 MHz | fast, slow | met |
| Phase margin, segmented (model) | same | at least 55 deg | 60.4 deg | fast | met |
| Loop bandwidth, fallback (model) | same | 2 to 4 MHz | 2.18 to 2.23 MHz | fast, tt | met |
| Phase margin, fallback (model) | same | at least 55 deg | 56.1 deg | fast | met |
| Lock time from power-up (model) | model with pll_ctrl in d_cosim | at most 20 us | 12.06 us | tt | met |
| Random jitter, 10 kHz to 100 MHz (jitter, estimate) | schematic noise shaped by the model | at most 1.5 ps | 1.18 ps | fast | met |
| Phase noise at 1 MHz (jitter, estimate, stretch) | same | at most -104 dBc/Hz | -91.6 dBc/Hz | fast | missed, listed |
| Supply jitter, segmented (ripple) | schematic | at most 2 ps pp | 4.10 ps | fast | missed, pending (2.81 at tt, 2.06 at slow) |
| Supply jitter, fallback (ripple, stretch) | schematic | at most 3 ps pp | 3.99 ps | fast | missed, listed (2.70 at tt, 1.90 at slow) |
| Static phase error, 3 sigma of 30 samples (pump) | schematic with mismatch | within ±25 ps | +17.4 ps | slow | met |
| Reference spur, 30 samples (pump) | same | at most -42 dBc | -77.8 dBc | slow | met |
| Lock, typical (loop, two runs) | schematic, the oscillator fitted in the settling run | at most 25 ps | 6.00 ps | tt | met |
| Lock, every corner (loop, two runs) | same | at most 25 ps | 6.04 ps | fast | met (5.60 at slow) |
| Model agreement (loop) | model against the settling run | at most 20% | 9.66% | tt | met |
| Power of the locked loop (loop, run in lock) | schematic | at most 36 mW | 14.55 mW | tt | met |
| Logic bench failures, cases, unknowns after reset (logic) | RTL | 0, at least 8, 0 | 0, 14, 0 | one corner | met |
| Slack and route violations of the logic's flow | | | | | open: the flow is not built |

The lock rows come from the loop bench's settling run, in which the oscillator and divider are a phase model
fitted at the corner to the settled transistor oscillator and every other block is transistors, and from ten
reference cycles of the whole transistor loop started from the settling run's state (see How it is built).
Random jitter and phase noise are estimates from impulse sensitivity and .noise at frozen points of the cycle,
not from a noisy transient. The coil went from 0.935 to 0.85 nH between the two CI runs, which raised the
oscillator's gain and lowered the tank's swing; the supply jitter fell from 5.18 to 4.10 ps pp at fast.

Figures that the benches print beside the rows, from the CI run of 10274ac:

| Figure | tt | slow | fast |
|---|---|---|---|
| vctrl of peak oscillator gain (V) | 0.591 | 0.568 | 0.572 |
| Tracking sweep over one segment step in the window | 1.36 | 1.46 | 1.27 |
| Kvco at 0.6 V, segmented / fallback (MHz/V, vco bench) | 29.3 / 215 | 31.0 / 220 | 28.8 / 219 |
| Band and segment count nearest 6 GHz at 0.6 V (vco bench) | 14, 4 | 13, 5 | 17, 6 |
| Largest gate-source, gate-drain, drain-source voltage of any thin-oxide device (V, vco bench) | 1.212, 1.212, 1.219 | 1.161, 1.162, 1.155 | 1.273, 1.278, 1.283 |
| Core tail's least margin over saturation (V, vco bench) | -0.004 | -0.058 | +0.047 |
| Highest divider input, div_cml and cml2cmos (GHz) | 11.4 | 9.1 | 9.5 |
| Loop preset codes, band and segments | 14, 3 | 13, 5 | 18, 2 |
| Loop's own fit at its codes, f0 (GHz) / gain at 0.6 V (MHz/V) | 5.9986 / 29.4 | 6.0027 / 32.2 | 5.9981 / 27.5 |
| vctrl over the run in lock's hold (V) | 0.648 | 0.512 | 0.674 |
| Bias settling from a supply ramp, to 1% (us, model) | 1.32 | 1.43 | 1.23 |
| Free-running phase noise at 1 MHz (dBc/Hz, jitter estimate) | -92.5 | -96.6 | -88.5 |
| Settling run / run in lock: largest offset (ps) | 0.77 / 6.00 | 4.99 / 5.60 | 3.44 / 6.04 |
| Run in lock: filter charge per ps of offset (fC) | 0.56 | 0.40 | 0.68 |
| Power of the locked loop (mW) | 14.55 | 12.53 | 16.88 |
| Pump, first mismatch sample at tt: Icp·R (V), overlap (ps), kick decay in 10 ns | 12.5, 167, 18.9 | not read | not read |

The divider's lowest working input reads 1 GHz at every corner because that is the bottom of its search
grid. The vco bench measures each case 1.4 to 3.2 ns after its own operating point, before the oscillator's bias
filters have settled (doc/notes, the oscillator's drift after start-up), so its band and segment count at 6 GHz
differ from the loop's preset codes, which follow the settled oscillator.

![Lock transient at typical](doc/loop_lock_tt.png)

![Tuning curves at typical](doc/vco_tuning_tt.png)

The three plots come from the CI run of commit 44b3f1f: the tuning plot from the vco bench's tuning table
(`bench/plot_tuning.py`), the lock plot from the loop bench's settling run with the model's response to the same
step (`bench/plot_loop.py`), and the phase noise plot from the jitter bench (`bench/plot_jitter.py`), all at
typical.

![Phase noise by source at typical, estimate](doc/phase_noise_tt.png)

## Quick start

Two commands, from a fresh clone on a machine with the kit and the EDA tools:

```
make loop    # netlists, then the loop bench's two runs at typical, and the lock-transient plot
make test    # netlists, then the tests of the measurement scripts and the netlists' ports
```

`make vco`, `make pump`, `make model`, `make jitter` and `make ripple` run the other benches at typical, `make logic`
runs the logic bench, and `make signoff` runs the whole sign-off.

## Ports

The IP is the analog macro `pll` (spice/pll.spice, with the leaves in xschem/) and its control logic `pll_ctrl`
(rtl/), which sit side by side and are wired as the table shows.

| Port of pll | Direction | Connects to | Function |
|---|---|---|---|
| ref_in | in | reference pad | 187.5 MHz CMOS reference |
| clk_out_p, clk_out_n | out | link lanes | 6.000 GHz differential clock, 100 fF a side |
| clk_ctl | out | pll_ctrl clk_ctl | reference divided by two, the logic's clock |
| cnt_clk | out | pll_ctrl cnt_clk | oscillator divided by 64, counted on both edges during calibration |
| vc_hi, vc_lo | out | pll_ctrl | window comparators on vctrl, thresholds near 0.65 and 0.35 of vdd |
| fb | out | test | feedback clock at the detector |
| vctrl | analog | test | control voltage |
| band0 to band4 | in | pll_ctrl band | capacitor bank code |
| seg0 to seg6 | in | pll_ctrl seg | thermometer code of the parked varactor segments |
| fallback | in | pll_ctrl fallback | every segment follows vctrl, pump at an eighth |
| slew | in | pll_ctrl slew | tracking slew of the segment lines (not built in the bank yet) |
| startup | in | pll_ctrl startup | bypasses the oscillator's bias filters while high |
| icp0 to icp3 | in | pll_ctrl icp | pump current code, 8 nominal |
| preset | in | pll_ctrl preset | holds vctrl at half the supply |
| pfd_en | in | pll_ctrl pfd_en | releases the detector from reset |
| restart | in | pll_ctrl restart | holds the feedback divider in restart |
| vdd, vss | supply | | 1.2 V ±5% |

| Port of pll_ctrl | Direction | Function |
|---|---|---|
| rst_n | in | asynchronous reset, released synchronously in each clock domain |
| cfg_we, cfg_addr[1:0], cfg_wdata[7:0] | in | register write; the strobe is synchronised, so address and data are held four clk_ctl cycles |
| cfg_rdata[7:0] | out | register read, combinational from cfg_addr |
| lock, out_of_range, cal_fail | out | status, also in the status register |

| Register | Address | Bits |
|---|---|---|
| control | 0 | 0 mode (fallback), 1 recalibrate (strobe), 2 tracking enable (1 after reset) |
| pump | 1 | 3:0 pump code (8 after reset) |
| status | 2 | 0 lock, 1 out_of_range (sticky, a write of 1 clears it), 2 cal_fail |
| codes | 3 | 4:0 band, 7:5 segment count |

## Benches

Each bench is a command that `signoff` runs at a corner. The decks they run are plain ngspice; the commands fill in
corner, codes and includes, and measure what the decks wrote.

| Bench | What it runs | What it prints |
|---|---|---|
| vco | the oscillator level with its real loads at every band end, every code of the band nearest 6 GHz at the thresholds and centre, a gain sweep and fallback, each from its operating point and measured 1.4 to 3.2 ns after start; the oxide voltages of every thin-oxide device and the core tail's margin over saturation in the band-end runs of bands 0, 15, 16 and 31; then the divider's range | fmin_ghz, fmax_ghz, overlap_pct, peak_gain_vctrl, code_overlap, kvco_mhz_v, fallback_kvco_mhz_v, band_at_6ghz, seg_at_6ghz, oxide_vgs_max, oxide_vgd_max, oxide_vds_max, oxide_vgb_max, tail_margin_v, div_fmin_ghz, div_fmax_ghz |
| pump | detector, pump and filter held in lock with the window comparators and the oscillator's load on vctrl, over 30 mismatch samples, and two short gain runs of the oscillator | icp_r_v, static_phase_error_ps, overlap_ps, kick_decay_ratio, spur_dbc |
| model | block measurements through the corner's netlists, the loop's equations over the comparator window in both modes, and five cold starts of the model with pll_ctrl through d_cosim | bandwidth_mhz, phase_margin_deg, fallback_bandwidth_mhz, fallback_phase_margin_deg, bias_settled_us, lock_time_us |
| loop | the model's block measurements, the settling run on the oscillator fitted to them, the model's response to the same step, and ten reference cycles of the whole transistor loop started from the settling run's state | phase_error_ps, settling_phase_error_ps, locked_phase_error_ps, model_error_pct, power_mw, locked_count, correction_fc_per_ps |
| jitter | impulse sensitivity from charge kicks, .noise of every block at frozen points of the cycle, shaped by the loop at the corner; estimates | rj_ps, pn_1mhz_dbc, oscillator_pn_1mhz_dbc |
| ripple | bench/decks/ripple_tb.sp (oscillator, bias, taps, buffer, and the divider's measured input load) with and without 10 mV pp at 25 MHz on vdd, in both modes | dj_pp_ps, fallback_dj_pp_ps |
| logic | pll_ctrl through d_cosim around the behavioural loop over the cases in tests/cases, and the Icarus reset test (one corner) | failures, cases, reset_unknowns |
| bank (signoff/bank.toml) | bench/decks/bank_q_tb.sp on the extracted bank: 1 V differential at 6 GHz on the tank nets over the 32 band codes | q_min, c_min_ff, c_max_ff |
| loop_behav, loop_whole | the whole loop in one run, behavioural or on transistors; outside CI (`make loop-whole`) | phase_error_ps, power_mw |

Plain decks that a designer runs by hand from a corner folder (header.spice and the kit's .spiceinit) are in
bench/decks/: among them the oscillator's drift after start-up (vco_drift_tb.sp), the divider's restart
(divider_restart_tb.sp), the bias block's start (bias_tb.sp) and the supply ripple (ripple_tb.sp).

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at the typical, slow and fast
corners (with fixed-seed mismatch samples where the rows ask for them) and holds every figure to the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which also holds every part of the specification that is not built yet. CI runs
`signoff run` on every configuration in `signoff/`.

## How it is built

Each leaf block is an xschem schematic in `xschem/`, edited in xschem, with the reason for each size beside the
device, junction areas on every transistor and estimated wire loads as `Cwire_*` capacitors. `make netlists` turns the schematics into SPICE
under `build/netlist/`. The switched bank vco_bank is the one drawn block (below); its wire loads are taken from
its extraction. The levels above the leaves (`spice/vco.spice`, `spice/divider.spice`,
`spice/pll.spice`) are hand-written and only instantiate leaves. The coil is a pi model (`spice/coil.spice`)
whose series loss follows the corner's coil Q, because the kit has no inductor model.

The whole transistor loop costs 8 to 9 ms a step in ngspice on this project's 8-core machine, and one run of the
1.1 us that it needs to settle had not finished after an hour of one core at the fast corner. The loop bench
therefore takes, at every corner, the two runs that the specification allows where the whole loop would take
over 30 minutes a corner:

- **Settling run.** The detector, pump, filter, comparators, bias and both refbuf cells are transistors; the
  oscillator and divider are one phase model (`behav/oscillator_fit.spice`, wired in `spice/pll_fitted.spice`)
  whose frequency is a quadratic in vctrl, fitted to the settled oscillator at the corner's preset codes: one
  transistor run of the oscillator level with its real loads (`bench/oscillator.py`), the start-up bypass held for
  50 ns and vctrl stepped to 0.45, 0.6 and 0.75 V through the loop filter and comparators. The detector is held reset
  while preset holds vctrl; the run then stops, moves the reference so that its edge at the detector leads a
  feedback edge by 50 ps, releases, settles for 0.9 us and takes the largest reference-to-feedback offset over the
  last ten reference cycles.
- **Run in lock.** The whole transistor loop, with the start-up bypass held for 50 ns, the feedback divider in
  restart for 20 ns, and vctrl and the filter's zero node held at the settling run's final values until the
  release at 70 to 76 ns, 6 ps off lock, for ten reference cycles. It must count 32 oscillator cycles in every feedback
  cycle and show the filter's charge step per cycle rising with the offset (the pump correcting the right way), or
  the bench fails. Its largest offset is locked_phase_error_ps, and phase_error_ps is the larger of the two runs.
  The loop's power comes from this run.

The loop bench also runs the loop model from the settling run's state (same codes, vctrl preset to the settling
run's level at the release, and the same 50 ps step) and prints the largest gap between the two phase-error
trajectories in percent of the step (model_error_pct).

Both detector inputs come from a refbuf cell with the same load, so the offset measured at half supply is the
one that the detector sees. The whole loop in one run is the bench `loop_whole` (`make loop-whole`), outside CI.
At typical on the circuit of commit d0f2890 (run of commit 7c8306b, 2026-12-23) it acquired from the preset codes
50 ps off lock, settled within 5 ps 0.744 us after the release and held 5.43 ps at its largest over the last ten
reference cycles, at 14.49 mW; the run took 403 354 steps and 4576 s of one core.

### The drawn bank

vco_bank is drawn by one Magic script, `layout/vco_bank.tcl` (`make layout` writes build/layout/vco_bank.gds).
The script places the kit's own device generators and draws the wires as a floorplan: the 31 unit slices of the
5-bit bank in a row, each with its P plate above and its N plate below a two-finger switch, the eight varactor
segments to the right, the selectors and band drivers in two rows under the bank, and the tap divider, replica
and filter capacitors below. The tank nets run on TopMetal1 over the plates. The block is 325.9 by 305.7 um
(99 628 um2).

![vco_bank layout](doc/vco_bank_layout.png)

`signoff/bank.toml` judges the block alone: zero errors in the kit's DRC deck, an LVS match of 198 devices, and
the row bank_q, the least Q of the bank's differential admittance at 6 GHz over its 32 band codes with vctrl at
0.6 V and four segments high (bench/decks/bank_q_tb.sp), on the extraction at tt, slow and fast.

The extraction added about 51 fF to each tank net and a capacitance between the two plates of each bit across
its open switch (2.9 fF a unit slice), which lowered the top of the tuning range by about 5%. The coil went from
0.935 to 0.85 nH to restore it (doc/notes, bank layout coupling). The extracted bank also doubles the cost of
every oscillator step in ngspice (its switches, resistor pieces and varactor fingers are separate devices, and
its 1749 coupling capacitors triple the matrix fill-in), which would take CI past its 120 minutes. Until the
benches are cheaper, the pll configuration simulates the bank's schematic, which carries the extraction's wire
loads as `Cwire_*` capacitors that LVS leaves out (`lvs_ignore`), and every figure of the pll rows is a schematic
figure. This is listed in `signoff/pending`.

Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The review of the plan and
what covers each finding is in `doc/design_review.rst`.

## Known problems

- The supply ripple moves the output 4.10 ps pp at fast and 2.81 ps pp at typical against 2 ps (CI run of
  10274ac), because the core's
  PMOS tail has no saturation headroom and the core's own supply reaches the tank through it (doc/notes, supply
  ripple through the tail). The phase noise at 1 MHz misses its stretch limit of -104 dBc/Hz at every corner,
  because the core's tail device dominates. Both are listed in `signoff/pending` with their figures.
- One settled oscillator run reads the gain 13% high or low depending on the order of its points, because each
  point still moves for tens of nanoseconds after its step (doc/notes, the pump bench's gain runs). The pump bench
  now takes its gain from two short runs, but the model bench's window, the loop bench's fit and the jitter bench
  still step their points upwards.
- The tracking varactor's gate-source voltage passes the thin oxide's 1.32 V when vctrl falls under about
  0.32 V, which the cold start reaches (doc/notes, bank oxide stress).
- CI took 73 minutes of wall time and 428 minutes of CPU on this 8-core machine (CI run of 10274ac; 115
  minutes for d0f2890 beside a whole-loop run and other ngspice runs), against 120 minutes and an aim of 30.
  The ripple bench alone takes about 2650 s of CPU a corner for its four runs at 200 steps a cycle, the loop and
  model benches 800 to 950 s a corner each, and the planted faults run after the rows, one after another
  (22 minutes). On a 2-core machine it would not fit.
- The bank's extraction is not yet in the loop, because it doubles the cost of every oscillator step; the pll rows
  are judged on its schematic with the extraction's wire loads.
- In the CI run of 10274ac the planted faults filter_zero_short and pump_source_fingers each stopped one cold start
  of the model from locking, and the model bench then exited with an error, so neither was counted as caught. The
  model bench now withholds lock_time_us and keeps its other figures when a cold start does not lock (commit
  40d0f27); doc/notes (CI over its time) gives the run that checked it.
- A tracking step switches a segment at once and moves the locked oscillator by about 7 MHz, because the slewed
  segment line is not built. The vco bench still measures each case a few nanoseconds after its own operating
  point, so it reads a few MHz below the settled oscillator.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | the Magic script of the drawn bank and the script that renders its picture |
| spice/ | the levels above the leaves (vco, divider, pll, and pll_fitted for the loop's settling run) and the coil's pi model |
| behav/ | behavioural views of the leaves, with the same ports, for bring-up and the loop model, and the fitted phase model of the oscillator and divider |
| rtl/ | the control logic pll_ctrl in SystemVerilog, one module a file |
| model/ | the loop model: pll_model, the Verilog-A oscillator, pll_ctrl's d_cosim wrapper and the loop's equations |
| bench/ | the command benches that sign-off runs and their plots; bench/decks/ holds the plain ngspice decks |
| meas/ | measurement code shared by the benches, with tests in tests/ |
| tests/cases/, tests/faults/ | the logic bench's cases, one file a case, and the planted faults |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| doc/ | design review, design notes and plots |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic (the drawn bank), Python 3 with NumPy and Matplotlib,
KLayout's Python module (a fix-up of the bank's GDS and its picture), pytest, and `signoff`, which also runs the
kit's DRC deck, and Magic and netgen for LVS.
