# SG13G2 6 GHz forwarded-clock PLL

The IP is a 6.000 GHz integer-N charge-pump PLL that forwards the clock of a die-to-die link on an IHP SG13G2
chiplet base die. It multiplies a 187.5 MHz reference by 32, runs from sg13_lv devices at 1.2 V ±5% over -40 to
125 C, and drives a differential CML clock into 100 fF a side. The oscillator is an LC VCO with a 5-bit cap_cmim
bank and eight MOS-varactor segments. In the normal (segmented) mode seven segments are parked at the ends of the
control window and one follows the control voltage, so the gain in lock is about an eighth of the whole
varactor's and the loop's noise and supply sensitivity fall with it. The complementary core's PMOS tail is the pass device of a
regulator (vco_reg) that holds the core's supply at a replica of its stack. A small control block, pll_ctrl, finds the
band and segment count at start-up, closes the loop, tracks temperature and watches lock.

```
ref_in ─► refbuf ─┬──────────────► pfd ─ up/dn ─► cp ─► lpf ── vctrl ──┬─► vco_bank ─┐
                  │                 ▲              ▲      │             │   vco_core ◄┤ coil (pi model)
                  └─► tspc_div2     │            bias     └─► vcomp     │             ├─► outbuf ─► clk_out_p/n
                      clk_ctl       fb ◄─ refbuf ◄─ tspc_div2 ×4 ◄─ cml2cmos ◄─ div_cml ◄┘
                      93.75 MHz     └─► tspc_div2 ─► cnt_clk (fvco/64)
                        │                                   │
                        └──────────► pll_ctrl ◄── vc_hi, vc_lo, cnt_clk
                                     band, seg, fallback, slew, startup, icp, preset, pfd_en, restart ─► pll
```

The analog macro `pll` (spice/pll.spice over the xschem leaves) and the logic `pll_ctrl` (rtl/) sit side by side.
Every analog block is a transistor-level schematic on the kit's devices. The coil is a pi model with the corner's
Q (10 at slow, 11 at typical, 12 at fast) because the kit has no inductor model. The switched bank vco_bank is
the one drawn block.

## Summary

Worst figures over the typical, slow and fast corners, from the CI run of commit 48eed07, with the bank as its
joined extraction in every bench and the regulated core (see Results for every row at every corner and its run).

