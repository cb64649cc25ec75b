`timescale 1ns / 1ps

// Reset synchroniser: asserted at once, released on the second clock edge
module pll_ctrl_reset (
    input  logic clock,
    input  logic rst_n,
    output logic reset_n
);

    logic first;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            first   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first   <= 1'b1;
            reset_n <= first;
        end
    end

endmodule
