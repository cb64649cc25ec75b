`timescale 1ns / 1ps

// Count window on the control side: opens the counter's gate for a whole number of clk_ctl cycles, then waits
// for the counter's acknowledge, or gives up after a time-out. The count is taken only after the acknowledge has
// passed its synchroniser, so it has been frozen for at least two cycles. A start or abort during a window
// discards it, and a start waits until the counter has acknowledged the discarded one.
module pll_ctrl_window #(
    parameter int LONG_CYCLES = 128,
    parameter int SHORT_CYCLES = 32,
    parameter int TIMEOUT_CYCLES = 32
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       long_window,
    input  logic       abort,
    output logic       gate,
    input  logic       acknowledge,
    input  logic [9:0] count_in,
    output logic       done,
    output logic       timeout,
    output logic [9:0] count
);

    logic       acknowledge_synced;
    logic       expected;
    logic       discard;
    logic       pending;
    logic       pending_long;
    logic [1:0] state;
    logic [7:0] timer;

    localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, CLOSING = 2'd2;

    pll_ctrl_sync #(.SALT(37)) u_acknowledge (
        .clock(clock), .reset_n(reset_n), .data(acknowledge), .synced(acknowledge_synced));

`ifdef PLL_CTRL_TRACE
    // Simulation only: every window's end, how long its gate was open and its count, for the bench
    realtime opened_at = 0.0;
    realtime open_for = 0.0;

    always @(posedge gate) opened_at = $realtime;
    always @(negedge gate) open_for = $realtime - opened_at;
    always @(posedge clock) begin
        if (done) $display("pll_ctrl window %0.3f %0.3f %0d", $realtime, open_for, count);
        if (timeout) $display("pll_ctrl timeout %0.3f %0.3f", $realtime, open_for);
    end
`endif

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            gate         <= 1'b0;
            timer        <= '0;
            expected     <= 1'b0;
            discard      <= 1'b0;
            pending      <= 1'b0;
            pending_long <= 1'b0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            count        <= '0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;

            // a start or abort during a window discards it
            if (state != IDLE && (start || abort)) discard <= 1'b1;
            if (start) begin
                pending      <= 1'b1;
                pending_long <= long_window;
            end else if (abort) begin
                pending <= 1'b0;
            end

            case (state)
                IDLE:
                    if (start || pending) begin
                        gate    <= 1'b1;
                        timer   <= 8'((start ? long_window : pending_long) ? LONG_CYCLES - 1 : SHORT_CYCLES - 1);
                        discard <= 1'b0;
                        pending <= 1'b0;
                        state   <= OPEN;
                    end
                OPEN:
                    if (timer == 0 || start || abort) begin
                        gate     <= 1'b0;
                        expected <= !acknowledge_synced;
                        timer    <= 8'(TIMEOUT_CYCLES - 1);
                        state    <= CLOSING;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                CLOSING:
                    if (acknowledge_synced == expected || timer == 0) begin
                        if (!discard && !start && !abort) begin
                            done    <= acknowledge_synced == expected;
                            timeout <= acknowledge_synced != expected;
                            count   <= count_in;
                        end
                        state <= IDLE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