| Parameter | Figure | Specification |
|---|---|---|
| Output | 6.000 GHz, 32 times a 187.5 MHz reference, differential CML into 100 fF a side | |
| Supply, temperature | 1.2 V ±5%, -40 to 125 C, sg13_lv devices | |
| Tuning range over bands, segments and window | covers 5.541 to 6.272 GHz at every corner (5.491 to 6.610 GHz over the three) | at most 5.85 and at least 6.15 GHz |
| Kvco at 0.6 V, segmented / fallback | 23.6 to 25.5 / 175 to 192 MHz/V, read 1.4 to 2.6 ns after start, before the bias filters settle; a settled run reads 26.7 to 34.4 MHz/V at tt (schematic, signoff/pending, settled_gain) | |
| Loop bandwidth, segmented / fallback, worst point of each corner's window | 2.46 to 3.21 / 2.46 to 3.11 MHz on the model bench's own gains, read 60 to 150 ns after start, before the bias filters settle (20.4 to 25.2 MHz/V over the window at tt in the CI run of 7bfb15e, against the settled run's 26.7 to 34.4), so they read low | 2 to 4 MHz |
| Phase margin, segmented / fallback | 61.9 / 61.5 deg at the least | at least 55 deg |
| Lock time from power-up, calibration included | 16.39 us at slow, 14.66 at tt and 14.68 at fast (model bench, the CI run of 7bfb15e on a clean clone, 2026-12-26); 12.11 us in the CI run of 48eed07, before the divider's clock gate and the waits of 160 cycles | at most 20 us |
| Random jitter, 10 kHz to 100 MHz (estimate, worse end of the window) | 0.950 ps at the most (the CI run of 7bfb15e; 1.12 in that of 48eed07) | at most 1.5 ps |
| Supply-ripple jitter, 10 mV pp at 25 MHz | 1.37 ps pp at fast (1.23 at tt, 1.11 at slow); pushing 105 to 129 MHz/V at 25 MHz | at most 2 ps pp |
| Static phase error, mean ± 3 sigma of 30 samples | -14.5 to +18.4 ps | within ±25 ps |
| Reference spur, 30 samples | -80.6 dBc at the most | at most -42 dBc |
| Phase error over the last ten reference cycles, two runs | 10.22 ps at the most (run in lock at slow), 4.58 ps in the settling run | at most 25 ps |
| Power of the locked loop at typical | 16.69 mW | at most 36 mW |
| Control logic timing after routing | 0.288 / 0.359 ns setup / hold at slow, 1.224 / 0.091 ns at fast, no route violation | slack at least 0 |
| Area | vco_bank 101 729 um² (drawn); pll_ctrl 353.3 by 353.3 um through the stock flow | |

## Ports

| Port of pll | Direction | Connects to | Function |
|---|---|---|---|
| ref_in | in | reference pad | 187.5 MHz CMOS reference |
| clk_out_p, clk_out_n | out | link lanes | 6.000 GHz differential CML clock, 100 fF a side |
| clk_ctl | out | pll_ctrl clk_ctl | reference divided by two (93.75 MHz), the logic's clock |
| cnt_clk | out | pll_ctrl cnt_clk | oscillator divided by 64, counted on both edges during calibration |
| vc_hi, vc_lo | out | pll_ctrl | window comparators on vctrl, thresholds near 0.65 and 0.35 of vdd |
| fb | out | test | feedback clock at the detector |
| vctrl | analog | test | control voltage |
| band0 to band4 | in | pll_ctrl band | capacitor bank code |
| seg0 to seg6 | in | pll_ctrl seg | thermometer code of the parked varactor segments |
| fallback | in | pll_ctrl fallback | every segment follows vctrl, pump unit at about a seventh |
| slew | in | pll_ctrl slew | tracking slew of the segment lines (not built in the bank yet) |
| startup | in | pll_ctrl startup | bypasses the oscillator's bias filters while high |
| icp0 to icp3 | in | pll_ctrl icp | pump current code, 8 nominal |
| preset | in | pll_ctrl preset | holds vctrl at half the supply |
| pfd_en | in | pll_ctrl pfd_en | releases the detector from reset |
| restart | in | pll_ctrl restart | holds the feedback divider in restart |
| vdd, vss | supply | | 1.2 V ±5% |

| Port of pll_ctrl | Direction | Function |
|---|---|---|
| clk_ctl, cnt_clk | in | logic clock and band counter clock from pll |
| rst_n | in | asynchronous reset, released synchronously in each clock domain |
| vc_hi, vc_lo | in | window comparators, through two-flop synchronisers and a majority of five |
| cfg_we, cfg_addr[1:0], cfg_wdata[7:0] | in | register write, sampled on clk_ctl; address and data held four clk_ctl cycles |
| cfg_rdata[7:0] | out | register read, combinational from cfg_addr |
| lock, out_of_range, cal_fail | out | status, also in the status register |
| band, seg, fallback, slew, startup, icp, preset, pfd_en, restart | out | to pll |

## Registers

| Register | Address | Bits | Reset |
|---|---|---|---|
| control | 0 | 0 mode (1 fallback), 1 recalibrate (self-clearing strobe), 2 tracking enable | 0x04 |
| pump | 1 | 3:0 pump code in eighths of the nominal current | 0x08 |
| status | 2 | 0 lock, 1 out_of_range (sticky, a write of 1 clears it), 2 cal_fail | 0x00 |
| codes | 3 | 4:0 band, 7:5 segment count (read only) | 0x90 (band 16, count 4) |

A write needs cfg_we held for at least four clk_ctl cycles with address and data stable. The logic captures them
on the rising edge of the synchronised strobe, so a held strobe writes once. A mode write is latched and takes
effect through a full recalibration, either by the recalibrate bit or by a loss of lock.

## Operating modes

**Segmented (mode 0).** Segment 0 follows vctrl and segments 1 to 7 are each tied to the filtered 0.45 V tap (high
capacitance) or the 0.75 V tap (low capacitance) by the thermometer code seg[6:0]. A code step moves the frequency
by what the tracking segment sweeps across the control window, so adjacent codes overlap and calibration always
finds a code with vctrl inside the window. Kvco at 0.6 V is 25.7 MHz/V at tt, 25.7 at slow and 24.2 at fast with
the pump at 8 units, 640 uA (vco bench with the bank extracted, the CI run of commit 9801d0b), read 1.4 to 2.6 ns
after start, before the bias filters settle; a settled run reads 26.7 to 34.4 MHz/V at tt (schematic, signoff/pending, settled_gain).

**Fallback (mode 1).** Every segment follows vctrl and the pump's unit drops to about a seventh by mirror ratio
(99 against 691 uA at 0.6 V at tt, model bench) against about seven times the gain (186 to 194 MHz/V in the same
run, read before the bias filters settle), so Icp·Kvco stays near that of segmented mode on those readings. There
is no segment search: after the band search the band is trimmed on the comparators with the loop closed, at most twice. Fallback is the safe setting when the segment
calibration cannot settle, at the cost of supply and noise sensitivity (see the comparison below).

## Start-up and calibration

pll_ctrl runs every step on clk_ctl (10.67 ns a cycle). After rst_n is released it holds startup and preset high
with the detector reset, band 16 and segment count 4, and goes through these steps. The times are the RTL's
cycle counts at 10.67 ns a clk_ctl cycle and 5.33 ns a reference cycle, with the start-up's end and the segment
search's length depending on the oscillator and the trials it needs:

| Step | What happens | Time |
|---|---|---|
| Start-up | bias and oscillator settle with their filters bypassed; ends on four edges of cnt_clk/16 seen in the clk_ctl domain, after at least 24 cycles | 0.26 to 1.0 us |
| Band search | five-step binary search; each step waits 10 cycles (5 after the first), then counts both edges of cnt_clk over 256 reference cycles against 256; a tie stays on the faster band | about 7 us |
| Acquisition | preset falls, the feedback divider restarts and the detector is enabled on one clk_ctl edge; the divider's first edge lands within about 1 ns of the next reference edge (its last stage's clock gate shortens the first count by eight cycles), and the loop pulls that in | 1.7 us |
| Segment search | binary search on the count until vctrl lies inside the comparator window, 160 cycles a trial, each after a restart as above; an end count with vctrl outside moves the band by one and restarts at the count nearest the old frequency | 1.7 to 5.1 us, one band move 6.8 us more |
| Lock | a 32-cycle window (64 reference cycles) reading 63 to 65 with vctrl inside sets lock; a window off by 2 or more is repeated once, and a second such window restarts the calibration | 0.34 us, 0.68 us with the repeat |
| Tracking | vc_hi or vc_lo held for 16 cycles in a row, or high in at least half of the last four 16-cycle blocks (a comparator that chatters at its threshold), steps the count by one towards the centre, then waits 384 cycles; time outside the window counts towards a recalibration only with no step left that way (the count at its end, fallback or tracking off) | while locked |
| Watch | two windows in a row off by 2 or more clear lock and rerun the calibration | while locked |

