module ascilo_sequencer #(
    // bias and DAC settling after start, reference cycles
    parameter int unsigned SETTLE_CYCLES = 100,
    // a fine result this close to either end also tries the neighbour band
    parameter int unsigned NEAR_END = 8,
    // 64-cycle count windows in lock between two calibrations, 2^16 reference cycles
    parameter int unsigned REPEAT_WINDOWS = 1024
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              run,
    input  logic              manual,
    input  logic              injection,
    input  logic              n10,
    input  logic [1:0]        preset_range,
    input  logic [4:0]        preset_coarse,
    input  logic [6:0]        preset_fine,
    input  logic              count_done,
    input  logic signed [11:0] count_error,
    input  logic              lock_restart,
    input  logic              locked,
    input  logic              calibrating,
    output logic [2:0]        state,
    output logic [1:0]        range,
    output logic [4:0]        coarse,
    output logic [6:0]        fine,
    output logic              inject,
    output logic              track,
    output logic              calibrate,
    output logic              count_start,
    output logic              count_long,
    output logic              failed
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COARSE = 3'd2;
    localparam logic [2:0] FINE = 3'd3;
    localparam logic [2:0] CALIBRATE = 3'd4;
    localparam logic [2:0] TRACK = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    localparam logic [4:0] COARSE_MID = 5'd16;
    localparam logic [6:0] FINE_MID = 7'd64;
    localparam logic [1:0] RANGE_COUNTED = 2'd2;

    // nominal current of each range, thousandths of range 2's
    localparam int SCALE_0 = 700;
    localparam int SCALE_1 = 850;
    localparam int SCALE_2 = 1000;
    localparam int SCALE_3 = 1200;

    // Least count error at range 2 and code 16 from which the lower of two neighbouring ranges
    // lies nearer the target in ratio. With a window of W = 16 N ring cycles that band runs at
    // (W + e) / W of the target, and the limit lies at the geometric mean of the two scales.
    function automatic int lower_from(input int ndiv, input int lower, input int upper);
        longint window;
        longint counted;

        window = 16 * ndiv;
        for (longint error = -window; error <= window; error++) begin
            counted = window + error;
            if (window * window * 1000000 < longint'(lower) * upper * counted * counted)
                return int'(error);
        end
        return int'(window) + 1;
    endfunction

    localparam logic signed [11:0] LOWER_01_N10 = 12'(lower_from(10, SCALE_0, SCALE_1));
    localparam logic signed [11:0] LOWER_12_N10 = 12'(lower_from(10, SCALE_1, SCALE_2));
    localparam logic signed [11:0] LOWER_23_N10 = 12'(lower_from(10, SCALE_2, SCALE_3));
    localparam logic signed [11:0] LOWER_01_N8 = 12'(lower_from(8, SCALE_0, SCALE_1));
    localparam logic signed [11:0] LOWER_12_N8 = 12'(lower_from(8, SCALE_1, SCALE_2));
    localparam logic signed [11:0] LOWER_23_N8 = 12'(lower_from(8, SCALE_2, SCALE_3));

    logic [2:0] bit_index;
    logic [7:0] timer;
    logic       neighbour;
    logic       forced;
    logic       upward;
    logic [4:0] best_coarse;
    logic [6:0] best_fine;
    logic       picking;
    logic       range_moved;
    logic       range_up;

    logic [2:0] state_next;
    logic [4:0] coarse_next;
    logic [6:0] fine_next;
    logic [2:0] bit_next;
    logic [7:0] timer_next;
    logic       neighbour_next;
    logic       forced_next;
    logic       upward_next;
    logic [4:0] best_coarse_next;
    logic [6:0] best_fine_next;
    logic [1:0] range_next;
    logic       picking_next;
    logic       range_moved_next;
    logic       range_up_next;
    logic       start_next;
    logic       calibrate_next;
    logic [9:0] windows;
    logic       repeat_due;

    logic       fast;
    logic       slow;
    logic [6:0] result;
    logic       low_end;
    logic       high_end;
    logic       near_low;
    logic       near_high;
    logic [6:0] distance;
    logic [6:0] best_distance;
    logic [1:0] picked;
    logic       can_rise;
    logic       can_fall;
    logic       beyond;
    logic       low_limit;
    logic       high_limit;

    assign fast = count_error > 12'sd0;
    assign slow = count_error < 12'sd0;

    // fine result of the search step now ending
    always_comb begin
        result = fine;
        if (fast)
            result[bit_index] = 1'b0;
        low_end = result == 7'd0;
        high_end = result == 7'd127;
        near_low = result <= 7'(NEAR_END);
        near_high = result >= 7'(127 - NEAR_END);
        distance = (result >= FINE_MID) ? result - FINE_MID : FINE_MID - result;
        best_distance = (best_fine >= FINE_MID) ? best_fine - FINE_MID : FINE_MID - best_fine;
        low_limit = low_end && coarse == 5'd0;
        high_limit = high_end && coarse == 5'd31;
    end

    // range nearest the target from the count at range 2 and code 16
    always_comb begin
        if (count_error >= (n10 ? LOWER_01_N10 : LOWER_01_N8))
            picked = 2'd0;
        else if (count_error >= (n10 ? LOWER_12_N10 : LOWER_12_N8))
            picked = 2'd1;
        else if (count_error >= (n10 ? LOWER_23_N10 : LOWER_23_N8))
            picked = 2'd2;
        else
            picked = 2'd3;
    end

    // after one saturated search the range moves on only the same way
    assign can_rise = range != 2'd3 && !(range_moved && !range_up);
    assign can_fall = range != 2'd0 && !(range_moved && range_up);

    // while locked, the calibration repeats every REPEAT_WINDOWS count windows
    assign repeat_due = state == TRACK && injection && !manual && locked && !calibrating
                        && count_done && windows == 10'(REPEAT_WINDOWS - 1);

    always_comb begin
        state_next = state;
        range_next = range;
        coarse_next = coarse;
        fine_next = fine;
        bit_next = bit_index;
        timer_next = timer;
        neighbour_next = neighbour;
        forced_next = forced;
        upward_next = upward;
        best_coarse_next = best_coarse;
        best_fine_next = best_fine;
        picking_next = picking;
        range_moved_next = range_moved;
        range_up_next = range_up;
        start_next = 1'b0;
        calibrate_next = repeat_due;
        beyond = 1'b0;

        case (state)
            IDLE: begin
                range_next = manual ? preset_range : RANGE_COUNTED;
                coarse_next = manual ? preset_coarse : COARSE_MID;
                fine_next = manual ? preset_fine : FINE_MID;
                timer_next = 8'd0;
                if (run)
                    state_next = SETTLE;
            end

            SETTLE: begin
                timer_next = timer + 8'd1;
                if (timer == 8'(SETTLE_CYCLES - 1)) begin
                    start_next = 1'b1;
                    state_next = manual ? TRACK : COARSE;
                    bit_next = 3'd4;
                    picking_next = !manual;
                    range_moved_next = 1'b0;
                end
            end

            // The first count, at range 2 and code 16, picks the range. Where that is range 2
            // it also serves as the first step of the binary search of the band, fine at
            // mid-scale. A search that ends at code 0 or 31 moves one range that way.
            COARSE: begin
                if (count_done) begin
                    start_next = 1'b1;
                    picking_next = 1'b0;
                    if (picking && picked != range) begin
                        range_next = picked;
                    end else begin
                        if (fast)
                            coarse_next[bit_index] = 1'b0;
                        if (bit_index != 3'd0) begin
                            bit_next = bit_index - 3'd1;
                            coarse_next[bit_index - 3'd1] = 1'b1;
                        end else if (coarse_next == 5'd31 && can_rise) begin
                            range_next = range + 2'd1;
                            range_moved_next = 1'b1;
                            range_up_next = 1'b1;
                            coarse_next = COARSE_MID;
                            bit_next = 3'd4;
                        end else if (coarse_next == 5'd0 && can_fall) begin
                            range_next = range - 2'd1;
                            range_moved_next = 1'b1;
                            range_up_next = 1'b0;
                            coarse_next = COARSE_MID;
                            bit_next = 3'd4;
                        end else begin
                            state_next = FINE;
                            fine_next = FINE_MID;
                            bit_next = 3'd6;
                            neighbour_next = 1'b0;
                            forced_next = 1'b0;
                        end
                    end
                end
            end

            // binary search of the fine code, then the neighbour band
            FINE: begin
                if (count_done) begin
                    fine_next = result;
                    start_next = 1'b1;
                    if (bit_index != 3'd0) begin
                        bit_next = bit_index - 3'd1;
                        fine_next[bit_index - 3'd1] = 1'b1;
                    end else begin
                        start_next = 1'b0;
                        if (!neighbour) begin
                            if (low_limit || high_limit) begin
                                beyond = 1'b1;
                            end else if (low_end || high_end || (near_low && coarse != 5'd0)
                                         || (near_high && coarse != 5'd31)) begin
                                neighbour_next = 1'b1;
                                forced_next = low_end || high_end;
                                upward_next = !near_low;
                                best_coarse_next = coarse;
                                best_fine_next = result;
                                coarse_next = near_low ? coarse - 5'd1 : coarse + 5'd1;
                                fine_next = FINE_MID;
                                bit_next = 3'd6;
                                start_next = 1'b1;
                            end else begin
                                state_next = CALIBRATE;
                            end
                        end else if (forced) begin
                            // the target may lie further on, never back across a gap
                            if ((low_end && upward) || (high_end && !upward)) begin
                                state_next = FAILED;
                            end else if (low_limit || high_limit) begin
                                beyond = 1'b1;
                            end else if (low_end || high_end) begin
                                coarse_next = upward ? coarse + 5'd1 : coarse - 5'd1;
                                fine_next = FINE_MID;
                                bit_next = 3'd6;
                                start_next = 1'b1;
                            end else begin
                                state_next = CALIBRATE;
                            end
                        end else begin
                            if (low_end || high_end || distance >= best_distance) begin
                                coarse_next = best_coarse;
                                fine_next = best_fine;
                            end
                            state_next = CALIBRATE;
                        end

                        // past the end band of a range the search goes on in the next range,
                        // so only the last range that way fails
                        if (beyond) begin
                            if (low_limit ? can_fall : can_rise) begin
                                state_next = COARSE;
                                range_next = low_limit ? range - 2'd1 : range + 2'd1;
                                range_moved_next = 1'b1;
                                range_up_next = !low_limit;
                                coarse_next = COARSE_MID;
                                fine_next = FINE_MID;
                                bit_next = 3'd4;
                                start_next = 1'b1;
                            end else begin
                                state_next = FAILED;
                            end
                        end

                        // Injection comes on with the trim at mid-scale, and the tracker
                        // captures, settles and calibrates the sense. Fallback goes on to
                        // tracking at once.
                        if (state_next == CALIBRATE) begin
                            start_next = 1'b1;
                            calibrate_next = injection;
                            if (!injection)
                                state_next = TRACK;
                        end
                    end
                end
            end

            // lock is declared only once the calibration has ended
            CALIBRATE: begin
                if (lock_restart) begin
                    state_next = COARSE;
                    start_next = 1'b1;
                end else if (!calibrate && !calibrating) begin
                    state_next = TRACK;
                end
            end

            TRACK: begin
                if (injection) begin
                    if (lock_restart) begin
                        state_next = manual ? IDLE : COARSE;
                        start_next = !manual;
                    end
                end else if (count_done && !manual && (fast || slow)) begin
                    // fallback: one step by the count's sign, a new search only at either end
                    start_next = 1'b1;
                    if ((fast && fine == 7'd0) || (slow && fine == 7'd127))
                        state_next = COARSE;
                    else
                        fine_next = fast ? fine - 7'd1 : fine + 7'd1;
                end
            end

            FAILED: begin
            end

            default: state_next = IDLE;
        endcase

        // every restart of the search picks the range again
        if (state_next == COARSE && (state == CALIBRATE || state == TRACK)) begin
            range_next = RANGE_COUNTED;
            coarse_next = COARSE_MID;
            fine_next = FINE_MID;
            bit_next = 3'd4;
            picking_next = 1'b1;
            range_moved_next = 1'b0;
        end

        if (restart)
            state_next = IDLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            range <= RANGE_COUNTED;
            coarse <= COARSE_MID;
            fine <= FINE_MID;
            bit_index <= 3'd0;
            timer <= 8'd0;
            neighbour <= 1'b0;
            forced <= 1'b0;
            upward <= 1'b0;
            best_coarse <= COARSE_MID;
            best_fine <= FINE_MID;
            picking <= 1'b0;
            range_moved <= 1'b0;
            range_up <= 1'b0;
            count_start <= 1'b0;
            count_long <= 1'b0;
            inject <= 1'b0;
            track <= 1'b0;
            calibrate <= 1'b0;
            windows <= 10'd0;
            failed <= 1'b0;
        end else begin
            state <= state_next;
            range <= range_next;
            coarse <= coarse_next;
            fine <= fine_next;
            bit_index <= bit_next;
            timer <= timer_next;
            neighbour <= neighbour_next;
            forced <= forced_next;
            upward <= upward_next;
            best_coarse <= best_coarse_next;
            best_fine <= best_fine_next;
            picking <= picking_next;
            range_moved <= range_moved_next;
            range_up <= range_up_next;
            count_start <= start_next && !restart;
            count_long <= state_next != COARSE;
            inject <= (state_next == CALIBRATE || state_next == TRACK) && injection;
            track <= (state_next == CALIBRATE || state_next == TRACK) && injection;
            calibrate <= calibrate_next && !restart;
            if (state != TRACK || !locked || calibrating)
                windows <= 10'd0;
            else if (count_done)
                windows <= windows + 10'd1;
            failed <= state_next == FAILED;
        end
    end

endmodule
