`timescale 1ns/1ps

// Closed loop around a cycle model of the injected ring. The phase error at
// each reference edge e[k+1] = (1 - beta) e[k] + drift, with a drift of
// 7.4 ps per LSB of (code - needed code), where the code is fine + (k - N) / N,
// and early = 1 when e > 0 (ring ahead). A fall outside the window's reach
// (|e| > reach) is a miss, which injection leaves alone, and e then wraps
// within one ring period. N comes from +ndiv (10 when absent).
module tracker_tb;

    localparam int CYCLES = 300;
    localparam int TAIL = 100;
    localparam real LSB_PS = 7.4;
    localparam real SETTLE_BAND_PS = 10.0;
    localparam int SETTLE_LIMIT = 40;
    localparam real SWING_LIMIT_PS = 9.0;
    localparam real PERIOD_PS = 1000.0;
    localparam real ALWAYS_HIT = 1.0e6;
    localparam real REACH_PS = 150.0;
    localparam int  CAPTURE_LIMIT = 40;
    localparam int  CAPTURE_HITS = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        load = 1'b0;
    logic [6:0]  preset = 7'd64;
    logic        early = 1'b0;
    logic        hit = 1'b1;
    logic        n10 = 1'b1;
    logic [4:0]  middle = 5'd10;
    logic [6:0]  fine;
    logic [4:0]  fraction;
    logic [5:0]  fraction_code;
    logic [18:0] code;
    logic        saturated;
    logic        settling;
    int          ndiv = 10;

    ascilo_tracker dut (
        .clk(clk), .rst_n(rst_n), .n10(n10), .enable(enable), .load(load), .preset(preset),
        .preset_fraction(middle), .early(early), .hit(hit), .fine(fine), .fraction(fraction),
        .fraction_code(fraction_code), .code(code), .saturated(saturated), .settling(settling)
    );

    function automatic real effective();
        return fine + (real'(fraction) - ndiv) / ndiv;
    endfunction

    always #5 clk = ~clk;

    real phase[CYCLES];
    real codes[CYCLES];
    bit  hits[CYCLES];
    int  failures = 0;
    int  cases = 0;
    int  worst_settle[2] = '{0, 0};
    real worst_swing[2] = '{0.0, 0.0};
    int  worst_capture = 0;
    int  tail_changes = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // runs one start, returns figures over the last TAIL cycles
    task automatic run_case(
        input real beta, input real needed, input int start_offset, input real start_phase,
        input bit swapped, input int noise_fs, input int seed, input real reach,
        output int settle_cycles, output real swing, output real mean_code,
        output int ahead, output real mean_phase, output bit ended_saturated, output int misses,
        output int bad_holds
    );
        real e;
        real low;
        real high;
        real sum;
        real applied;
        int  decision_seed;
        real noise;
        int  preset_code;
        int  hits_in_row;
        int  last_fine;
        int  last_fraction;
        int  last_code;

        decision_seed = seed;
        misses = 0;
        bad_holds = 0;

        @(posedge clk);
        #1 enable = 1'b0;
        load = 1'b1;
        preset = 7'($rtoi(needed + start_offset + 0.5));
        preset_code = preset;
        @(posedge clk);
        #1 load = 1'b0;
        applied = effective();
        hits_in_row = 0;
        e = start_phase;
        early = (e > 0.0) ^ swapped;
        hit = (e < reach) && (e > -reach);
        enable = 1'b1;

        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clk);
            #0.5;
            if (hit)
                e = (1.0 - beta) * e;
            e = e + LSB_PS * (applied - needed);
            if (reach < ALWAYS_HIT && e > PERIOD_PS / 2) e = e - PERIOD_PS;
            if (reach < ALWAYS_HIT && e < -PERIOD_PS / 2) e = e + PERIOD_PS;
            // a miss before capture detunes from the preset, a miss after it holds
            if (!hit) begin
                misses++;
                if (hits_in_row > CAPTURE_HITS) begin
                    if (fine !== last_fine || fraction !== last_fraction || code !== last_code)
                        bad_holds++;
                end else begin
                    if (fine !== 7'(preset_code + 4 > 127 ? 127 : preset_code + 4)
                        || fraction !== middle || code !== 19'(preset_code * 256 * ndiv)
                        || settling !== 1'b1)
                        bad_holds++;
                    hits_in_row = 0;
                end
            end else begin
                hits_in_row++;
            end
            if (k >= CYCLES - TAIL && fine != last_fine)
                tail_changes++;
            last_fine = fine;
            last_fraction = fraction;
            last_code = code;
            phase[k] = e;
            codes[k] = effective();
            applied = effective();
            noise = (noise_fs > 0) ? $dist_normal(decision_seed, 0, noise_fs) / 1000.0 : 0.0;
            #0.1 early = ((e + noise) > 0.0) ^ swapped;
            hit = (e < reach) && (e > -reach);
            hits[k] = hit;
        end

        settle_cycles = CYCLES;
        for (int k = CYCLES - 1; k >= 0; k--) begin
            if (phase[k] > SETTLE_BAND_PS || phase[k] < -SETTLE_BAND_PS)
                break;
            settle_cycles = k;
        end

        low = phase[CYCLES - TAIL];
        high = low;
        sum = 0.0;
        ahead = 0;
        mean_phase = 0.0;
        for (int k = CYCLES - TAIL; k < CYCLES; k++) begin
            if (phase[k] < low) low = phase[k];
            if (phase[k] > high) high = phase[k];
            if (phase[k] > 0.0) ahead++;
            mean_phase += phase[k] / TAIL;
            sum += codes[k];
        end
        swing = high - low;
        mean_code = sum / TAIL;
        ended_saturated = saturated;
    endtask

    task automatic check_case(
        input real beta, input real needed, input int start_offset, input real start_phase,
        input bit swapped, input int noise_fs, input int seed, input real reach = ALWAYS_HIT
    );
        int  misses;
        int  bad_holds;
        int  capture;
        int  settle_cycles;
        real swing;
        real mean_code;
        int  ahead;
        real mean_phase;
        bit  ended_saturated;
        bit  locked;
        int  changes_before;
        int  slot;
        string label;

        changes_before = tail_changes;
        run_case(beta, needed, start_offset, start_phase, swapped, noise_fs, seed, reach,
                 settle_cycles, swing, mean_code, ahead, mean_phase, ended_saturated, misses,
                 bad_holds);
        cases++;
        capture = 0;
        for (int k = 0; k < CYCLES; k++)
            if (!hits[k]) capture = k + 1;
        locked = (mean_code - needed <= 1.0) && (needed - mean_code <= 1.0)
                 && ahead > 0 && ahead < TAIL;
        // With decision noise the phase's swing is smaller than the noise, so it may stay on
        // one side of zero; the mean phase must then lie well inside the noise.
        if (noise_fs > 0)
            locked = (mean_code - needed <= 1.0) && (needed - mean_code <= 1.0)
                     && mean_phase * 1000.0 <= noise_fs * 0.7
                     && -mean_phase * 1000.0 <= noise_fs * 0.7;
        label = $sformatf("beta %.2f needed %.2f start %+0d LSB %+4.0f ps",
                          beta, needed, start_offset, start_phase);
        if (swapped)
            label = {label, " swapped"};
        if (noise_fs > 0)
            label = {label, $sformatf(" noise %.1f ps", noise_fs / 1000.0)};
        if (reach < ALWAYS_HIT)
            label = {label, $sformatf(" reach %.0f ps", reach)};
        $display("%-52s settle %3d cycles  swing %5.2f ps pp  mean code %6.2f  ahead %3d/%0d  mean %5.2f ps  saturated %0d  misses %0d",
                 label, settle_cycles, swing, mean_code, ahead, TAIL, mean_phase, ended_saturated,
                 misses);

        if (reach < ALWAYS_HIT) begin
            if (misses == 0)
                fail({label, ": no miss to test"});
            if (bad_holds > 0)
                fail({label, $sformatf(": code not detuned or held on %0d misses", bad_holds)});
            if (capture > CAPTURE_LIMIT)
                fail({label, $sformatf(": last miss at cycle %0d", capture)});
            if (capture > worst_capture) worst_capture = capture;
        end

        if (swapped) begin
            if (locked)
                fail({label, ": settled with the sign swapped"});
            if (!ended_saturated)
                fail({label, ": no saturation flag with the sign swapped"});
            return;
        end

        if (!locked)
            fail({label, ": code or sign occupancy not settled"});
        if (settling)
            fail({label, ": still in the settle gear"});
        if (noise_fs > 0)
            return;
        if (reach < ALWAYS_HIT) begin
            if (settle_cycles - capture > SETTLE_LIMIT)
                fail({label, $sformatf(": settled %0d cycles after the last miss",
                                       settle_cycles - capture)});
            return;
        end
        if (settle_cycles > SETTLE_LIMIT)
            fail({label, $sformatf(": settled after %0d cycles", settle_cycles)});
        if (swing > SWING_LIMIT_PS)
            fail({label, $sformatf(": tracking swing %.2f ps", swing)});
        if (tail_changes != changes_before)
            fail({label, ": the integer code changed while settled"});
        slot = (beta < 0.35) ? 0 : 1;
        if (settle_cycles > worst_settle[slot]) worst_settle[slot] = settle_cycles;
        if (swing > worst_swing[slot]) worst_swing[slot] = swing;
    endtask

    task automatic check_frozen();
        logic [6:0] held;
        logic [4:0] held_fraction;

        @(posedge clk);
        #1 enable = 1'b0;
        held = fine;
        held_fraction = fraction;
        for (int k = 0; k < 20; k++) begin
            @(posedge clk);
            #1 early = ~early;
            hit = k[0];
            if (fine !== held || fraction !== held_fraction)
                fail("code moved while tracking was frozen");
        end
        #1 load = 1'b1;
        preset = 7'd17;
        @(posedge clk);
        #1 load = 1'b0;
        if (fine !== 7'd17 || fraction !== middle || code !== 19'(17 * 256 * ndiv))
            fail("preset not loaded");
        cases++;
    endtask

    // misses near the top code hold 127 before capture; once captured a miss holds
    // the code, the fraction and the gear
    task automatic check_miss_clamp();
        logic [6:0]  held;
        logic [4:0]  held_fraction;
        logic [18:0] held_code;

        @(posedge clk);
        #1 load = 1'b1;
        preset = 7'd125;
        @(posedge clk);
        #1 load = 1'b0;
        enable = 1'b1;
        hit = 1'b0;
        repeat (3) @(posedge clk);
        #1 if (fine !== 7'd127 || code !== 19'(125 * 256 * ndiv))
            fail($sformatf("miss at preset 125 held fine %0d code %0d", fine, code));
        hit = 1'b1;
        repeat (8) @(posedge clk);
        for (int k = 0; k < 12; k++) begin
            @(posedge clk);
            #1 early = k[0];
        end
        if (settling)
            fail("alternating signs left the settle gear on");
        held = fine;
        held_fraction = fraction;
        held_code = code;
        hit = 1'b0;
        @(posedge clk);
        #1 if (settling || fine !== held || fraction !== held_fraction || code !== held_code)
            fail("one miss after capture did not hold the code, the fraction and the gear");
        enable = 1'b0;
        hit = 1'b1;
        cases++;
    endtask

    real betas[2] = '{0.25, 0.45};
    real needs[5] = '{63.4, 40.77, 90.05, 52.01, 75.5};
    int  offsets[2] = '{-3, 3};
    real phases[2] = '{-100.0, 100.0};

    initial begin
        void'($value$plusargs("ndiv=%d", ndiv));
        n10 = ndiv == 10;
        middle = 5'(ndiv);
        #12 rst_n = 1'b1;

        foreach (betas[b])
            foreach (needs[n])
                foreach (offsets[o])
                    foreach (phases[p])
                        check_case(betas[b], needs[n], offsets[o], phases[p], 1'b0, 0, 1);

        foreach (betas[b]) begin
            check_case(betas[b], 63.4, 3, 100.0, 1'b0, 1500, 11 + b);
            check_case(betas[b], 63.4, 3, 100.0, 1'b1, 0, 1);
            check_case(betas[b], 63.4, -3, -100.0, 1'b1, 0, 1);
        end

        foreach (betas[b]) begin
            check_case(betas[b], 63.4, 0, -480.0, 1'b0, 0, 1, REACH_PS);
            check_case(betas[b], 40.77, 0, 300.0, 1'b0, 0, 1, REACH_PS);
            check_case(betas[b], 90.05, 0, 160.0, 1'b0, 1500, 21 + b, REACH_PS);
        end

        check_frozen();
        check_miss_clamp();

        $display("worst settling at beta 0.25 = %0d", worst_settle[0]);
        $display("worst settling at beta 0.45 = %0d", worst_settle[1]);
        $display("worst tracking swing at beta 0.25 = %.2f", worst_swing[0]);
        $display("worst tracking swing at beta 0.45 = %.2f", worst_swing[1]);
        $display("worst capture from a miss = %0d", worst_capture);
        $display("integer code changes while settled = %0d", tail_changes);
        $display("tracker cases = %0d", cases);
        $display("tracker failures = %0d", failures);
        $finish;
    end

endmodule