The loop model with the RTL through d_cosim, with the divider's first edge, the control clock's delay and the
logic's release taken from the corner (doc/notes, calibration after a divider restart), locks from power-up in
11.13 to 14.66 us over its ten cold starts at tt and 11.14 to 14.68 us at fast, and a recalibration after the
oscillator steps 2 or 4% lower takes 10.09 and 11.81 us from the loss of lock at tt (model bench on the working
tree of 2026-12-26, run folders fix_tt and fix_fast); at slow its cold starts lock in 16.39 us at most and the
recalibration takes 10.07 us (the CI run of 7bfb15e on a clean clone, 2026-12-26). The longest path of the sequence, seven restarts with a band
move, would take 21.7 us with start-up at its 1 us limit, over the 20 us of the specification; the cold starts
lock in 16.39 us at most at the three corners, but in up to 19.96 us at the slow-cold crossing after a band move
(signoff/pending, lock_time_longest_path). If the band search ends on band 0 or 31 with the count more than one away, out_of_range is set.
If the last band move also fails, the loop stays closed on the code that left vctrl nearest the window and
cal_fail is set until a recalibrate or a count error.

## Results

Every row of the specification at each corner. The corners are typical (tt, 1.2 V, 27 C, coil Q 11), slow (ss,
1.14 V, 125 C, worst-case passives, coil Q 10) and fast (ff, 1.26 V, -40 C, best-case passives, coil Q 12). Source says
where the figure comes from: the schematics with the bank as its joined extraction (every analog block on
transistors), the extracted bank alone, the loop model on block runs at the same corner, the RTL, or the routed
netlist of the logic's flow. The figures come from the CI run of commit 7bfb15e (`.ci/run`
on a clean clone with an empty HOME, 2026-12-26, on the 8-core machine; run folders build/signoff/pll/spec and
build/signoff/bank/spec of that clone), and the tables were written from those folders by bench/results_table.py.
The status is the sign-off's own; a row that is missed stands in signoff/pending (see Known limits). That run ended
SIGNOFF PASS for the bank and for the pll, with spec 26 of 26 items: its two planted faults in CI were caught
(pump_source_fingers and band_search_sense by their own checks), and the bank's layout fault by its LVS.
filter_zero_short runs only with `signoff run --release`, not in CI (signoff/pending, fault_filter_zero_short); the
CI run of commit 9801d0b caught it by loop_bandwidth at 1.515 to 1.712 MHz. A dash is a corner that the row does not hold, because the specification sets it at typical or no
corner bears on it.

