`timescale 1ns/1ps

// Reset test of ascilo_control: every input is unknown until reset is
// released, and every output bit that is unknown after reset is asserted
// counts, through reset and the cold start that follows. The clock starts
// only after reset is asserted, because an edge with reset unknown lets
// Icarus load known values into flip-flops that reset never reached.
module reset_tb;

    localparam int RUN_CYCLES = 1500;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        write = 1'bx;
    logic [2:0]  address = 3'bx;
    logic [31:0] write_data = 32'bx;
    logic [31:0] read_data;
    logic        plant_early;
    logic        plant_hit;
    logic [4:0]  plant_js;
    logic        plant_div;
    logic        early;
    logic        hit;
    logic [4:0]  js;
    logic        div;
    logic [4:0]  coarse;
    logic [6:0]  fine;
    logic [1:0]  fx;
    logic [5:0]  trim;
    logic [4:0]  dly;
    logic [1:0]  range;
    logic        inj_en;
    logic        n10;
    logic [2:0]  state;
    logic        locked;
    logic        lost;
    logic        failed;
    logic        driven = 1'b0;
    logic        running = 1'b0;
    int          unknowns = 0;
    int          checks = 0;

    ascilo_control dut (
        .clk(clk), .rst_n(rst_n),
        .write(write), .address(address), .write_data(write_data), .read_data(read_data),
        .early(early), .hit(hit), .js(js), .div(div),
        .range(range), .coarse(coarse), .fine(fine), .fx(fx), .trim(trim), .dly(dly),
        .inj_en(inj_en),
        .n10(n10), .state(state), .locked(locked), .lost(lost), .failed(failed)
    );

    ascilo_plant plant (
        .ref_clk(clk), .n10(driven ? n10 : 1'b1), .range(driven ? range : 2'd2),
        .coarse(driven ? coarse : 5'd16),
        .fine(driven ? fine : 7'd64), .fraction(driven ? dut.fraction : 5'd10),
        .trim(driven ? trim : 6'd32), .inject(driven & inj_en),
        .early(plant_early), .hit(plant_hit), .js(plant_js), .div(plant_div)
    );

    assign early = driven ? plant_early : 1'bx;
    assign hit = driven ? plant_hit : 1'bx;
    assign js = driven ? plant_js : 5'bx;
    assign div = driven ? plant_div : 1'bx;

    initial begin
        wait (plant.loaded && running);
        forever #(0.5e9 / plant.f_ref_hz) clk = ~clk;
    end

    task automatic count_unknowns(input string when);
        int bits;
        logic [66:0] outputs;

        outputs = {read_data, range, coarse, fine, fx, trim, dly, inj_en, n10, state, locked, lost,
                   failed};
        bits = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        if (bits > 0 && unknowns == 0)
            $display("unknown output bits %s: %0d", when, bits);
        unknowns += bits;
        checks++;
    endtask

    initial begin
        wait (plant.loaded);
        #3 rst_n = 1'b0;
        #1 count_unknowns("just after reset asserted");
        running = 1'b1;
        repeat (4) @(posedge clk);
        #1 count_unknowns("during reset");

        @(negedge clk);
        write = 1'b0;
        address = 3'd3;
        write_data = 32'd0;
        driven = 1'b1;
        rst_n = 1'b1;
        for (int k = 0; k < RUN_CYCLES; k++) begin
            @(posedge clk);
            #2 count_unknowns($sformatf("%0d cycles after release", k + 1));
            address = 3'(k % 5);
        end
        $display("reset_checks = %0d", checks);
        $display("reset_locked = %0d", locked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
