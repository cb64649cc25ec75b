`timescale 1ns / 1ps

// Register port. cfg_we passes a two-flop synchroniser, and address and data are captured on the rising edge
// of the synchronised strobe, so a strobe held for any time writes once. The host must hold address and data
// from the strobe's rise until four clk_ctl cycles have passed.
module pll_ctrl_registers (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       cfg_we,
    input  logic [1:0] cfg_addr,
    // no register uses the top four data bits
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] cfg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] cfg_rdata,
    // control side
    output logic       mode,
    output logic       recalibrate,
    output logic       tracking_enable,
    output logic [3:0] icp,
    output logic       out_of_range,
    input  logic       out_of_range_event,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic [4:0] band,
    input  logic [2:0] segments
);

    localparam logic [1:0] CTRL = 2'd0, PUMP = 2'd1, STATUS = 2'd2, CODES = 2'd3;

    logic we_synced;
    logic we_seen;
    logic write;

    pll_ctrl_sync #(.SALT(41)) u_we (.clock(clock), .reset_n(reset_n), .data(cfg_we), .synced(we_synced));

    assign write = we_synced && !we_seen;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            we_seen         <= 1'b0;
            mode            <= 1'b0;
            recalibrate     <= 1'b0;
            tracking_enable <= 1'b1;
            icp             <= 4'd8;
            out_of_range    <= 1'b0;
        end else begin
            we_seen     <= we_synced;
            recalibrate <= 1'b0;

            if (write && cfg_addr == CTRL) begin
                mode            <= cfg_wdata[0];
                recalibrate     <= cfg_wdata[1];
                tracking_enable <= cfg_wdata[2];
            end
            if (write && cfg_addr == PUMP) icp <= cfg_wdata[3:0];

            // a new event wins over a clear in the same cycle
            if (out_of_range_event) out_of_range <= 1'b1;
            else if (write && cfg_addr == STATUS && cfg_wdata[1]) out_of_range <= 1'b0;
        end
    end

    always_comb begin
        case (cfg_addr)
            CTRL:   cfg_rdata = {5'd0, tracking_enable, 1'b0, mode};
            PUMP:   cfg_rdata = {4'd0, icp};
            STATUS: cfg_rdata = {5'd0, cal_fail, out_of_range, lock};
            CODES:  cfg_rdata = {segments, band};
        endcase
    end

endmodule