<!-- generated by bench/results_table.py from the CI run of commit 7bfb15e -->
| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| tuning_low: lowest frequency over bands, segments and control window | at most 5.85 GHz | 5.527 | 5.541 | 5.491 | schematic, bank extracted | met on the schematic |
| tuning_high: highest frequency over bands, segments and control window | at least 6.15 GHz | 6.452 | 6.61 | 6.272 | schematic, bank extracted | met on the schematic |
| band_overlap: least overlap of adjacent bands, in percent of the band step | at least 30 % | 68.78 | 42.64 | 114.4 | schematic, bank extracted | met on the schematic |
| loop_bandwidth: closed-loop bandwidth, segmented mode | 2 to 4 MHz | 2.461 | 2.499 | 3.214 | loop model on block runs, bank extracted | met on the schematic |
| phase_margin: phase margin, segmented mode | at least 55 deg | 63.46 | 64.1 | 61.92 | loop model on block runs, bank extracted | met on the schematic |
| fallback_bandwidth: closed-loop bandwidth, fallback mode | 2 to 4 MHz | 2.692 | 2.469 | 3.097 | loop model on block runs, bank extracted | met on the schematic |
| fallback_phase_margin: phase margin, fallback mode | at least 55 deg | 63.32 | 64.71 | 61.49 | loop model on block runs, bank extracted | met on the schematic |
| lock_time: power-up to lock, band search and segment calibration included | at most 20 us | 14.66 | 16.39 | 14.68 | loop model on block runs, bank extracted | met on the schematic |
| random_jitter: integrated random jitter 10 kHz to 100 MHz, estimate | at most 1.5 ps | 0.6209 | 0.9501 | 0.776 | schematic noise, bank extracted, loop model | met on the schematic |
| phase_noise_1mhz: oscillator phase noise at 1 MHz offset, estimate | at most -104 dBc/Hz (stretch) | -97.94 | -101.3 | -94.62 | schematic noise, bank extracted, loop model | missed on the schematic (stretch) |
| supply_jitter: jitter from 10 mV pp 25 MHz supply ripple, segmented mode | at most 2 ps | 1.234 | 1.11 | 1.372 | schematic, bank extracted | met on the schematic |
| fallback_supply_jitter: jitter from 10 mV pp 25 MHz supply ripple, fallback mode | at most 3 ps (stretch) | 1.069 | 0.9728 | 1.225 | schematic, bank extracted | met on the schematic (stretch) |
| static_phase_error: static phase error at the detector inputs, untrimmed, mean and 3 sigma | within ±25 ps | -11.06 to 15.07 (mean ∓ 3sigma of 30 samples) | -14.51 to 18.43 (mean ∓ 3sigma of 30 samples) | -10.91 to 10.29 (mean ∓ 3sigma of 30 samples) | schematic, bank extracted | met on the schematic |
| reference_spur: reference spur from the control-voltage ripple and the oscillator gain | at most -42 dBc | -88.87 to -82.37 (30 samples) | -89.37 to -80.62 (30 samples) | -87.3 to -82.19 (30 samples) | schematic, bank extracted | met on the schematic |
| lock_typical: largest phase error over the last ten reference cycles, typical | at most 25 ps | 4.886 | – | – | schematic, bank extracted, two runs | met on the schematic |
| lock_corners: largest phase error over the last ten reference cycles | at most 25 ps | 4.886 | 10.19 | 3.169 | schematic, bank extracted, two runs | met on the schematic |
| model_agreement: largest gap between model and transistor phase-step responses, in percent of the step | at most 20 % | 7.724 | 8.249 | 7.229 | schematic, bank extracted, two runs | met on the schematic |
| power: supply power of the locked loop on transistors | at most 36 mW | 16.7 | – | – | schematic, bank extracted, two runs | met on the schematic |
| logic_bench: failed cases of the self-checking bench around the loop model | at most 0 | 0 | – | – | RTL | met |
| logic_cases: cases run by the self-checking bench | at least 8 | 16 | – | – | RTL | met |
| logic_reset: outputs still unknown after reset in Icarus | at most 0 | 0 | – | – | RTL | met |
| slack_slow_setup: worst setup slack, slow Liberty, 5% derate | at least 0 ns | 0.0825 | – | – | routed netlist | met |
| slack_slow_hold: worst hold slack, slow Liberty, 5% derate | at least 0 ns | 0.3709 | – | – | routed netlist | met |
| slack_fast_setup: worst setup slack, fast Liberty, 5% derate | at least 0 ns | 0.6291 | – | – | routed netlist | met |
| slack_fast_hold: worst hold slack, fast Liberty, 5% derate | at least 0 ns | 0.0968 | – | – | routed netlist | met |
| route_violations: detailed-route violations after the stock flow | at most 0 | 0 | – | – | routed netlist | met |

