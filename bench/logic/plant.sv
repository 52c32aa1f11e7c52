`timescale 1ns/1ps

// Cycle model of the ring, injection, sense flop and divider, the same
// equations as model/cycle.py. The plant file holds one number a line:
// 32 band frequencies at fine 0, 32 at fine 127, the four ranges' current
// scales, the scalars in the order of cycle.SCALARS, and an end mark. The
// testbench sets interval, in reference periods, to the time from each rising
// edge to the next before the plant reads it, 0.1 ns after the edge. The injection pulse samples
// inject at the falling edge of ref_clk, as arm falls, for the next window.
module ascilo_plant (
    input  logic       ref_clk,
    input  logic       n10,
    input  logic [1:0] range,
    input  logic [4:0] coarse,
    input  logic [6:0] fine,
    input  logic [4:0] fraction,
    input  logic [5:0] trim,
    input  logic       inject,
    output logic       early,
    output logic       hit,
    output logic [4:0] js,
    output logic       div
);

    localparam int  TRIM_CENTRE = 32;
    localparam int  FILE_END = 24680;
    localparam real EVAL_NS = 0.1;
    // the sense flop's latch reopens when arm rises and decides on the injected fall
    localparam real ARM_NS = 0.3;
    localparam real DECIDE_NS = 1.0;

    real band_low[32];
    real band_high[32];
    real range_scale[4];
    real f_ref_hz;
    real beta;
    real hold_ps;
    real reach_ps;
    real sense_offset_ps;
    real trim_step_ps;
    real noise_ps_rms;
    real sense_noise_ps_rms;
    int  skip_sign;
    logic [31:0] noise_state;

    real theta = 0.0;
    int  shown = 0;
    real scale = 1.0;
    real error_ps = 0.0;
    real correction_ps = 0.0;
    real frequency_hz = 0.0;
    int  cycles = 0;
    bit  error_wanted = 1'b0;
    real wanted_ps = 0.0;
    bit  loaded = 1'b0;
    real interval = 1.0;
    bit  window = 1'b0;
    bit  injected = 1'b0;
    // a case may stop the divider, whose state then holds
    bit  divider_stopped = 1'b0;

    initial begin
        early = 1'b0;
        hit = 1'b0;
        js = 5'd0;
    end

    assign div = n10 ? js[4] : js[3];

    always @(negedge ref_clk)
        window = inject;

    // plant file
    initial begin
        string path;
        int    fd;
        real   value;
        real   values[78];
        int    mark;

        if (!$value$plusargs("plant=%s", path)) begin
            $display("plant error: no +plant=FILE");
            $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("plant error: cannot open %s", path);
            $finish;
        end
        for (int i = 0; i < 78; i++) begin
            if ($fscanf(fd, "%f", value) != 1) begin
                $display("plant error: %s ends at number %0d", path, i);
                $finish;
            end
            values[i] = value;
        end
        if ($fscanf(fd, "%d", mark) != 1 || mark != FILE_END) begin
            $display("plant error: %s has no end mark", path);
            $finish;
        end
        $fclose(fd);
        for (int k = 0; k < 32; k++) begin
            band_low[k] = values[k];
            band_high[k] = values[32 + k];
        end
        for (int r = 0; r < 4; r++)
            range_scale[r] = values[64 + r];
        f_ref_hz = values[68];
        beta = values[69];
        hold_ps = values[70];
        reach_ps = values[71];
        sense_offset_ps = values[72];
        trim_step_ps = values[73];
        noise_ps_rms = values[74];
        sense_noise_ps_rms = values[75];
        skip_sign = $rtoi(values[76]);
        noise_state = 32'($rtoi(values[77]));
        if (noise_state == 32'd0)
            noise_state = 32'd1;
        loaded = 1'b1;
    end

    function automatic real uniform();
        logic [31:0] x;

        x = noise_state;
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        noise_state = x;
        return ($itor(x[31:16]) * 65536.0 + $itor(x[15:0]) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss();
        real radius;

        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * 3.141592653589793 * uniform());
    endfunction

    function automatic logic [4:0] johnson(input int index, input int ndiv);
        int stages;

        stages = ndiv / 2;
        if (index <= stages)
            return 5'((1 << index) - 1);
        return 5'(((1 << stages) - 1) & ~((1 << (stages - (ndiv - index))) - 1));
    endfunction

    // the bands are range 2's, and a range scales them with its current
    function automatic real band_frequency(input int code_range, input int code_coarse,
                                           input real code_fine);
        return (band_low[code_coarse]
                + (band_high[code_coarse] - band_low[code_coarse]) * code_fine / 127.0)
               * range_scale[code_range] / range_scale[2];
    endfunction

    // applied at the next edge, before injection
    task automatic set_error(input real value_ps);
        wanted_ps = value_ps;
        error_wanted = 1'b1;
    endtask

    always begin
        int  ndiv;
        real period_ps;
        real period_ns;
        real start;
        real span;
        real sense_noise;
        real ring_noise;
        real edge_ns;
        real at_ns;
        real decision;
        real length;
        bit  decided_early;
        bit  decided_hit;
        int  last;

        @(posedge ref_clk);
        edge_ns = $realtime;
        #(EVAL_NS);
        ndiv = n10 ? 10 : 8;
        frequency_hz = band_frequency(range, coarse, fine + real'(fraction) / ndiv) * scale;
        period_ps = 1.0e12 / frequency_hz;
        period_ns = 1.0e9 / f_ref_hz;

        if (error_wanted) begin
            start = theta - $floor(theta + 0.5);
            start = wanted_ps / period_ps - start;
            theta = theta + (start - $floor(start));
            error_wanted = 1'b0;
        end

        // injection at this reference edge, if the window was enabled
        injected = window;
        error_ps = (theta - $floor(theta + 0.5)) * period_ps;
        decided_hit = (error_ps <= reach_ps) && (error_ps >= -reach_ps);
        correction_ps = 0.0;
        if (injected && decided_hit) begin
            correction_ps = beta * error_ps;
            if (correction_ps > hold_ps) correction_ps = hold_ps;
            if (correction_ps < -hold_ps) correction_ps = -hold_ps;
        end
        theta = theta - correction_ps / period_ps;

        // sense decision, unknown from the reopening of the latch until it decides, then held
        sense_noise = gauss();
        ring_noise = gauss();
        decision = correction_ps + sense_offset_ps + trim_step_ps * (int'(trim) - TRIM_CENTRE)
                   + sense_noise_ps_rms * sense_noise;
        if (!injected)
            decision = (skip_sign != 0) ? real'(skip_sign) : sense_noise;
        decided_early = decision > 0.0;

        // free run to the next edge, with the Johnson state's changes at their times
        start = theta;
        length = interval;
        span = (frequency_hz / f_ref_hz + noise_ps_rms * ring_noise / period_ps) * length;
        theta = theta + span;
        last = $rtoi($floor(theta + 0.5));
        cycles++;

        fork
            begin
                #(ARM_NS - EVAL_NS);
                early = 1'bx;
                hit = 1'bx;
                #(DECIDE_NS - ARM_NS);
                early = decided_early;
                hit = decided_hit;
            end
            // Delays are taken from the edge's absolute time, because rounding
            // each one to the picosecond would otherwise add up past the next edge.
            while (shown < last) begin
                shown++;
                at_ns = (shown - 0.5 - start) / span * period_ns * length;
                if (at_ns > period_ns * length - 0.002)
                    at_ns = period_ns * length - 0.002;
                if (edge_ns + at_ns > $realtime)
                    #(edge_ns + at_ns - $realtime);
                if (!divider_stopped)
                    js = johnson(shown % ndiv, ndiv);
            end
        join
    end

endmodule
