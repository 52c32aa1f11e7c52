module ascilo_counter #(
    // ring-cycle error beyond which the guard count replaces the Johnson count, in windows/4
    parameter int unsigned GUARD_SHARE = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              n10,
    input  logic [4:0]        js,
    input  logic              div,
    input  logic              start,
    input  logic              long_window,
    output logic              done,
    output logic signed [11:0] error
);

    localparam int unsigned SHORT = 16;
    localparam int unsigned LONG = 64;

    // Johnson state through two flops; only one bit changes a ring cycle,
    // so a sample caught mid-change reads either neighbour
    logic [4:0] js_meta;
    logic [4:0] js_sync;
    logic [3:0] index;
    logic [3:0] index_last;
    logic signed [4:0] step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            js_meta <= 5'd0;
            js_sync <= 5'd0;
            index_last <= 4'd0;
        end else begin
            js_meta <= js;
            js_sync <= js_meta;
            index_last <= index;
        end
    end

    // state index, N / 2 stages
    function automatic logic [3:0] johnson_index(input logic [4:0] sample, input logic ten);
        logic [3:0] ones;
        logic [3:0] ndiv;

        ones = {3'd0, sample[0]} + {3'd0, sample[1]} + {3'd0, sample[2]} + {3'd0, sample[3]}
               + {3'd0, ten & sample[4]};
        ndiv = ten ? 4'd10 : 4'd8;
        if (sample[0] || ones == 4'd0)
            return ones;
        return ndiv - ones;
    endfunction

    assign index = johnson_index(js_sync, n10);

    // ring cycles beyond N since the last edge, signed modulo N
    always_comb begin
        logic signed [5:0] raw;
        logic signed [5:0] ndiv;

        ndiv = n10 ? 6'sd10 : 6'sd8;
        raw = $signed({2'b00, index}) - $signed({2'b00, index_last});
        if (raw > (ndiv >>> 1))
            raw = raw - ndiv;
        else if (raw <= -(ndiv >>> 1))
            raw = raw + ndiv;
        step = 5'(raw);
    end

    // guard: a Gray-coded count of div edges, read through two flops
    logic       div_rst_meta;
    logic       div_rst_n;
    logic [7:0] div_count;
    logic [7:0] div_gray;
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] guard_value;
    logic [7:0] guard_last;
    logic [7:0] guard_step;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_meta <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            div_rst_meta <= 1'b1;
            div_rst_n <= div_rst_meta;
        end
    end

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= 8'd0;
            div_gray <= 8'd0;
        end else begin
            div_count <= div_count + 8'd1;
            div_gray <= (div_count + 8'd1) ^ ((div_count + 8'd1) >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 8'd0;
            gray_sync <= 8'd0;
            guard_last <= 8'd0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
            guard_last <= guard_value;
        end
    end

    function automatic logic [7:0] binary(input logic [7:0] gray);
        logic [7:0] value;

        value[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    assign guard_value = binary(gray_sync);
    assign guard_step = guard_value - guard_last;

    // window: one edge to fill the pipeline, then W edges of steps
    logic [6:0]        cycle;
    logic              counting;
    logic [6:0]        length;
    logic signed [10:0] johnson_sum;
    logic [7:0]        guard_sum;
    logic signed [10:0] johnson_next;
    logic [7:0]        guard_next;
    logic signed [8:0] guard_error;
    logic [6:0]        guard_band;

    assign length = long_window ? 7'(LONG) : 7'(SHORT);
    assign johnson_next = johnson_sum + 11'(step);
    assign guard_next = guard_sum + guard_step;
    assign guard_error = $signed({1'b0, guard_next}) - $signed({2'b00, length});
    assign guard_band = length / 7'(GUARD_SHARE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 7'd0;
            counting <= 1'b0;
            johnson_sum <= 11'sd0;
            guard_sum <= 8'd0;
            done <= 1'b0;
            error <= 12'sd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                cycle <= 7'd0;
                counting <= 1'b1;
                johnson_sum <= 11'sd0;
                guard_sum <= 8'd0;
            end else if (counting) begin
                if (cycle != 7'd0) begin
                    johnson_sum <= johnson_next;
                    guard_sum <= guard_next;
                end
                cycle <= cycle + 7'd1;
                if (cycle == length) begin
                    done <= 1'b1;
                    if (guard_error > $signed({2'b00, guard_band})
                        || guard_error < -$signed({2'b00, guard_band}))
                        error <= n10 ? 12'(guard_error * 10) : 12'(guard_error * 8);
                    else
                        error <= 12'(johnson_next);
                    cycle <= 7'd1;
                    johnson_sum <= 11'sd0;
                    guard_sum <= 8'd0;
                end
            end
        end
    end

endmodule