<!-- generated by bench/results_table.py from the CI run of commit 7bfb15e -->
| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| bank_q: least quality factor of the bank's differential admittance at 6 GHz over all 32 band codes, segments at the window's centre | at least 30 | 34.35 | 31.18 | 32.39 | extracted layout | met |

Random jitter and phase noise are estimates from impulse sensitivity and .noise at frozen points of the cycle,
shaped by the loop, and not from a noisy transient, since ngspice's devices are silent in a transient. The lock
rows come from two runs at each corner, because the whole transistor loop takes over an hour a corner: a settling
run with the oscillator and divider as a phase model fitted to the transistor oscillator at that corner and every
other block on transistors, and ten reference cycles of the whole transistor loop started from the settling
run's state.

## Figures the benches print beside the rows

From the CI run of commit 48eed07, with the bank as its joined extraction and the regulated core.

| Figure | tt | slow | fast |
|---|---|---|---|
| Comparator window's inner trips, vco bench (V) | 0.425 to 0.776 | 0.403 to 0.736 | 0.447 to 0.815 |
| Comparator window's outer trips, model bench (V) | 0.416 to 0.785 | 0.395 to 0.745 | 0.437 to 0.825 |
| C2 seen at vctrl, segmented / fallback (fF, model bench) | 772 / 777 | 826 / 757 | 721 / 797 |
| Band and segment count nearest 6 GHz at 0.6 V (vco bench, 1.4 to 2.6 ns after start) | 17, 7 | 16, 0 | 23, 0 |
| vctrl of the oscillator's peak gain (V) | 0.592 | 0.627 | 0.614 |
| Tracking sweep over one segment step in the window | 1.33 | 1.34 | 1.30 |
| Varactor gate bias above the tap t68, at the band nearest 6 GHz, four segments, 0.6 V (V) | 0.479 | 0.464 | 0.477 |
| Segment taps, high and low (V) | 0.750, 0.450 | 0.713, 0.428 | 0.788, 0.472 |
| Core's pass device (the old tail): least Vds less vdss over the settled part of each run, in triode by design (V) | -0.131 | -0.173 | -0.036 |
| Largest drain-source voltage of any thin-oxide device in the band-end runs (V) | 1.238 | 1.172 | 1.303 |
| Highest divider input (GHz) | 11.4 | 9.1 | 9.5 |
| Free-running oscillator phase noise at 1 MHz (dBc/Hz, estimate) | -97.9 | -101.3 | -94.6 |
| Supply pushing at 25 MHz (MHz/V, ripple bench), segmented / fallback | 116.2 / 101.0 | 104.6 / 91.8 | 129.1 / 115.4 |
| Bias settling to 1%, from the start of a 1 us supply ramp (us, model) | 1.32 | 1.43 | 1.23 |
| Settling run / run in lock: largest offset (ps) | 1.08 / 5.24 | 4.58 / 10.22 | 2.50 / 3.61 |
| Power of the locked loop (mW, run in lock) | 16.69 | 14.50 | 19.02 |

The preset codes were taken again on the regulated core (band 18 with one segment at tt, band 15 with three at
slow, band 22 with three at fast; bench/codes.py; doc/notes, the regulated oscillator core): its larger swing adds
pair capacitance, so 6 GHz falls four to seven band codes higher than on the tail-fed core. The vco bench's own
nearest code, read 1.4 to 2.6 ns after start, lies a band lower than the settled reading. The settling run
settles with vctrl at 0.549, 0.612 and 0.566 V at tt, slow and fast (the run in lock's release level, bench.log of loop/CORNER in the
same run). The run in lock's largest offset at slow, 10.22 ps, is the worst figure of the lock rows.

## Segmented and fallback modes compared

