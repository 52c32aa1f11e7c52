`timescale 1ns/1ps

module tracker_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'bx;
    logic        load = 1'bx;
    logic [6:0]  preset = 7'bx;
    logic [4:0]  middle = 5'bx;
    logic        n10 = 1'bx;
    logic        early = 1'bx;
    logic        hit = 1'bx;
    logic [6:0]  fine;
    logic [4:0]  fraction;
    logic [5:0]  fraction_code;
    logic [18:0] code;
    logic        saturated;
    logic        settling;
    int          unknowns = 0;

    ascilo_tracker dut (
        .clk(clk), .rst_n(rst_n), .n10(n10), .enable(enable), .load(load), .preset(preset),
        .preset_fraction(middle), .early(early), .hit(hit), .fine(fine), .fraction(fraction),
        .fraction_code(fraction_code), .code(code), .saturated(saturated), .settling(settling)
    );

    always #5 clk = ~clk;

    // the fraction decodes its code with n10, so it is counted once n10 is driven
    task automatic count_unknowns(input string when, input bit with_fraction = 1'b1);
        int bits;

        bits = 0;
        if (with_fraction)
            foreach (fraction[i]) if ($isunknown(fraction[i])) bits++;
        foreach (fine[i]) if ($isunknown(fine[i])) bits++;
        foreach (fraction_code[i]) if ($isunknown(fraction_code[i])) bits++;
        foreach (code[i]) if ($isunknown(code[i])) bits++;
        if ($isunknown(saturated)) bits++;
        if ($isunknown(settling)) bits++;
        if (bits > 0)
            $display("FAIL %0d unknown output bits %s", bits, when);
        unknowns += bits;
    endtask

    // reset asserted with every input unknown, then released with inputs driven
    initial begin
        #2 rst_n = 1'b0;
        #1 count_unknowns("just after reset asserted", 1'b0);
        repeat (3) @(posedge clk);
        #1 count_unknowns("during reset", 1'b0);
        enable = 1'b0;
        load = 1'b0;
        preset = 7'd0;
        middle = 5'd10;
        n10 = 1'b1;
        early = 1'b0;
        hit = 1'b0;
        #1 rst_n = 1'b1;
        for (int k = 0; k < 4; k++) begin
            @(posedge clk);
            #1 count_unknowns($sformatf("%0d cycles after release", k + 1));
        end
        $display("code after reset = %0d", fine);
        enable = 1'b1;
        for (int k = 0; k < 16; k++) begin
            @(posedge clk);
            #1 early = k[1];
            hit = k < 4 ? 1'b0 : 1'b1;
            count_unknowns($sformatf("%0d cycles into tracking", k + 1));
        end
        $display("reset unknowns = %0d", unknowns);
        $finish;
    end

endmodule
