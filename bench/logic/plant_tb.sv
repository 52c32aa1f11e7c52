`timescale 1ns/1ps

// Drives the plant from a stimulus file, one line a reference cycle
// (coarse fine trim inject set error_ps scale), and writes at the next edge
// what the logic sees there (js, div edges, early, hit) with the plant's
// phase error and correction of the cycle.
module plant_tb;

    logic       clk = 1'b0;
    logic       n10 = 1'b1;
    logic [4:0] coarse = 5'd16;
    logic [6:0] fine = 7'd64;
    logic [4:0] trim = 5'd16;
    logic       inject = 1'b0;
    logic       early;
    logic       hit;
    logic [4:0] js;
    logic       div;
    int         div_edges = 0;

    ascilo_plant plant (
        .ref_clk(clk), .n10(n10), .coarse(coarse), .fine(fine), .trim(trim), .inject(inject),
        .early(early), .hit(hit), .js(js), .div(div)
    );

    always @(posedge div)
        div_edges++;

    initial begin
        string stimulus_path;
        string trace_path;
        int    stimulus;
        int    trace;
        int    ndiv;
        int    code[4];
        int    setting;
        real   wanted_ps;
        real   scale;
        real   half_ns;
        int    read;
        int    lines;

        if (!$value$plusargs("stimulus=%s", stimulus_path)
            || !$value$plusargs("trace=%s", trace_path)
            || !$value$plusargs("ndiv=%d", ndiv)) begin
            $display("plant_tb error: needs +stimulus, +trace and +ndiv");
            $finish;
        end
        n10 = ndiv == 10;
        stimulus = $fopen(stimulus_path, "r");
        trace = $fopen(trace_path, "w");
        if (stimulus == 0 || trace == 0) begin
            $display("plant_tb error: cannot open the stimulus or the trace");
            $finish;
        end
        wait (plant.loaded);
        half_ns = 0.5e9 / plant.f_ref_hz;
        lines = 0;

        forever begin
            read = $fscanf(stimulus, "%d %d %d %d %d %f %f", code[0], code[1], code[2], code[3],
                           setting, wanted_ps, scale);
            if (read != 7)
                break;
            lines++;

            // codes change with the edge, as the logic's registers do
            #(half_ns);
            clk = 1'b1;
            coarse = 5'(code[0]);
            fine = 7'(code[1]);
            trim = 5'(code[2]);
            inject = code[3] != 0;
            plant.scale = scale;
            if (setting != 0)
                plant.set_error(wanted_ps);
            if (lines > 1)
                $fdisplay(trace, "%0d %0d %0d %0d %.9f %.9f", js, div_edges, early, hit,
                          plant.error_ps, plant.correction_ps);
            div_edges = 0;
            #(half_ns);
            clk = 1'b0;
        end

        // the last cycle's outputs at one more edge
        #(half_ns);
        clk = 1'b1;
        $fdisplay(trace, "%0d %0d %0d %0d %.9f %.9f", js, div_edges, early, hit,
                  plant.error_ps, plant.correction_ps);
        $fclose(trace);
        $display("plant_tb cycles = %0d", lines);
        $finish;
    end

endmodule
