`timescale 1ns / 1ps

// Comparator input: two-flop synchroniser, then a majority of the last five samples
module pll_ctrl_filter #(
    parameter int SALT = 0
) (
    input  logic clock,
    input  logic reset_n,
    input  logic comparator,
    output logic filtered
);

    logic       synced;
    logic [4:0] history;
    logic [2:0] ones;

    pll_ctrl_sync #(.SALT(SALT)) u_sync (.clock(clock), .reset_n(reset_n), .data(comparator), .synced(synced));

    assign ones = 3'(history[0]) + 3'(history[1]) + 3'(history[2]) + 3'(history[3]) + 3'(history[4]);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history  <= '0;
            filtered <= 1'b0;
        end else begin
            history  <= {history[3:0], synced};
            filtered <= ones >= 3'd3;
        end
    end

endmodule
