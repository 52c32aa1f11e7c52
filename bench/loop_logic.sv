`timescale 1ns/1ps

// d_cosim maps one input vector and one output vector onto its node lists,
// most significant bit first.
module loop_logic (
    // ref_clk, early, hit, rst_n, enable, js[4:0]
    input  logic [9:0]  inputs,
    // coarse[4:0], fine[6:0], fx[1:0], settling, saturated
    output logic [15:0] outputs
);

    logic        ref_clk;
    logic        early;
    logic        hit;
    logic        rst_n;
    logic        enable;
    logic [4:0]  js;
    logic        n10;
    logic [4:0]  coarse_preset;
    logic [6:0]  fine_preset;
    logic [4:0]  fraction_preset;
    logic [5:0]  code_preset;
    logic        early_sampled;
    logic        hit_sampled;
    logic [6:0]  fine;
    logic [4:0]  fraction;
    logic [5:0]  fraction_code;
    logic [18:0] code;
    logic        saturated;
    logic        settling;
    logic        preset_taken;
    logic [1:0]  fx;

    assign {ref_clk, early, hit, rst_n, enable, js} = inputs;

    // presets from the plusargs in d_cosim's sim_args: mid-scale codes, N = 10 and the
    // fraction at N when absent
    initial begin
        int value;
        int ndiv;

        coarse_preset = 5'd16;
        fine_preset = 7'd64;
        ndiv = 10;
        if ($value$plusargs("coarse=%d", value))
            coarse_preset = 5'(value);
        if ($value$plusargs("fine=%d", value))
            fine_preset = 7'(value);
        if ($value$plusargs("ndiv=%d", value))
            ndiv = value;
        if (ndiv != 8 && ndiv != 10) begin
            $display("loop_logic error: N = %0d, not 8 or 10", ndiv);
            $finish;
        end
        n10 = ndiv == 10;
        fraction_preset = 5'(ndiv);
        if ($value$plusargs("fraction=%d", value)) begin
            if (value < 0 || value >= 2 * ndiv) begin
                $display("loop_logic error: fraction %0d outside 0 to %0d", value, 2 * ndiv - 1);
                $finish;
            end
            fraction_preset = 5'(value);
        end
        code_preset = tracker.encode(fraction_preset, n10);
        $display("loop_logic preset coarse %0d fine %0d fraction %0d N %0d", coarse_preset,
                 fine_preset, fraction_preset, ndiv);
    end

    // the sense flop's decision, taken halfway between two arming edges as in ascilo_control
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sampled <= 1'b0;
            hit_sampled <= 1'b0;
        end else begin
            early_sampled <= early;
            hit_sampled <= hit;
        end
    end

    // The preset drives the code lines from time 0. The tracker takes it on
    // the first reference edge after reset and holds it until enable rises.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            preset_taken <= 1'b0;
        else
            preset_taken <= 1'b1;
    end

    ascilo_tracker tracker (
        .clk(ref_clk),
        .rst_n(rst_n),
        .n10(n10),
        .enable(enable),
        .load(!enable || !preset_taken),
        .preset(fine_preset),
        .preset_fraction(fraction_preset),
        .early(early_sampled),
        .hit(hit_sampled),
        .fine(fine),
        .fraction(fraction),
        .fraction_code(fraction_code),
        .code(code),
        .saturated(saturated),
        .settling(settling)
    );

    // the divider's div rises with js[N / 2 - 1], as the state enters N / 2
    ascilo_fraction fraction_unit (
        .rst_n(rst_n),
        .n10(n10),
        .div(n10 ? js[4] : js[3]),
        .fraction_code(preset_taken ? fraction_code : code_preset),
        .js(js),
        .fx(fx)
    );

    assign outputs = {coarse_preset, preset_taken ? fine : fine_preset, fx, settling, saturated};

endmodule
