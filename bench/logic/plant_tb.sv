`timescale 1ns/1ps

// Drives the plant from a stimulus file, one line a reference cycle
// (range coarse fine fraction trim inject set error_ps scale interval), and writes
// at the next edge what the logic sees there (js, div edges, early, hit) with
// whether the cycle's window was open and the plant's phase error and
// correction of the cycle. The interval, in
// reference periods, is the time to the next rising edge.
module plant_tb;

    logic       clk = 1'b0;
    logic       n10 = 1'b1;
    logic [1:0] range = 2'd2;
    logic [4:0] coarse = 5'd16;
    logic [6:0] fine = 7'd64;
    logic [4:0] fraction = 5'd0;
    logic [5:0] trim = 6'd32;
    logic       inject = 1'b0;
    logic       early;
    logic       hit;
    logic [4:0] js;
    logic       div;
    int         div_edges = 0;

    ascilo_plant plant (
        .ref_clk(clk), .n10(n10), .range(range), .coarse(coarse), .fine(fine), .fraction(fraction),
        .trim(trim), .inject(inject),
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
        int    code[6];
        int    setting;
        real   wanted_ps;
        real   scale;
        real   interval;
        real   half_ns;
        real   low_ns;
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
        low_ns = half_ns;
        lines = 0;

        forever begin
            read = $fscanf(stimulus, "%d %d %d %d %d %d %d %f %f %f", code[0], code[1], code[2],
                           code[3], code[4], code[5], setting, wanted_ps, scale, interval);
            if (read != 10)
                break;
            lines++;

            // codes change with the edge, as the logic's registers do
            #(low_ns);
            clk = 1'b1;
            range = 2'(code[0]);
            coarse = 5'(code[1]);
            fine = 7'(code[2]);
            fraction = 5'(code[3]);
            trim = 6'(code[4]);
            inject = code[5] != 0;
            plant.scale = scale;
            plant.interval = interval;
            low_ns = 2.0 * half_ns * interval - half_ns;
            if (setting != 0)
                plant.set_error(wanted_ps);
            if (lines > 1)
                $fdisplay(trace, "%0d %0d %0d %0d %0d %.9f %.9f", js, div_edges, early, hit,
                          plant.injected, plant.error_ps, plant.correction_ps);
            div_edges = 0;
            #(half_ns);
            clk = 1'b0;
        end

        // the last cycle's outputs at one more edge
        #(low_ns);
        clk = 1'b1;
        $fdisplay(trace, "%0d %0d %0d %0d %0d %.9f %.9f", js, div_edges, early, hit,
                  plant.injected, plant.error_ps, plant.correction_ps);
        $fclose(trace);
        $display("plant_tb cycles = %0d", lines);
        $finish;
    end

endmodule
