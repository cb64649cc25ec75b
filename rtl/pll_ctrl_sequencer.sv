`timescale 1ns / 1ps

// Calibration and lock sequencer on clk_ctl. After start-up it searches the band by five count windows with
// the control voltage preset, closes the loop and searches the segment count on the window comparators (the band
// in fallback mode), moving the band by one when that search ends outside. A short count window in range sets
// lock; while locked the windows keep running as the watch, a comparator held for 16 cycles in a row or for half
// of the last four 16-cycle blocks steps the segment count to track drift, and vctrl outside with no step left in
// its direction for the set time recalibrates. A calibration that cannot end inside the window leaves the loop
// closed on the last code tried and sets cal_fail.
module pll_ctrl_sequencer #(
    parameter int STARTUP_MIN = 24,
    parameter int STARTUP_MAX = 94,
    parameter int ACTIVITY_EDGES = 4,
    parameter int PRESET_WAIT = 32,
    parameter int FIRST_SETTLE = 10,
    parameter int BAND_SETTLE = 5,
    parameter int RESTART_HOLD = 2,
    // After a restart the loop pulls in the first feedback edge's lag from its reference edge, up to about 1 ns
    // with the last divider stage's gate (doc/notes, calibration after a divider restart). At slow one tracking
    // segment closes only about 10 ps of it a reference cycle and vctrl overshoots the window on the way, so the
    // segment search reads the comparators 160 cycles (1.7 us) after each restart. Fallback's trim has about seven
    // times the gain and keeps 94.
    parameter int ACQUIRE_WAIT = 160,
    parameter int SEGMENT_WAIT = 160,
    parameter int TRIM_WAIT = 94,
    parameter int TRACK_PERSIST = 16,
    parameter int VOTE_BLOCKS = 4,
    parameter int INSIDE_SETTLE = 64,
    parameter int TRACK_WAIT = 384,
    parameter int OUTSIDE_LIMIT = 512,
    parameter int BAND_SEGMENTS = 4,
    parameter int BAND_MOVES = 1,
    parameter int TRIM_MOVES = 2
) (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       vc_high,
    input  logic       vc_low,
    input  logic       activity,

    output logic       window_start,
    output logic       window_long,
    output logic       window_abort,
    input  logic       window_done,
    input  logic       window_timeout,
    input  logic [9:0] window_count,

    input  logic       mode_request,
    input  logic       tracking_enable,
    input  logic       recalibrate,
    output logic       lock,
    output logic       cal_fail,
    output logic       out_of_range_event,

    output logic [4:0] band,
    output logic [2:0] segments,
    output logic       fallback,
    output logic       slew,
    output logic       startup,
    output logic       preset,
    output logic       pfd_enable,
    output logic       restart
);

    typedef enum logic [3:0] {
        STARTUP, PREPARE, SEARCH_WAIT, SEARCH_COUNT, EDGE_WAIT, EDGE_COUNT, RESTART, SETTLE, DECIDE,
        LOCK_COUNT, LOCKED, FAILED
    } state_t;

    localparam logic [9:0] LONG_TARGET = 10'd256;
    localparam logic [9:0] SHORT_TARGET = 10'd64;
    localparam int PHASE_BITS = $clog2(TRACK_PERSIST);
    localparam int BLOCK_BITS = $clog2(TRACK_PERSIST + 1);
    localparam int VOTE_BITS = $clog2(TRACK_PERSIST * VOTE_BLOCKS + 1);

    state_t     state;
    state_t     after_settle;
    logic [9:0] timer;
    logic [9:0] settle_cycles;
    logic [2:0] activity_edges;
    logic       activity_seen;
    logic [2:0] bit_index;
    logic [3:0] low_bound;
    logic [3:0] high_bound;
    logic [1:0] moves;
    logic       last_error;
    logic       failed_on_timeout;
    logic       reference_valid;
    logic [9:0] reference;
    logic [4:0] high_run;
    logic [4:0] low_run;
    logic [PHASE_BITS-1:0] vote_phase;
    logic [BLOCK_BITS-1:0] high_block;
    logic [BLOCK_BITS-1:0] low_block;
    logic [VOTE_BLOCKS-1:0][BLOCK_BITS-1:0] high_blocks;
    logic [VOTE_BLOCKS-1:0][BLOCK_BITS-1:0] low_blocks;
    logic [VOTE_BITS-1:0] high_votes;
    logic [VOTE_BITS-1:0] low_votes;
    logic       votes_new;
    logic [6:0] inside_run;
    logic [8:0] step_timer;
    logic [9:0] outside_timer;

    logic       in_window;
    logic       short_error;
    logic       drift_error;
    logic       up_left;
    logic       down_left;
    logic       high_held;
    logic       low_held;
    logic       step_up;
    logic       step_down;
    logic       outside_stuck;
    logic       kept;
    logic [4:0] searched_band;
    logic [3:0] raised_low;
    logic [3:0] lowered_high;
    logic [2:0] middle_up;
    logic [2:0] middle_down;

    assign in_window = !vc_high && !vc_low;
    assign short_error = window_count <= SHORT_TARGET - 10'd2 || window_count >= SHORT_TARGET + 10'd2;
    // Against the reference in cal_fail we allow two counts, because a free-running oscillator quantises
    // separately on each edge and can read two apart from one window to the next.
    assign drift_error = window_count + 10'd3 <= reference || window_count >= reference + 10'd3;
    // A tracking step needs its comparator held for TRACK_PERSIST cycles in a row, or for half of the last
    // VOTE_BLOCKS blocks of TRACK_PERSIST cycles, judged as each block ends: a comparator chattering near 50%
    // duty at a threshold never holds 16 in a row, and a single sweep through the window in a cycle slip (a few
    // tens of ns) wins neither.
    always_comb begin
        high_votes = '0;
        low_votes  = '0;
        for (int block = 0; block < VOTE_BLOCKS; block++) begin
            high_votes = high_votes + VOTE_BITS'(high_blocks[block]);
            low_votes  = low_votes + VOTE_BITS'(low_blocks[block]);
        end
    end
    assign votes_new = vote_phase == '0;
    assign up_left = !fallback && tracking_enable && segments != 3'd7;
    assign down_left = !fallback && tracking_enable && segments != 3'd0;
    assign high_held = high_run == 5'(TRACK_PERSIST)
                       || (votes_new && high_votes >= VOTE_BITS'(TRACK_PERSIST * VOTE_BLOCKS / 2));
    assign low_held = low_run == 5'(TRACK_PERSIST)
                      || (votes_new && low_votes >= VOTE_BITS'(TRACK_PERSIST * VOTE_BLOCKS / 2));
    assign step_up = up_left && high_held;
    assign step_down = down_left && low_held;
    // outside with no tracking step left in the direction of vctrl (SR-1)
    assign outside_stuck = (vc_high && !up_left) || (vc_low && !down_left);
    assign kept = window_count <= LONG_TARGET;
    assign searched_band = kept ? band : band & ~(5'd1 << bit_index);

    // next trial of the segment search, the upper middle of the bounds that remain
    assign raised_low = {1'b0, segments} + 4'd1;
    assign lowered_high = {1'b0, segments} - 4'd1;
    assign middle_up = 3'((raised_low + high_bound + 4'd1) >> 1);
    assign middle_down = 3'((low_bound + lowered_high + 4'd1) >> 1);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state              <= STARTUP;
            after_settle       <= DECIDE;
            timer              <= '0;
            settle_cycles      <= '0;
            activity_edges     <= '0;
            activity_seen      <= 1'b0;
            bit_index          <= 3'd4;
            low_bound          <= 4'd0;
            high_bound         <= 4'd7;
            moves              <= '0;
            last_error         <= 1'b0;
            failed_on_timeout  <= 1'b0;
            reference_valid    <= 1'b0;
            reference          <= '0;
            high_run           <= '0;
            low_run            <= '0;
            vote_phase         <= '0;
            high_block         <= '0;
            low_block          <= '0;
            high_blocks        <= '0;
            low_blocks         <= '0;
            inside_run         <= '0;
            step_timer         <= '0;
            outside_timer      <= '0;
            window_start       <= 1'b0;
            window_long        <= 1'b0;
            window_abort       <= 1'b0;
            lock               <= 1'b0;
            cal_fail           <= 1'b0;
            out_of_range_event <= 1'b0;
            band               <= 5'd16;
            segments           <= 3'd4;
            fallback           <= 1'b0;
            slew               <= 1'b0;
            startup            <= 1'b1;
            preset             <= 1'b1;
            pfd_enable         <= 1'b0;
            restart            <= 1'b0;
        end else begin
            window_start       <= 1'b0;
            window_abort       <= 1'b0;
            out_of_range_event <= 1'b0;
            activity_seen      <= activity;

            // how long each comparator, or neither, has held, and each comparator's votes in the current
            // block and the last VOTE_BLOCKS blocks
            if (!vc_high) high_run <= '0;
            else if (high_run != 5'(TRACK_PERSIST)) high_run <= high_run + 5'd1;
            if (!vc_low) low_run <= '0;
            else if (low_run != 5'(TRACK_PERSIST)) low_run <= low_run + 5'd1;
            if (vote_phase == PHASE_BITS'(TRACK_PERSIST - 1)) begin
                vote_phase  <= '0;
                high_blocks <= {high_blocks[VOTE_BLOCKS-2:0], high_block + BLOCK_BITS'(vc_high)};
                low_blocks  <= {low_blocks[VOTE_BLOCKS-2:0], low_block + BLOCK_BITS'(vc_low)};
                high_block  <= '0;
                low_block   <= '0;
            end else begin
                vote_phase <= vote_phase + PHASE_BITS'(1);
                high_block <= high_block + BLOCK_BITS'(vc_high);
                low_block  <= low_block + BLOCK_BITS'(vc_low);
            end
            if (!in_window) inside_run <= '0;
            else if (inside_run != 7'(INSIDE_SETTLE)) inside_run <= inside_run + 7'd1;

            if (state == STARTUP) begin
                // start-up: ends on seen counter activity, or at its limit
                if (activity != activity_seen && activity_edges != 3'(ACTIVITY_EDGES)) activity_edges <= activity_edges + 3'd1;
                timer <= timer + 10'd1;
                if ((activity_edges == 3'(ACTIVITY_EDGES) && timer >= 10'(STARTUP_MIN)) || timer == 10'(STARTUP_MAX)) begin
                    startup   <= 1'b0;
                    fallback  <= mode_request;
                    bit_index <= 3'd4;
                    timer     <= 10'(FIRST_SETTLE - 1);
                    state     <= SEARCH_WAIT;
                end

            end else if (recalibrate && state != PREPARE) begin
                window_abort <= 1'b1;
                lock         <= 1'b0;
                cal_fail     <= 1'b0;
                slew         <= 1'b0;
                preset       <= 1'b1;
                pfd_enable   <= 1'b0;
                restart      <= 1'b0;
                band         <= 5'd16;
                segments     <= 3'd4;
                timer        <= 10'(PRESET_WAIT - 1);
                state        <= PREPARE;

            end else begin
                case (state)
                    // recalibration: preset and start codes, then the band search in the mode now written
                    PREPARE:
                        if (timer == 0) begin
                            fallback  <= mode_request;
                            bit_index <= 3'd4;
                            timer     <= 10'(BAND_SETTLE - 1);
                            state     <= SEARCH_WAIT;
                        end else begin
                            timer <= timer - 10'd1;
                        end

                    // band search, one bit a window, ties kept on the faster band
                    SEARCH_WAIT:
                        if (timer == 0) begin
                            window_start <= 1'b1;
                            window_long  <= 1'b1;
                            state        <= SEARCH_COUNT;
                        end else begin
                            timer <= timer - 10'd1;
                        end

                    SEARCH_COUNT:
                        if (window_timeout) begin
                            cal_fail          <= 1'b1;
                            failed_on_timeout <= 1'b1;
                            preset            <= 1'b0;
                            pfd_enable        <= 1'b0;
                            restart           <= 1'b1;
                            timer             <= 10'(RESTART_HOLD - 1);
                            settle_cycles     <= 10'(ACQUIRE_WAIT - 1);
                            after_settle      <= FAILED;
                            state             <= RESTART;
                        end else if (window_done) begin
                            band <= searched_band;
                            if (bit_index != 0) begin
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index              <= bit_index - 3'd1;
                                timer                  <= 10'(BAND_SETTLE - 1);
                                state                  <= SEARCH_WAIT;
                            end else if (searched_band == 5'd0) begin
                                // band 0 was never counted, and out_of_range needs its count
                                timer <= 10'(BAND_SETTLE - 1);
                                state <= EDGE_WAIT;
                            end else begin
                                if (searched_band == 5'd31 && window_count + 10'd1 < LONG_TARGET) out_of_range_event <= 1'b1;
                                preset        <= 1'b0;
                                pfd_enable    <= 1'b0;
                                restart       <= 1'b1;
                                moves         <= '0;
                                low_bound     <= 4'd0;
                                high_bound    <= 4'd7;
                                timer         <= 10'(RESTART_HOLD - 1);
                                settle_cycles <= 10'(ACQUIRE_WAIT - 1);
                                after_settle  <= DECIDE;
                                state         <= RESTART;
                            end
                        end

                    EDGE_WAIT:
                        if (timer == 0) begin
                            window_start <= 1'b1;
                            window_long  <= 1'b1;
                            state        <= EDGE_COUNT;
                        end else begin
                            timer <= timer - 10'd1;
                        end

                    EDGE_COUNT:
                        if (window_timeout || window_done) begin
                            if (window_timeout) begin
                                cal_fail          <= 1'b1;
                                failed_on_timeout <= 1'b1;
                                after_settle      <= FAILED;
                            end else begin
                                if (window_count > LONG_TARGET + 10'd1) out_of_range_event <= 1'b1;
                                after_settle <= DECIDE;
                            end
                            preset        <= 1'b0;
                            pfd_enable    <= 1'b0;
                            restart       <= 1'b1;
                            moves         <= '0;
                            low_bound     <= 4'd0;
                            high_bound    <= 4'd7;
                            timer         <= 10'(RESTART_HOLD - 1);
                            settle_cycles <= 10'(ACQUIRE_WAIT - 1);
                            state         <= RESTART;
                        end

                    // feedback divider restart, released on a clk_ctl edge with the detector
                    RESTART:
                        if (timer == 0) begin
                            restart    <= 1'b0;
                            pfd_enable <= 1'b1;
                            timer      <= settle_cycles;
                            state      <= SETTLE;
                        end else begin
                            timer <= timer - 10'd1;
                        end

                    SETTLE:
                        if (timer == 0) begin
                            if (after_settle == FAILED) begin
                                last_error      <= 1'b0;
                                reference_valid <= 1'b0;
                                window_start    <= 1'b1;
                                window_long     <= 1'b0;
                            end
                            state <= after_settle;
                        end else begin
                            timer <= timer - 10'd1;
                        end

                    // segment search, or the band trim of fallback mode
                    DECIDE:
                        if (in_window) begin
                            last_error   <= 1'b0;
                            window_start <= 1'b1;
                            window_long  <= 1'b0;
                            state        <= LOCK_COUNT;
                        end else if (!fallback && vc_high && {1'b0, segments} != high_bound) begin
                            low_bound <= raised_low;
                            segments  <= middle_up;
                            pfd_enable    <= 1'b0;
                            restart       <= 1'b1;
                            timer         <= 10'(RESTART_HOLD - 1);
                            settle_cycles <= 10'(SEGMENT_WAIT - 1);
                            after_settle  <= DECIDE;
                            state         <= RESTART;
                        end else if (!fallback && vc_low && {1'b0, segments} != low_bound) begin
                            high_bound <= lowered_high;
                            segments   <= middle_down;
                            pfd_enable    <= 1'b0;
                            restart       <= 1'b1;
                            timer         <= 10'(RESTART_HOLD - 1);
                            settle_cycles <= 10'(SEGMENT_WAIT - 1);
                            after_settle  <= DECIDE;
                            state         <= RESTART;
                        end else if (moves == 2'(fallback ? TRIM_MOVES : BAND_MOVES)
                                     || (vc_high && band == 5'd31) || (vc_low && band == 5'd0)) begin
                            // the last move failed too: the loop stays closed on this code
                            cal_fail          <= 1'b1;
                            failed_on_timeout <= 1'b0;
                            reference_valid   <= 1'b0;
                            last_error        <= 1'b0;
                            window_start      <= 1'b1;
                            window_long       <= 1'b0;
                            state             <= FAILED;
                        end else begin
                            // band move, restarting on the segment count nearest the old frequency
                            moves      <= moves + 2'd1;
                            low_bound  <= 4'd0;
                            high_bound <= 4'd7;
                            if (vc_high) begin
                                band <= band + 5'd1;
                                if (!fallback) segments <= segments >= 3'(BAND_SEGMENTS) ? segments - 3'(BAND_SEGMENTS) : 3'd0;
                            end else begin
                                band <= band - 5'd1;
                                if (!fallback) segments <= segments <= 3'(7 - BAND_SEGMENTS) ? segments + 3'(BAND_SEGMENTS) : 3'd7;
                            end
                            pfd_enable    <= 1'b0;
                            restart       <= 1'b1;
                            timer         <= 10'(RESTART_HOLD - 1);
                            settle_cycles <= 10'((fallback ? TRIM_WAIT : ACQUIRE_WAIT) - 1);
                            after_settle  <= DECIDE;
                            state         <= RESTART;
                        end

                    // lock window
                    LOCK_COUNT:
                        if (window_timeout) begin
                            cal_fail          <= 1'b1;
                            failed_on_timeout <= 1'b1;
                            reference_valid   <= 1'b0;
                            last_error        <= 1'b0;
                            window_start      <= 1'b1;
                            window_long       <= 1'b0;
                            state             <= FAILED;
                        end else if (window_done) begin
                            if (short_error && last_error) begin
                                timer  <= 10'(PRESET_WAIT - 1);
                                preset <= 1'b1;
                                pfd_enable <= 1'b0;
                                band   <= 5'd16;
                                segments <= 3'd4;
                                state  <= PREPARE;
                            end else if (short_error) begin
                                last_error   <= 1'b1;
                                window_start <= 1'b1;
                                window_long  <= 1'b0;
                            end else if (!in_window) begin
                                state <= DECIDE;
                            end else begin
                                lock          <= 1'b1;
                                slew          <= !fallback;
                                last_error    <= 1'b0;
                                step_timer    <= '0;
                                outside_timer <= '0;
                                window_start  <= 1'b1;
                                window_long   <= 1'b0;
                                state         <= LOCKED;
                            end
                        end

                    // locked: the watch windows run back to back, and the comparators track drift
                    LOCKED: begin
                        // Only time outside with no step left in that direction counts towards recalibration,
                        // so a comparator chattering at a threshold cannot clear lock while steps remain. A cycle
                        // slip sweeps vctrl through the window for a few tens of nanoseconds, so only a settled
                        // stay inside clears that time.
                        if (step_timer != 0) step_timer <= step_timer - 9'd1;
                        if (inside_run == 7'(INSIDE_SETTLE)) begin
                            outside_timer <= '0;
                        end else if (step_timer == 0 && (step_up || step_down)) begin
                            segments      <= step_up ? segments + 3'd1 : segments - 3'd1;
                            step_timer    <= 9'(TRACK_WAIT);
                            outside_timer <= '0;
                        end else if (step_timer == 0 && outside_stuck) begin
                            outside_timer <= outside_timer + 10'd1;
                        end

                        if (window_timeout) begin
                            lock              <= 1'b0;
                            slew              <= 1'b0;
                            cal_fail          <= 1'b1;
                            failed_on_timeout <= 1'b1;
                            reference_valid   <= 1'b0;
                            last_error        <= 1'b0;
                            window_start      <= 1'b1;
                            window_long       <= 1'b0;
                            state             <= FAILED;
                        end else if ((window_done && short_error && last_error) || outside_timer == 10'(OUTSIDE_LIMIT)) begin
                            // two count errors in a row, or vctrl outside with no step left: recalibrate
                            window_abort <= 1'b1;
                            lock         <= 1'b0;
                            slew         <= 1'b0;
                            preset       <= 1'b1;
                            pfd_enable   <= 1'b0;
                            band         <= 5'd16;
                            segments     <= 3'd4;
                            timer        <= 10'(PRESET_WAIT - 1);
                            state        <= PREPARE;
                        end else if (window_done) begin
                            last_error   <= short_error;
                            window_start <= 1'b1;
                            window_long  <= 1'b0;
                        end
                    end

                    // calibration failed: the loop stays closed until recalibrate or a count error
                    FAILED:
                        if (window_done) begin
                            if (failed_on_timeout || (reference_valid && drift_error)) begin
                                if (last_error) begin
                                    cal_fail   <= 1'b0;
                                    preset     <= 1'b1;
                                    pfd_enable <= 1'b0;
                                    band       <= 5'd16;
                                    segments   <= 3'd4;
                                    timer      <= 10'(PRESET_WAIT - 1);
                                    state      <= PREPARE;
                                end else begin
                                    last_error   <= 1'b1;
                                    window_start <= 1'b1;
                                    window_long  <= 1'b0;
                                end
                            end else begin
                                if (!reference_valid) reference <= window_count;
                                reference_valid <= 1'b1;
                                last_error      <= 1'b0;
                                window_start    <= 1'b1;
                                window_long     <= 1'b0;
                            end
                        end else if (window_timeout) begin
                            last_error   <= 1'b0;
                            window_start <= 1'b1;
                            window_long  <= 1'b0;
                        end

                    default:
                        state <= PREPARE;
                endcase
            end
        end
    end

endmodule
