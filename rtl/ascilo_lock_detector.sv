module ascilo_lock_detector #(
    // misses in a row that end a lock
    parameter int unsigned MISS_LIMIT = 16,
    // equal signs in a row that end a lock
    parameter int unsigned SIGN_LIMIT = 256,
    // largest fine-code excursion from the window's first code while locking
    parameter int unsigned CODE_BAND = 2,
    // largest count error of a 64-cycle window, in ring cycles
    parameter int unsigned COUNT_BAND = 2,
    // 64-cycle windows without lock before the search is restarted
    parameter int unsigned ACQUIRE_WINDOWS = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              active,
    input  logic              injection,
    input  logic              early,
    input  logic              hit,
    input  logic              injected,
    input  logic              calibrating,
    input  logic [6:0]        fine,
    input  logic              count_done,
    input  logic signed [11:0] count_error,
    output logic              locked,
    output logic              lost,
    output logic              restart
);

    localparam int unsigned SLOT = 16;

    logic       window_hit;
    logic       window_code;
    logic       window_slots;
    logic [6:0] window_first;
    logic       window_fresh;
    logic [3:0] slot_cycle;
    logic       slot_early;
    logic       slot_late;
    logic [4:0] miss_run;
    logic [8:0] sign_run;
    logic       last_sign;
    logic [4:0] windows;

    logic       count_ok;
    logic       code_in_band;
    logic [6:0] reference;
    logic       slot_ok;
    logic       slots_all;
    logic       lock_now;
    logic       saturated;
    logic       miss_limit;
    logic       sign_limit;
    logic       sampled;

    assign count_ok = (count_error <= $signed(12'(COUNT_BAND)))
                      && (count_error >= -$signed(12'(COUNT_BAND)));
    assign reference = window_fresh ? fine : window_first;
    assign code_in_band = (fine <= reference + 7'(CODE_BAND)) && (fine + 7'(CODE_BAND) >= reference);
    // A cycle whose window was held off is neither a hit nor a miss and has no sign.
    assign sampled = injected && hit;
    assign slot_ok = (slot_early || (sampled && early)) && (slot_late || (sampled && !early));
    assign slots_all = window_slots && (slot_cycle != 4'(SLOT - 1) || slot_ok);
    assign saturated = (fine == 7'd0) || (fine == 7'd127);
    assign miss_limit = injected && !hit && (miss_run >= 5'(MISS_LIMIT - 1));
    // the trim search holds the code, so its signs may run long
    assign sign_limit = sampled && !calibrating && (early == last_sign)
                        && (sign_run >= 9'(SIGN_LIMIT - 1));

    // the window closes with the counter's, so all four tests cover the same cycles
    assign lock_now = count_done && count_ok && window_hit && (hit || !injected) && window_code
                      && code_in_band && slots_all;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            lost <= 1'b0;
            restart <= 1'b0;
            window_hit <= 1'b1;
            window_code <= 1'b1;
            window_slots <= 1'b1;
            window_first <= 7'd0;
            window_fresh <= 1'b1;
            slot_cycle <= 4'd0;
            slot_early <= 1'b0;
            slot_late <= 1'b0;
            miss_run <= 5'd0;
            sign_run <= 9'd0;
            last_sign <= 1'b0;
            windows <= 5'd0;
        end else if (clear || !active) begin
            locked <= 1'b0;
            lost <= 1'b0;
            restart <= 1'b0;
            window_hit <= 1'b1;
            window_code <= 1'b1;
            window_slots <= 1'b1;
            window_fresh <= 1'b1;
            slot_cycle <= 4'd0;
            slot_early <= 1'b0;
            slot_late <= 1'b0;
            miss_run <= 5'd0;
            sign_run <= 9'd0;
            windows <= 5'd0;
        end else if (!injection) begin
            // fallback: the count alone, and no restart
            lost <= 1'b0;
            restart <= 1'b0;
            if (count_done) begin
                locked <= count_ok;
                lost <= locked && !count_ok;
            end
        end else begin
            lost <= 1'b0;
            restart <= 1'b0;

            // window tests
            // a window that overlaps the calibration never locks
            window_hit <= window_hit && (hit || !injected) && !calibrating;
            window_code <= window_code && code_in_band;
            window_fresh <= 1'b0;
            if (window_fresh)
                window_first <= fine;
            slot_early <= slot_early || (sampled && early);
            slot_late <= slot_late || (sampled && !early);
            slot_cycle <= slot_cycle + 4'd1;
            if (slot_cycle == 4'(SLOT - 1)) begin
                window_slots <= window_slots && slot_ok;
                slot_early <= 1'b0;
                slot_late <= 1'b0;
            end

            // runs
            if (sampled)
                miss_run <= 5'd0;
            else if (injected && miss_run != 5'(MISS_LIMIT))
                miss_run <= miss_run + 5'd1;
            if (sampled && !calibrating) begin
                last_sign <= early;
                if (early != last_sign)
                    sign_run <= 9'd1;
                else if (sign_run != 9'(SIGN_LIMIT))
                    sign_run <= sign_run + 9'd1;
            end

            if (count_done) begin
                window_hit <= 1'b1;
                window_code <= 1'b1;
                window_slots <= 1'b1;
                window_fresh <= 1'b1;
                slot_cycle <= 4'd0;
                slot_early <= 1'b0;
                slot_late <= 1'b0;
                if (!locked && windows != 5'(ACQUIRE_WINDOWS))
                    windows <= windows + 5'd1;
            end

            if (locked) begin
                if (miss_limit || sign_limit || saturated || (count_done && !count_ok)) begin
                    locked <= 1'b0;
                    lost <= 1'b1;
                    restart <= 1'b1;
                end
            end else if (lock_now) begin
                locked <= 1'b1;
            end else if (saturated || (count_done && windows == 5'(ACQUIRE_WINDOWS - 1))) begin
                restart <= 1'b1;
            end
        end
    end

endmodule
