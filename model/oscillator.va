// Segmented-varactor LC oscillator with the feedback divider and the counter stage, as a phase model
//
// The divider's phase, in feedback periods, is the voltage on an internal capacitor that the oscillator's
// frequency charges. fb rises each time the phase passes a whole number and cnt_clk toggles on those edges,
// so no event function is needed. OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets
// them wrong in ngspice, so none of them is used.

`include "constants.vams"
`include "disciplines.vams"

// segment line: a tap while seg is low or high, vctrl in fallback; slews through its RC while slew is high
`define LINE(seg, line) \
    target = fallback_on ? V(vctrl, vss) : (V(seg, vss) > half ? tap_high * supply : tap_low * supply); \
    I(line, vss) <+ ddt(line_capacitance * V(line, vss)); \
    I(line, vss) <+ (V(line, vss) - target) * line_capacitance / (slewing ? slew_time : switch_time); \
    capacitance = capacitance + cap_segment * share(V(line, vss), segment_square);

module pll_oscillator(vctrl, band0, band1, band2, band3, band4, seg0, seg1, seg2, seg3, seg4, seg5, seg6,
                      fallback, slew_in, restart, detune, bias, fb, cnt_clk, frequency, vdd, vss);
    inout vctrl, band0, band1, band2, band3, band4, seg0, seg1, seg2, seg3, seg4, seg5, seg6;
    inout fallback, slew_in, restart, detune, bias, fb, cnt_clk, frequency, vdd, vss;
    electrical vctrl, band0, band1, band2, band3, band4, seg0, seg1, seg2, seg3, seg4, seg5, seg6;
    electrical fallback, slew_in, restart, detune, bias, fb, cnt_clk, frequency, vdd, vss;
    electrical phase, origin, line0, line1, line2, line3, line4, line5, line6;

    // tank capacitance relative to the one that gives f_norm
    parameter real f_norm = 6e9 from (0:inf);
    parameter integer band_centre = 16 from [0:31];
    parameter real cap_centre = 1.001667;
    parameter real cap_band = 0.014;
    parameter real cap_m3 = 0;
    parameter real cap_m2 = 0;
    parameter real cap_m1 = 0;
    parameter real cap_0 = 0;
    parameter real cap_p1 = 0;
    parameter real cap_p2 = 0;
    parameter real cap_p3 = 0;

    // varactor segments: share(v) = -(x + square x^2), x = v - centre, over the window; beyond it the end slope
    // saturates over reach
    parameter real cap_track = 0.01;
    parameter real cap_segment = 0.0111;
    parameter real shape_square = 0;
    parameter real segment_square = 0;
    parameter real centre = 0.6;
    parameter real window_low = 0.42;
    parameter real window_high = 0.78;
    parameter real reach = 0.15 from (0:inf);
    parameter real tap_low = 0.375;
    parameter real tap_high = 0.625;
    parameter real slew_time = 2e-6 from (0:inf);
    parameter real switch_time = 1e-9 from (0:inf);

    // divider and outputs
    parameter real division = 32 from (0:inf);
    parameter real restart_cycles = 32 from [8:inf);
    parameter real origin_time = 1e-12 from (0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 40 from (0:inf);
    parameter real bias_pull = 0;
    parameter real bias_run = 0.5;
    parameter real output_resistance = 100 from (0:inf);
    parameter real edge_step = 0.5e-12 from (0:inf);

    real supply, half, fallback_on, slewing, target, capacitance, tuned, cycles, hold, running, rate;
    real fb_shape, count_shape, fb_level, count_level, code, offset, line_capacitance;

    analog function real share;
        input v, square;
        real v, square, x, end_value, slope;
        begin
            if (v > window_high) begin
                x = window_high - centre;
                end_value = -(x + square * x * x);
                slope = -(1 + 2 * square * x);
                share = end_value + slope * reach * tanh((v - window_high) / reach);
            end else if (v < window_low) begin
                x = window_low - centre;
                end_value = -(x + square * x * x);
                slope = -(1 + 2 * square * x);
                share = end_value + slope * reach * tanh((v - window_low) / reach);
            end else begin
                x = v - centre;
                share = -(x + square * x * x);
            end
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * supply;
        fallback_on = V(fallback, vss) > half;
        slewing = V(slew_in, vss) > half && !fallback_on;
        line_capacitance = 1e-12;

        // band capacitance: the measured table near the lock band, a straight line elsewhere
        code = (V(band0, vss) > half) + 2 * (V(band1, vss) > half) + 4 * (V(band2, vss) > half)
             + 8 * (V(band3, vss) > half) + 16 * (V(band4, vss) > half);
        offset = code - band_centre;
        capacitance = cap_centre - cap_band * offset;
        if (offset == -3) capacitance = capacitance + cap_m3;
        if (offset == -2) capacitance = capacitance + cap_m2;
        if (offset == -1) capacitance = capacitance + cap_m1;
        if (offset == 0) capacitance = capacitance + cap_0;
        if (offset == 1) capacitance = capacitance + cap_p1;
        if (offset == 2) capacitance = capacitance + cap_p2;
        if (offset == 3) capacitance = capacitance + cap_p3;

        // tracking segment on vctrl, seven switched segments on their lines
        capacitance = capacitance + cap_track * share(V(vctrl, vss), shape_square);
        `LINE(seg0, line0)
        `LINE(seg1, line1)
        `LINE(seg2, line2)
        `LINE(seg3, line3)
        `LINE(seg4, line4)
        `LINE(seg5, line5)
        `LINE(seg6, line6)

        tuned = f_norm / sqrt(max(capacitance, 0.25)) * (1 + V(detune, vss)) * (1 + bias_pull * (V(bias, vss) - 1));
        I(frequency, vss) <+ V(frequency, vss) - 1e-9 * tuned;

        // The divider's phase in feedback periods is the free phase less an origin that follows it while restart
        // is high and holds when restart falls, so the first edge comes restart_cycles after restart crosses half
        // the supply. The free phase never jumps: a jump would sweep the outputs through every cycle in between.
        running = 0.5 * (1 + tanh(40 * (V(bias, vss) - bias_run)));
        hold = min(max((V(restart, vss) / max(supply, 0.1) - 0.45) / 0.1, 0), 1);
        rate = ($abstime > 0) ? tuned / division * running : 0;
        I(phase, vss) <+ ddt(1e-9 * V(phase, vss));
        I(phase, vss) <+ -1e-9 * rate;
        I(phase, vss) <+ 1e-15 * (V(phase, vss) - phase0);
        I(origin, vss) <+ ddt(1e-9 * V(origin, vss));
        I(origin, vss) <+ -1e-9 * hold * rate + hold * 1e-9 / origin_time * (V(origin, vss) - V(phase, vss));
        I(origin, vss) <+ 1e-15 * V(origin, vss);

        // outputs: low before the phase's first whole number, then fb and fb divided by two
        cycles = V(phase, vss) - V(origin, vss) - restart_cycles / division;
        fb_shape = cycles < -0.25 ? -1 : sin(`M_TWO_PI * cycles);
        count_shape = cycles < -0.5 ? -1 : sin(`M_PI * cycles);
        // While restart rises the origin catches up with the free phase through every cycle in between, so the
        // outputs are held low for as long as restart is high.
        fb_level = supply * 0.5 * (1 + tanh(sharpness * fb_shape)) * running * (1 - hold);
        count_level = supply * 0.5 * (1 + tanh(sharpness * count_shape)) * running * (1 - hold);
        I(fb, vss) <+ (V(fb, vss) - fb_level) / output_resistance;
        I(cnt_clk, vss) <+ (V(cnt_clk, vss) - count_level) / output_resistance;

        // The detector senses fb at the simulator's time points, so the step is cut as a rising edge nears.
        if (rate > 0 && hold == 0 && cycles > -0.25)
            $bound_step(max(edge_step, 0.3 * (floor(cycles) + 1 - cycles) / rate));
    end
endmodule

// Step bound while a rising input edge is under way, up to its crossing of half the supply (sensed high), so
// that an adc_bridge senses it within edge_step
module pll_edge(in, sensed, vdd, vss);
    inout in, sensed, vdd, vss;
    electrical in, sensed, vdd, vss;
    parameter real edge_step = 0.5e-12 from (0:inf);
    real level;

    analog begin
        level = V(in, vss) / max(V(vdd, vss), 0.1);
        if (level > 0.02 && level < 0.98 && V(sensed, vss) < 0.5)
            $bound_step(edge_step);
    end
endmodule