Both modes from the same benches at the same corners. Segmented figures and the figures that the vco, model and
ripple benches print for fallback in their own runs come from the CI run of commit 48eed07 (marked CI), with the
bank as its extraction, the loop re-centred and the core regulated. The
fallback runs of the pump, jitter and model benches come from `make fallback` on commit d5f1463 (marked F, folder
build/signoff/fallback, 2026-12-23), and the segmented pump without mismatch from the same commit (marked N,
`signoff sim signoff/pll.toml pump --corner tt,slow,fast --samples 0`, folder build/signoff/segmented_nominal).
Commit d5f1463 has the circuits and benches of the CI run of 9e09b74. The F and N rows therefore predate the bank's
new replica return, the switches as drawn, the bank's extraction in the benches, the re-centred pump and
filter and the regulated core, and were not run again: they describe the earlier loop, not this one. doc/notes (segmented and fallback
modes side by side) says what each difference comes from.

| Figure | Mode | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Kvco at 0.6 V (MHz/V), read 1.4 to 2.6 ns after start, before the bias filters settle; a settled run reads 26.7 to 34.4 MHz/V at tt (schematic, signoff/pending, settled_gain) | segmented | 23.9 | 23.6 | 25.5 | CI (vco) |
| | fallback | 177 | 175 | 192 | CI (vco) |
| Bandwidth, worst point of the window (MHz) | segmented | 2.461 | 2.499 | 3.214 | CI (model) |
| | fallback | 2.702 | 2.461 | 3.108 | CI (model) |
| Phase margin (deg) | segmented | 63.5 | 64.1 | 61.9 | CI (model) |
| | fallback | 63.3 | 64.7 | 61.5 | CI (model) |
| Lock time from power-up, worst of the cold starts (us) | segmented | 12.10 | 12.11 | 12.06 | CI (model) |
| | fallback | 10.48 | 10.51 | 10.50 | F (model) |
| Supply-ripple jitter, 10 mV pp at 25 MHz (ps pp) | segmented | 1.23 | 1.11 | 1.37 | CI (ripple) |
| | fallback | 1.07 | 0.97 | 1.23 | CI (ripple) |
| Random jitter, 10 kHz to 100 MHz, estimate (ps) | segmented | 0.642 | 1.124 | 0.778 | CI (jitter) |
| | fallback | 0.941 | 1.234 | 1.236 | F (jitter) |
| Phase noise at 1 MHz, locked, estimate (dBc/Hz) | segmented | -101.0 | -102.1 | -97.8 | CI (jitter) |
| | fallback | -94.8 | -97.7 | -91.3 | F (jitter) |
| Reference spur, no mismatch (dBc) | segmented | -84.3 | -82.8 | -86.7 | N (pump) |
| | fallback | -66.8 | -64.4 | -69.0 | F (pump) |
| Reference spur, worst of 30 samples (dBc) | segmented | -82.4 | -80.6 | -82.2 | CI (pump) |
| Static phase error, no mismatch (ps) | segmented | +0.10 | +0.20 | -2.07 | N (pump) |
| | fallback | -10.9 | -4.9 | -23.1 | F (pump) |

On the CI run of commit 48eed07 both modes have 61 degrees of margin or more at the worst point of each corner's
window; their bandwidths above rest on the model bench's own gains, read before the bias filters settle, so they
read low; fallback's pump runs at about a seventh of the normal unit against about seven times the gain. The F and N rows come from the earlier loop: there fallback locked 1.5 to
4.2 us sooner, its spur was 17 to 18 dB higher and its static phase error reached -23.1 ps at fast without
mismatch, because the same offsets act on a current several times smaller. The supply-ripple jitter is about the
same in both modes, since the ripple reaches the tank through the core's regulated supply rather than through vctrl. The
mismatch samples of the specification's static phase error and spur rows are run in segmented mode only.

## Power by block at typical

The figures below come from the plain deck bench/decks/power_tb.sp, which wires the blocks as the pll level does
but gives each its own supply, with the bank as its joined extraction. It holds the loop open at the preset (vctrl
at 0.6 V, detector reset) on the typical preset codes (band 18, one segment) with the reference, the divider and
the output buffer running, and averages each supply over four reference cycles from 128 ns. The oscillator ran at
6.001 GHz. The run was made at tt on the circuit of commit 583aab2, the regulated core (2026-12-25, folder
build/power_tt, 64 197 time points). The detector's own share in lock, a few picoseconds of pump pulses a cycle,
is left out. The total, 16.64 mW, lies beside the loop bench's 16.69 mW for the run in lock (the CI run of commit
48eed07). On the tail-fed core (circuit of commit 7235092, band 12 with three segments) the same deck read 14.90
mW, the oscillator 3.540 mW of it: the regulated core passes about 3.1 mA before its swing against 2.2, and its
regulator about 0.4 mA more (doc/notes, the regulated oscillator core).

