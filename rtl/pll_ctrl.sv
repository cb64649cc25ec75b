`timescale 1ns / 1ps

// Control logic of the PLL. The sequencer on clk_ctl calibrates band and segments from counts of cnt_clk and
// from the window comparators, then watches lock and tracks drift. The band counter runs on cnt_clk with its
// own reset synchroniser and talks to clk_ctl through a gate and a toggle acknowledge, and every other input
// passes a two-flop synchroniser.
module pll_ctrl (
    input  logic       clk_ctl,
    input  logic       cnt_clk,
    input  logic       vc_hi,
    input  logic       vc_lo,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [1:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    output logic [4:0] band,
    output logic [6:0] seg,
    output logic       fallback,
    output logic       slew,
    output logic       startup,
    output logic [3:0] icp,
    output logic       preset,
    output logic       pfd_en,
    output logic       restart,
    output logic       lock,
    output logic       out_of_range,
    output logic       cal_fail,
    output logic [7:0] cfg_rdata
);

    logic       reset_n;
    logic       gate;
    logic       acknowledge;
    logic [9:0] counted;
    logic       activity;
    logic       activity_synced;
    logic       vc_high;
    logic       vc_low;
    logic       window_start;
    logic       window_long;
    logic       window_abort;
    logic       window_done;
    logic       window_timeout;
    logic [9:0] window_count;
    logic       mode;
    logic       recalibrate;
    logic       tracking_enable;
    logic       out_of_range_event;
    logic [2:0] segments;

    pll_ctrl_reset u_reset (.clock(clk_ctl), .rst_n(rst_n), .reset_n(reset_n));

    // counter domain
    pll_ctrl_counter u_counter (
        .cnt_clk(cnt_clk), .rst_n(rst_n), .gate(gate), .acknowledge(acknowledge), .count(counted),
        .activity(activity));

    pll_ctrl_window u_window (
        .clock(clk_ctl), .reset_n(reset_n), .start(window_start), .long_window(window_long),
        .abort(window_abort), .gate(gate), .acknowledge(acknowledge), .count_in(counted), .done(window_done),
        .timeout(window_timeout), .count(window_count));

    // synchronised inputs
    pll_ctrl_sync #(.SALT(53)) u_activity (
        .clock(clk_ctl), .reset_n(reset_n), .data(activity), .synced(activity_synced));
    pll_ctrl_filter #(.SALT(61)) u_vc_hi (
        .clock(clk_ctl), .reset_n(reset_n), .comparator(vc_hi), .filtered(vc_high));
    pll_ctrl_filter #(.SALT(67)) u_vc_lo (
        .clock(clk_ctl), .reset_n(reset_n), .comparator(vc_lo), .filtered(vc_low));

    pll_ctrl_registers u_registers (
        .clock(clk_ctl), .reset_n(reset_n), .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
        .cfg_rdata(cfg_rdata), .mode(mode), .recalibrate(recalibrate), .tracking_enable(tracking_enable),
        .icp(icp), .out_of_range(out_of_range), .out_of_range_event(out_of_range_event), .lock(lock),
        .cal_fail(cal_fail), .band(band), .segments(segments));

    pll_ctrl_sequencer u_sequencer (
        .clock(clk_ctl), .reset_n(reset_n), .vc_high(vc_high), .vc_low(vc_low), .activity(activity_synced),
        .window_start(window_start), .window_long(window_long), .window_abort(window_abort),
        .window_done(window_done), .window_timeout(window_timeout), .window_count(window_count),
        .mode_request(mode), .tracking_enable(tracking_enable), .recalibrate(recalibrate), .lock(lock),
        .cal_fail(cal_fail), .out_of_range_event(out_of_range_event), .band(band), .segments(segments),
        .fallback(fallback), .slew(slew), .startup(startup), .preset(preset), .pfd_enable(pfd_en),
        .restart(restart));

    // segment lines, a thermometer code from a register so no decode glitch reaches the bank
    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) seg <= 7'b0001111;
        else for (int line = 0; line < 7; line++) seg[line] <= 3'(line) < segments;
    end

endmodule
