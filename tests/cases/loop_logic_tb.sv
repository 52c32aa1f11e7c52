`timescale 1ns/1ps

// Drives the d_cosim wrapper as the loop bench does: one input vector, one output vector,
// a 100 MHz reference, the divider's Johnson state at N ring cycles a period and reset
// released at 0.3 ns. The sense flop's decision is valid from 1 ns after each reference edge
// until 0.2 ns before the next, and reads the other way in between, so a wrapper that sampled
// at the rising edge would move the code the wrong way.
module loop_logic_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real OPEN_NS = 1.0;

    logic [9:0]  inputs;
    logic [15:0] outputs;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        enable = 1'b0;
    logic        decided = 1'b1;
    logic        early = 1'b0;
    logic        hit = 1'b1;
    logic [4:0]  js = 5'd0;
    int          ndiv = 10;
    int          state = 0;

    loop_logic dut (.inputs(inputs), .outputs(outputs));

    assign inputs = {ref_clk, early, hit, rst_n, enable, js};

    function automatic logic [4:0] johnson(input int index, input int stages);
        if (index <= stages)
            return 5'((1 << index) - 1);
        return 5'(((1 << stages) - 1) & ~((1 << (index - stages)) - 1));
    endfunction

    initial forever #(PERIOD_NS / 2) ref_clk = ~ref_clk;

    // the ring at N times the reference, its Johnson state changing a quarter cycle off the edge
    initial begin
        void'($value$plusargs("ndiv=%d", ndiv));
        #(PERIOD_NS / ndiv / 4);
        forever begin
            #(PERIOD_NS / ndiv);
            state = (state + 1) % ndiv;
            js = johnson(state, ndiv / 2);
        end
    end

    // the latch reopens around each rising edge and decides OPEN_NS after it
    always @(negedge ref_clk) begin
        #(PERIOD_NS / 2 - 0.2) early = !decided;
        #(0.2 + OPEN_NS) early = decided;
    end

    // d_cosim's inputs are unknown until the bridges first drive them
    initial begin
        #0.05 rst_n = 1'b0;
        #0.25 rst_n = 1'b1;
    end

    // unit-cycles of fx over the period before each reference edge, sampled mid-cycle
    int on_cycles = 0;
    int last_on = 0;

    initial begin
        #(PERIOD_NS / ndiv / 4 + PERIOD_NS / ndiv / 2);
        forever begin
            on_cycles += outputs[3] + outputs[2];
            #(PERIOD_NS / ndiv);
        end
    end

    always @(posedge ref_clk) begin
        last_on = on_cycles;
        on_cycles = 0;
    end

    real first_code;
    real last_code;

    function automatic real effective();
        return outputs[10:4] + real'(dut.applied_fraction) / ndiv;
    endfunction

    initial begin
        #0.2;
        $display("preset_coarse = %0d", outputs[15:11]);
        $display("preset_fine = %0d", outputs[10:4]);

        // held at the preset while enable is low
        #(3 * PERIOD_NS);
        $display("held_unit_cycles = %0d", last_on);
        first_code = effective();
        $display("held_code = %.3f", first_code);

        // tracking, every decision early once decided, which the settle gear takes once each
        // of its moves has reached the ring
        enable = 1'b1;
        decided = 1'b1;
        #(80 * PERIOD_NS);
        last_code = effective();
        $display("code_after_early = %.3f", last_code);
        $display("settling = %0d", outputs[1]);
        $display("saturated = %0d", outputs[0]);

        // misses once captured hold the code and the fraction, which the ring has taken once
        // the last move is acknowledged
        hit = 1'b0;
        #(8 * PERIOD_NS);
        $display("code_at_misses = %.3f", effective());
        #(3 * PERIOD_NS);
        $display("code_after_misses = %.3f", effective());
        $display("unit_cycles = %0d", last_on);
        $display("fraction = %0d", dut.applied_fraction);
        $finish;
    end

endmodule