| Block | Power (mW) | Share |
|---|---|---|
| outbuf, CML into 100 fF a side | 6.146 | 37% |
| vco (vco_core with vco_reg, and vco_bank) | 5.152 | 31% |
| divider (div_cml, cml2cmos, four TSPC stages, feedback refbuf, counter stage) | 3.190 | 19% |
| cp | 1.463 | 9% |
| bias | 0.516 | 3% |
| lpf (its preset divider, off in lock) | 0.067 | 0.4% |
| vcomp | 0.055 | 0.3% |
| refbuf (reference side) | 0.043 | 0.3% |
| tspc_div2 for clk_ctl | 0.006 | |
| pfd (held reset) | 0.000 | |
| Total | 16.637 | |

The control logic pll_ctrl is not in this figure.

## Area

| Block | Size | Area | Source |
|---|---|---|---|
| vco_bank (drawn) | 328.9 by 309.3 um | 101 729 um² | layout/vco_bank.tcl, DRC clean and LVS matched (bank sign-off in the CI run of commit 9801d0b) |
| pll_ctrl | 353.3 by 353.3 um (core 99 694 um²) | 124 828 um², of which 33 984 um² of cells (2155 cells) | the stock OpenROAD flow (flow bench, the CI run of commit 9801d0b) |

The other analog blocks and the coil are not drawn, so no area is given for them.

## Plots

![Tuning curves at typical](vco_tuning_tt.png)

Tuning curves at typical: every band end and the codes of the band nearest 6 GHz over the control window, from
the vco bench's tuning table (bench/plot_tuning.py) in the CI run of commit 48eed07 (folder vco/tt).

![Lock transient at typical](loop_lock_tt.png)

Lock transient at typical: the loop bench's settling run on the fitted oscillator and divider after a 50 ps step,
with the loop model's response to the same step (bench/plot_loop.py), the CI run of commit 48eed07 (folder loop/tt).

![Phase noise by source at typical, estimate](phase_noise_tt.png)

Phase noise by source at typical, an estimate from impulse sensitivity and .noise at frozen points of the cycle,
shaped by the loop, the free-running oscillator's total beside the locked output's (bench/plot_jitter.py), the CI
run of commit 48eed07 (folder jitter/tt), on the regulated core, whose regulator is the largest source.

![vco_bank layout](vco_bank_layout.png)

The drawn bank, vco_bank, rendered by layout/plot.py from `make layout` (layout/vco_bank.tcl) in the CI run of
commit 2f543a1: the 31 unit slices of the 5-bit bank in a row, the eight varactor segments at the right, the
selectors and band drivers in two rows under the bank with the bias group (the replica and its return amplifier
among it) under bit 4, and the tap divider, filter resistors and filter capacitors below.

## Known limits

Every item below stands in signoff/pending, which CI prints, and each figure names its run.

- **Supply pushing.** The supply_jitter row is met on the regulated core (1.23, 1.11 and 1.37 ps pp at tt, slow
  and fast against 2; fallback 1.07, 0.97 and 1.23 against 3; the CI run of commit 48eed07), but the oscillator is
  pushed 116, 105 and 129 MHz/V at 25 MHz against the architecture's 50 MHz/V. The regulator's pass device sits in
  triode (its Vds less vdss -0.131, -0.173 and -0.036 V in the vco bench of the same run) and its error
  amplifier's output conductances turn the pass gate's swing with vdd into an error at its input, so the tail
  node keeps -17 to -23 dB of the ripple at 25 MHz (doc/notes, the regulated oscillator core).
- **Phase noise at 1 MHz (stretch row, missed)** at every corner: the free-running oscillator reads -94.6 dBc/Hz at
  fast, -97.9 at tt and -101.3 at slow against -104 dBc/Hz (jitter bench estimates, the CI run of commit 48eed07;
  -88.4, -92.4 and -96.5 on the tail-fed core in the CI run of commit 9801d0b; the locked output reads -97.8,
  -101.0 and -102.1). The regulator is now the largest source at tt: its reference filter's resistor, the bias
  block's output devices and the core's bias diode through the error amplifier's load.
- **Start-up margin.** The core's small-signal gain over the tank's loss at its operating point, with the start-up
  bypass held, is 1.80 at the bottom band end at slow-cold (ss, 1.14 V, -40 C; 2.58 at the top) and 2.29 at the
  bottom at slow, against the 2.5 that the design review asks (3.82 and 5.22 at tt, 5.75 and 7.49 at fast;
  start-up bench on the regulated core, commit 583aab2, run folders build/signoff/own_CORNER and crossing_CORNER, 2026-12-25; 1.32 and 2.01 on the
  tail-fed core). At ss and -40 C the regulator's reference stays 60 mV under the supply and the pair's two
  thresholds take most of the rest, so the core passes 1.13 mA before it swings (0.555 mA before). Pairs twice
  as wide lifted slow-cold's bottom end to 2.46 but moved the bands 15% down, and the smaller coil that re-centres
  them takes the gain back (doc/notes, the regulated oscillator core).
