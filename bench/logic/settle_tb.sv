`timescale 1ns/1ps

// The loop bench's logic wrapper closed around the cycle plant.
module settle_tb;

    localparam real RESET_LOW_NS = 0.05;
    localparam real RESET_NS = 0.3;
    // the plant decides 1 ns after the edge
    localparam real READ_NS = 2.0;

    logic [9:0]  inputs;
    logic [22:0] outputs;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        enable = 1'b0;
    logic        early;
    logic        hit;
    logic [4:0]  js;
    logic        div;
    logic [4:0]  coarse;
    logic [6:0]  fine;
    logic [5:0]  trim;
    logic        inj_en;
    logic [4:0]  fraction;
    logic        n10;

    loop_logic dut (.inputs(inputs), .outputs(outputs));

    assign inputs = {ref_clk, early, hit, rst_n, enable, js};
    assign trim = outputs[22:17];
    assign inj_en = outputs[16];
    assign coarse = outputs[15:11];
    assign fine = outputs[10:4];

    // the plant applies the ring's code, fine + k / N, as it stands 0.1 ns after the edge
    assign fraction = dut.applied_fraction;
    assign n10 = dut.n10;

    ascilo_plant plant (
        .ref_clk(ref_clk), .n10(n10), .range(2'd2), .coarse(coarse), .fine(fine),
        .fraction(fraction), .trim(trim), .inject(inj_en), .early(early), .hit(hit), .js(js),
        .div(div)
    );

    // reset driven as d_cosim's bridges drive it, unknown until they first do
    initial begin
        #(RESET_LOW_NS) rst_n = 1'b0;
        #(RESET_NS - RESET_LOW_NS) rst_n = 1'b1;
    end

    task automatic row(input int cycle);
        $display({"cycle %0d error_ps %.9f correction_ps %.9f early %0d hit %0d fine %0d",
                  " fraction %0d integrated %0d gear %0d trim %0d injected %0d"}, cycle,
                 plant.error_ps, plant.correction_ps, early, hit, fine, fraction,
                 dut.tracker.integrated, dut.tracker.gear, plant.trim, plant.injected);
    endtask

    // The state is read at the edge after the last row. A held start has no sense decision
    // to act on at its first edge and holds its codes there, so this edge's phase error and
    // the tracker's registers after its update are what the held start repeats. The codes are
    // the tracker's, which the held start also gives the crossing.
    task automatic state();
        $display({"state integrated=%0d residue=%0d gear=%0d run=%0d last_sign=%0d fine=%0d",
                  " fraction=%0d error_ps=%.9f"}, dut.tracker.integrated, dut.tracker.residue,
                 dut.tracker.gear, dut.tracker.run, dut.tracker.last_sign, dut.tracker.fine,
                 dut.tracker.fraction, plant.error_ps);
    endtask

    initial begin
        integer cycles;
        int     value;
        bit     held;
        real    error_ps;
        real    period_ns;

        if (!$value$plusargs("cycles=%d", cycles) || (^cycles) === 1'bx || cycles < 1) begin
            $display("settle_tb error: no +cycles=M of at least 1");
            $finish;
        end
        if (!$value$plusargs("error_ps=%f", error_ps)) begin
            $display("settle_tb error: no +error_ps=X");
            $finish;
        end
        held = $value$plusargs("held=%d", value) && value == 1;
        enable = held;
        wait (plant.loaded);
        period_ns = 1.0e9 / plant.f_ref_hz;
        plant.set_error(error_ps);

        // the wrapper drives inj_en from time 0, so the pulse has sampled it before the first edge
        plant.window = 1'b1;

        // from preset codes the tracker loads at the first edge and tracks from the second
        #(period_ns / 2);
        for (int k = 1; k <= cycles + 1; k++) begin
            ref_clk = 1'b1;
            #(READ_NS);
            if (k <= cycles)
                row(k);
            else
                state();
            #(period_ns / 2 - READ_NS) ref_clk = 1'b0;
            enable = 1'b1;
            #(period_ns / 2);
        end
        $finish;
    end

endmodule
