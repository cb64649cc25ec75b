# The loop model

The loop model (`model/pll_model.spice`, subcircuit `pll_model`) is the whole PLL in behavioural form with the
ports of `spice/pll.spice`, less the output clocks and plus `detune`. It runs the cold start, band search and
segment calibration with the control logic's RTL in d_cosim, and the phase-step run that the loop bench
compares with the transistor loop. Its oscillator is a Verilog-A module (`model/oscillator.va`) that OpenVAF
compiles into the run folder, the detector and control clock are XSPICE gates, and the pump, filter and
comparators are B sources and the kit's ideal R and C. Every parameter comes from the block runs that the model
bench makes at its own corner, so nothing is shared between benches.

## How it works

**Oscillator.** The tank capacitance, relative to the one that gives 6 GHz, is a line in the band code with a
measured correction for each of the two bands next to the loop's band, plus the tracking segment on vctrl and the
seven switched segments on their lines:

    C = C(band) + cap_track * share_t(vctrl) + cap_segment * sum of share_s(line_k),   f = 6 GHz / sqrt(C) * (1 + detune)

Each share is a quadratic in vctrl - 0.6 V over the comparator window, carried on beyond it with its end
slope and saturating over 0.15 V. A segment line sits on the high tap while its seg bit is high and on the low
tap otherwise (taps as measured fractions of the supply), follows vctrl in fallback, and slews through
`slew_time` (2 us) while slew is high. OpenVAF gets cross, timer, transition, idtmod and absdelay wrong, so the
divider is continuous: its phase in feedback periods is the voltage on an internal capacitor charged by f/32,
fb rises at every whole period and cnt_clk toggles on those edges. restart makes an origin follow the phase and
hold it when restart falls through half the supply, so the first fb edge comes exactly `restart_cycles` (32)
oscillator cycles later. The outputs stay low while the bias is under half its final value.

**Detector and pump.** Both inputs pass a d_buffer with the refbuf's measured delay. Two d_dff flip-flops with
the detector's measured delay are reset through an AND gate that carries the measured overlap, so the time both
pump switches are on matches the transistor detector's. The pump current is a table of the measured up and down
currents against vctrl (0.1 to 1.1 V, code 8, one table a mode), scaled by the code over 8 and by the bias. While
one switch is on alone, its current is further scaled by that side's measured gain, and the two flip-flops' clock
delays differ by the measured offset at which the pump's charge balances (see the pump's charge below).

**Filter and comparators.** R and C1 are the lpf cell's, and C2 is everything on vctrl in each mode. Preset pulls
vctrl to the lpf's measured preset level through its measured divider and switch resistance. The comparators
sit on an RC copy of vctrl, with the measured thresholds and hysteresis. clk_ctl is the buffered reference
divided by two.

**Time steps.** An adc_bridge senses its input only at the simulator's time points, so the model bounds its own
step as a rising reference or feedback edge nears (`edge_step`: 0.5 ps for phase steps, 10 ps for cold
starts). Without it the loop hunted in a dead zone of up to 100 ps (model edge-sensing note).

## What the model bench measures

| Quantity | Run (deck in bench/decks) | Into the model |
|---|---|---|
| Pump up and down current, 0.1 to 1.1 V, code 8, both modes | model_pump, DC sweeps with the real bias block | up0..10, dn0..10, fup0..10, fdn0..10 |
| R and C1 | model_filter, AC on the lpf cell alone, fitted over 100 kHz to 10 MHz | r, c1 |
| Preset level and resistance | model_filter, two operating points of the lpf cell with preset high | preset_level, preset_resistance |
| C2 seen at vctrl, both modes | model_filter, AC on lpf, idle cp, vcomp and the vco level, 1 to 30 MHz | c2_segmented, c2_fallback |
| Pole of the fallback segment lines | model_filter, AC from vctrl to a segment line in fallback | loop equations only |
| Refbuf delay, detector delay, overlap | model_pfd, transistor pfd through refbuf cells into the cp | buffer_delay, pfd_delay, overlap |
| Pump's charge per cycle with the feedback edge 30 ps early, in step and 30 ps late, vctrl at 0.6 V on the filter, comparators and 79 fF | model_charge, transistor pfd through refbuf cells into the cp | pump_up_gain, pump_down_gain, balance |
| Bias settling from a 1 us supply ramp | model_bias, ib_cp into its consumer | bias_t0..9, bias_i0..9 |
| Comparator thresholds and hysteresis | model_vcomp, DC sweep up and down | vc_high, vc_low, hysteresis |
| Tuning | bench/oscillator.py at the loop's codes: 0.42 to 0.78 V segmented (5 points) and fallback (3), one segment step and the band next in bit 0 in one run, the other next band in a run of its own, both at 0.6 V and settled after a 50 ns start-up bypass | cap_*, shape_square, segment_square, tap_low, tap_high |

The loop bench takes the same block runs for its phase step, but its tuning comes from one settled run of three
points at its own codes (0.45, 0.6 and 0.75 V), which fixes the tank's capacitance and the tracking segment there
and leaves the band table and the switched segments at zero. That model holds at the loop's codes alone.

The bench writes `measured.spice` into its run folder: `pll_measured` (the bias follows the supply ramp) and
`pll_settled` (bias settled from time 0), both `pll_model` with these values. Any deck can include it.

## Bandwidth and phase margin

`model/loop.py` gives G(s) = Icp/(2 pi) Z(s) Kvco/s / N exp(-s Td), with Z(s) of R in series with C1, all in
parallel with C2, and Td half a reference period plus the detector's delay. With the architecture's example
(0.42 mA, 30 kOhm, 8 pF, 0.36 pF, 30 MHz/V) it gives 2.80 MHz and 61.9 degrees. The bench evaluates the loop at
seven points across 0.42 to 0.78 V in each mode, with the pump's mean current and the measured gain at each
point (the derivative of a quadratic through the measured frequencies of that mode), and prints the worst: the
bandwidth with the least room inside 2 to 4 MHz, and the least margin. In fallback the gain beyond the tracking
segment's reaches the varactors through the segment lines' measured pole.

## Lock time

Five cold starts run with the RTL: the oscillator as measured, and detuned so that 6 GHz lies half-way between
two bands next to bands 1, 8, 24 and 30, each with the divider starting at its own phase. The supply ramps in
1 us, rst_n is released at the end of the ramp, and the lock time counts from the start of the ramp. A run
stops 1 us after lock is set; one that does not lock, or sets cal_fail, fails the bench.

## What it leaves out

- The oscillator has no drift after start-up: the model takes the start-up bypass as working.
- The frequency does not follow the tail current while the bias settles (bias_pull is 0, not measured).
- The fallback points miss the fitted tuning by up to 3.9 MHz at tt, because one shape for each kind of segment
  does not fit both modes' runs. The loop figures use the measured gains directly, and cold starts run
  segmented.
- The comparators' input filter time is the default 1 ns, not measured.
- The pump's gains and balance are measured in segmented mode at 0.6 V and serve in fallback and at every vctrl.
  The loop equations for bandwidth and phase margin still take the table's mean current.
- The band line comes from three bands. At slow the steps either side of the loop's band 16 are 42 and 46 MHz, so
  the line gives 1.46% a band there against 1.20% at tt and 1.08% at fast (c12_CORNER runs), and the far bands of
  the model's table sit further out than a line over the whole table would put them.
