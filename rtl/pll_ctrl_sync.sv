`timescale 1ns / 1ps

// Two-flop synchroniser, on either clock edge
module pll_ctrl_sync #(
    parameter bit FALLING = 1'b0,
    parameter bit RESET_VALUE = 1'b0,
    // Seeds this instance's random resolution in the metastable simulation model, and is unused elsewhere.
    /* verilator lint_off UNUSEDPARAM */
    parameter int SALT = 0
    /* verilator lint_on UNUSEDPARAM */
) (
    input  logic clock,
    input  logic reset_n,
    input  logic data,
    output logic synced
);

    logic first;

`ifdef PLL_CTRL_METASTABLE
    // Simulation only: data that changes within the aperture of a sampling edge, before or after it, leaves the
    // first flop at a random level, so a bench can put a request edge on the sampling point and see both outcomes.
    realtime changed_at = -1.0e9;
    realtime sampled_at = -1.0e9;
    integer  seed = `PLL_CTRL_SEED + SALT;

    always @(edge clock or negedge reset_n) begin
        if (!reset_n) begin
            first  <= RESET_VALUE;
            synced <= RESET_VALUE;
        end else if (clock == !FALLING) begin
            sampled_at = $realtime;
            synced <= first;
            if ($realtime - changed_at < `PLL_CTRL_APERTURE) first <= 1'($random(seed) & 1);
            else first <= data;
        end
    end

    always @(data) begin
        changed_at = $realtime;
        if (reset_n && $realtime - sampled_at < `PLL_CTRL_APERTURE) first <= 1'($random(seed) & 1);
    end
`else
    generate
        if (FALLING) begin : g_falling
            always_ff @(negedge clock or negedge reset_n) begin
                if (!reset_n) begin
                    first  <= RESET_VALUE;
                    synced <= RESET_VALUE;
                end else begin
                    first  <= data;
                    synced <= first;
                end
            end
        end else begin : g_rising
            always_ff @(posedge clock or negedge reset_n) begin
                if (!reset_n) begin
                    first  <= RESET_VALUE;
                    synced <= RESET_VALUE;
                end else begin
                    first  <= data;
                    synced <= first;
                end
            end
        end
    endgenerate
`endif

endmodule