- **The crossings.** On the regulated core (`make crossings` on commit 583aab2, 2026-12-25; doc/notes, crossing
  runs) every loop row has a figure at all four crossings. At slow-cold (ss, 1.14 V, -40 C) supply_jitter reads
  3.030 ps pp against 2 and the pushing 285 MHz/V, because the regulator's reference is held 60 mV under the
  supply and its pass device has no range left, and the jitter bench's linearity check fails (0.907 against 1
  within 0.05), so random jitter has no figure there. At fast-hot and 1.14 V the random-jitter estimate is 2.13 ps
  against 1.5, 1.99 ps of it from the feedback divider, which is not retimed. On the divider's clock gate and the
  waits of 160 cycles every cold start of the model bench locks at slow-cold (in up to 19.96 us, after a band
  move) and with fast transistors and worst-case passives, where the relock case's 4% step puts 6 GHz above the
  top of the range (model bench, run folders fix_slow_cold and fix_fast_worst_passives, 2026-12-26).
- **Longest path of the calibration.** Seven restarts with a band move, each followed by 160 cycles of wait, would
  take about 21.7 us from power-up, over the 20 us of the specification; the cold starts lock in 14.7 us at most
  at tt and fast and 19.96 us at slow-cold. Shorter waits read vctrl above the window at slow on codes that then
  lock (doc/notes, calibration after a divider restart).
  The pump's kick decays 9.86 and 9.95 times in 10 ns at fast-hot and with slow transistors against best-case
  passives, against the plan's ten.
- **Accumulation-mode varactor not used.** The kit's sg13_hv_svaricap is a thick-oxide device and stops ngspice
  transients above 50 C, so the segments are sg13_lv_nmos devices with rfmode=1 used as MOS varactors.
- **Tracking slew not built.** A tracking step switches a segment line at once and moves the locked oscillator by
  a whole segment step; the slew input of vco_bank is unused. A slewed line (an RC of 3.3 MOhm and 1.95 pF a
  segment behind a bypass) has been designed and gave 5.2 ps of phase excursion on the loop model, but the bank's
  floorplan has no room for its devices yet.
- **Pump equaliser in fallback.** In fallback the pump's equalising loop lets a kick decay only 4.0 to 6.6 times in
  10 ns against ten (pump bench on the schematics, `make fallback` on commit d5f1463), and at slow with vctrl at 0.9 V the loop has no gain because its replica and main sources are
  in triode.
- **Oxide stress of the tracking varactor.** Its gate-source voltage passes the thin oxide's 1.32 V when vctrl
  falls under about 0.32 V at fast, which a cold start reaches; every other thin-oxide device stays under 1.32 V
  (oxide_vds_max 1.291 V at fast, vco bench in the CI run of 9801d0b; the tracking varactor's figure is from
  bench.oxide on the bank's schematic before its drawing, doc/notes, bank oxide stress).
- **Settling of the oscillator.** With the 50 ns start-up bypass the oscillator still lies 0.43 (fast) to 1.19 MHz
  (slow) under its value at 1 us, 100 ns after power-up (vco_drift_tb.sp on the schematics of commit 2092499; doc/notes, start-up drift of
  the filtered bias nodes); the vco bench measures each case 1.4 to 2.6 ns after its own operating point, so
  it reads a few MHz low, and a settled run reads the gain between 0.55 and 0.65 V as 34.4 or 26.7 MHz/V at tt, with its points rising or falling (doc/notes, the pump bench's gain runs).
- CI's time. CI needs about 600 minutes of CPU on this machine, against at most 200: its benches took 2.0 to 2.4
  times the CPU of the same decks a day earlier, and CI of commit ce3143b gave no verdict within the CI system's
  120 minutes; the benches' runs now go side by side, and the planted fault filter_zero_short runs only at a
  release (signoff/pending, ci_time and fault_filter_zero_short; doc/notes, CI's cost).
- **The control logic's flow** meets its four slacks and routes clean (see Results), with one fanout violator of
  9 against 8 at each Liberty corner, where detailed routing added an antenna diode to a net of eight loads; no
  row reads it (doc/notes, the band counter's adder in half a cycle).
