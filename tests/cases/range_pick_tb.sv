`timescale 1ns/1ps

// Prints the range that the sequencer picks for every count error of the coarse window at
// both N, one line "pick N ERROR RANGE" each.
module range_pick_tb;

    logic              n10 = 1'b1;
    logic signed [11:0] count_error = 12'sd0;

    ascilo_sequencer sequencer (
        .clk(1'b0), .rst_n(1'b0), .restart(1'b0), .run(1'b0), .manual(1'b0),
        .injection(1'b1), .n10(n10), .preset_range(2'd2), .preset_coarse(5'd16),
        .preset_fine(7'd64), .count_done(1'b0), .count_error(count_error),
        .lock_restart(1'b0), .locked(1'b0), .calibrating(1'b0),
        .state(), .range(), .coarse(), .fine(), .inject(), .track(), .calibrate(),
        .count_start(), .count_long(), .failed()
    );

    initial begin
        int ndiv;

        for (int ten = 0; ten < 2; ten++) begin
            ndiv = ten ? 10 : 8;
            n10 = ten;
            for (int error = -16 * ndiv; error <= 16 * ndiv; error++) begin
                count_error = 12'(error);
                #1 $display("pick %0d %0d %0d", ndiv, error, sequencer.picked);
            end
        end
        $finish;
    end

endmodule
