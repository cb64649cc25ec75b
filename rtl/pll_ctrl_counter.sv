`timescale 1ns / 1ps

// Band counter in the cnt_clk domain. Each edge of cnt_clk has its own synchronised copy of the gate and its
// own counter, so a gate edge that lands on one sampling edge moves only that edge's count, by at most one. Once
// both gates have closed, the sum is registered and the acknowledge toggles, and the sum stays frozen until the
// next gate opens. A free-running divider gives the control domain a sign of counter activity.
module pll_ctrl_counter (
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       gate,
    output logic       acknowledge,
    output logic [9:0] count,
    output logic       activity
);

    logic       reset_n;
    logic       gate_rising;
    logic       gate_falling;
    logic       gate_falling_seen;
    logic       open_rising;
    logic       open_falling;
    logic [8:0] count_rising;
    logic [8:0] count_falling;
    logic [8:0] count_falling_seen;
    logic [1:0] state;
    logic [3:0] divider;

    localparam logic [1:0] IDLE = 2'd0, COUNTING = 2'd1, ADDING = 2'd2;

    pll_ctrl_reset u_reset (.clock(cnt_clk), .rst_n(rst_n), .reset_n(reset_n));

    // gate, once for each edge
    pll_ctrl_sync #(.FALLING(1'b0), .SALT(11)) u_gate_rising (
        .clock(cnt_clk), .reset_n(reset_n), .data(gate), .synced(gate_rising));
    pll_ctrl_sync #(.FALLING(1'b1), .SALT(23)) u_gate_falling (
        .clock(cnt_clk), .reset_n(reset_n), .data(gate), .synced(gate_falling));

    // rising-edge counter
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            open_rising  <= 1'b0;
            count_rising <= '0;
        end else begin
            open_rising <= gate_rising;
            if (gate_rising && !open_rising) count_rising <= 9'd1;
            else if (gate_rising && count_rising != '1) count_rising <= count_rising + 9'd1;
        end
    end

    // falling-edge counter
    always_ff @(negedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            open_falling  <= 1'b0;
            count_falling <= '0;
        end else begin
            open_falling <= gate_falling;
            if (gate_falling && !open_falling) count_falling <= 9'd1;
            else if (gate_falling && count_falling != '1) count_falling <= count_falling + 9'd1;
        end
    end

    // sum and acknowledge
    // The falling-edge gate and count are retimed to the rising edge, half a cycle. Both gates are then seen
    // closed before the sum is taken, and the adder has a whole cnt_clk cycle instead of half of one. The
    // retimed count is final by then, because the falling-edge count stops a cycle before the sum is taken.
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_falling_seen  <= 1'b0;
            count_falling_seen <= '0;
            state              <= IDLE;
            count              <= '0;
            acknowledge        <= 1'b0;
        end else begin
            gate_falling_seen  <= gate_falling;
            count_falling_seen <= count_falling;
            case (state)
                IDLE:
                    if (gate_rising || gate_falling_seen) state <= COUNTING;
                COUNTING:
                    if (!gate_rising && !gate_falling_seen && !gate_falling) begin
                        count <= {1'b0, count_rising} + {1'b0, count_falling_seen};
                        state <= ADDING;
                    end
                ADDING: begin
                    acknowledge <= !acknowledge;
                    state       <= IDLE;
                end
                default:
                    state <= IDLE;
            endcase
        end
    end

    // activity divider
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) divider <= '0;
        else divider <= divider + 4'd1;
    end

    assign activity = divider[3];

endmodule
