`timescale 1ns/1ps

// d_cosim maps one input vector and one output vector onto its node lists,
// most significant bit first.
module loop_logic (
    // ref_clk, early, hit, rst_n, enable
    input  logic [4:0]  inputs,
    // coarse[4:0], fine[6:0], settling, saturated
    output logic [13:0] outputs
);

    logic        ref_clk;
    logic        early;
    logic        hit;
    logic        rst_n;
    logic        enable;
    logic [4:0]  coarse_preset;
    logic [6:0]  fine_preset;
    logic [6:0]  fine;
    logic [14:0] code;
    logic        saturated;
    logic        settling;
    logic        preset_taken;

    assign {ref_clk, early, hit, rst_n, enable} = inputs;

    // presets from the plusargs in d_cosim's sim_args, mid-scale when absent
    initial begin
        int value;

        coarse_preset = 5'd16;
        fine_preset = 7'd64;
        if ($value$plusargs("coarse=%d", value))
            coarse_preset = 5'(value);
        if ($value$plusargs("fine=%d", value))
            fine_preset = 7'(value);
        $display("loop_logic preset coarse %0d fine %0d", coarse_preset, fine_preset);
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
        .enable(enable),
        .load(!enable || !preset_taken),
        .preset(fine_preset),
        .early(early),
        .hit(hit),
        .fine(fine),
        .code(code),
        .saturated(saturated),
        .settling(settling)
    );

    assign outputs = {coarse_preset, preset_taken ? fine : fine_preset, settling, saturated};

endmodule
