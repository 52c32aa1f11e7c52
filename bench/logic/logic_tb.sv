`timescale 1ns/1ps

// Self-checking cases of ascilo_control closed around the cycle plant. The
// case comes from +case=NAME, and every case ends in one line
// "result NAME pass" or "result NAME fail: reason".
module logic_tb;

    localparam int LOCK_LIMIT = 2000;
    localparam int FAIL_LIMIT = 3000;
    localparam int NOISE_CYCLES = 10000;
    localparam int DRIFT_CYCLES = 3000;
    localparam int SWING_CYCLES = 512;
    localparam int CAPTURE_LIMIT = 600;
    localparam real SWING_LIMIT_PS = 12.0;
    localparam real RESIDUAL_LIMIT_PS = 1.7;
    localparam int  REPEAT_CYCLES = 65536;
    localparam int  EVENT_SETTLE = 400;
    localparam int  EVENT_CYCLES = 200;
    localparam real EVENT_SHIFT_NS = 0.3;
    localparam real EVENT_MOVE_LIMIT = 1.0;
    localparam real RING_NS = 1.0;
    // the fraction register's update after the Johnson state's change: a clock-to-q delay, and
    // the two ring cycles within which the selection must settle
    localparam real UPDATE_NS = 0.05;
    localparam real UPDATE_SETTLED_NS = 1.5;
    localparam real SKEW_NS = 0.01;

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] CODES = 3'd4;
    localparam logic [2:0] CALIBRATION = 3'd5;
    localparam logic [2:0] CALIBRATE = 3'd4;
    localparam logic [2:0] TRACK = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = 3'd3;
    logic [31:0] write_data = 32'd0;
    logic [31:0] read_data;
    logic        early;
    logic        hit;
    logic [4:0]  js;
    logic        div;
    logic [1:0]  range;
    logic [4:0]  coarse;
    logic [6:0]  fine;
    logic [1:0]  fx;
    logic [4:0]  fraction;
    logic [5:0]  trim;
    logic [4:0]  dly;
    logic        inj_en;
    logic        n10;
    logic [2:0]  state;
    logic        locked;
    logic        lost;
    logic        failed;

    ascilo_control dut (
        .clk(clk), .rst_n(rst_n),
        .write(write), .address(address), .write_data(write_data), .read_data(read_data),
        .early(early), .hit(hit), .js(js), .div(div),
        .range(range), .coarse(coarse), .fine(fine), .fx(fx), .trim(trim), .dly(dly),
        .inj_en(inj_en), .n10(n10), .state(state), .locked(locked), .lost(lost), .failed(failed)
    );

    // the plant applies the ring's code, fine + k / N, as it stands 0.1 ns after the edge
    assign fraction = dut.applied_fraction;

    ascilo_plant plant (
        .ref_clk(clk), .n10(n10), .range(range), .coarse(coarse), .fine(fine),
        .fraction(fraction), .trim(trim), .inject(inj_en), .early(early), .hit(hit), .js(js),
        .div(div)
    );

    // the fraction decoder alone, driven as the divider and the tracker drive it
    logic       alone_rst_n;
    logic       alone_ten = 1'b1;
    logic       alone_div = 1'b0;
    logic [10:0] alone_gray = 11'd0;
    logic       alone_request = 1'b0;
    logic [6:0] alone_pair_fine = 7'd64;
    logic [4:0] alone_pair_fraction = 5'd0;
    logic [10:0] alone_pair_code = 11'd0;
    logic       alone_acknowledge;
    logic [4:0] alone_js = 5'd0;
    logic [6:0] alone_fine;
    logic [4:0] alone_fraction;
    logic [1:0] alone_fx;

    ascilo_fraction fraction_alone (
        .rst_n(alone_rst_n), .n10(alone_ten), .div(alone_div), .code_gray(alone_gray),
        .request(alone_request), .pair_fine(alone_pair_fine),
        .pair_fraction(alone_pair_fraction), .pair_code(alone_pair_code),
        .acknowledge(alone_acknowledge),
        .js(alone_js), .fine(alone_fine), .fraction(alone_fraction), .fx(alone_fx)
    );

    string name = "none";
    string trace_path;
    int    trace = 0;
    int    cycle = 0;
    int    failures = 0;
    int    unknown_cycles = 0;
    int    last_miss = -1000;
    int    lock_limit = LOCK_LIMIT;
    int    early_locks = 0;
    int    lost_events = 0;
    int    restarts = 0;
    bit    was_locked = 1'b0;
    bit    was_lost = 1'b0;
    bit    was_track = 1'b0;
    bit    was_neighbour = 1'b0;
    int    first_band = -1;
    int    first_fine = -1;
    int    code_errors = 0;
    bit    was_n10 = 1'b1;
    int    first_range = -1;
    int    range_moves = 0;
    logic [1:0] was_range = 2'd2;
    bit    was_picking = 1'b0;

    // Reference edges on a grid of one period. A case may ask for the edge after the next
    // to come early or late, or to be left out, and the plant is told each interval.
    real period_ns;
    real edge_offset_ns = 0.0;
    real shift_request_ns = 0.0;
    bit  skip_request = 1'b0;

    initial begin
        real next_offset_ns;
        real to_next_ns;
        bit  skipping;

        wait (plant.loaded);
        period_ns = 1.0e9 / plant.f_ref_hz;
        #(period_ns / 2);
        forever begin
            next_offset_ns = shift_request_ns;
            skipping = skip_request;
            shift_request_ns = 0.0;
            skip_request = 1'b0;
            to_next_ns = (skipping ? 2.0 : 1.0) * period_ns + next_offset_ns - edge_offset_ns;
            plant.interval = to_next_ns / period_ns;
            clk = 1'b1;
            #(period_ns / 2) clk = 1'b0;
            #(to_next_ns - period_ns / 2);
            edge_offset_ns = next_offset_ns;
        end
    end

    // Johnson words of k below N and of 2N - 1 - k from N up, with the top bit set
    function automatic logic [5:0] fraction_code(input int k, input int ndiv);
        if (k < ndiv)
            return {1'b0, plant.johnson(k, ndiv)};
        return {1'b1, plant.johnson(2 * ndiv - 1 - k, ndiv)};
    endfunction

    function automatic real effective_code();
        return fine + real'(dut.applied_fraction) / (n10 ? 10 : 8);
    endfunction

    task automatic fail(input string reason);
        failures++;
        $display("check %s: %s", name, reason);
    endtask

    // invariants, checked after every reference edge
    always @(posedge clk) begin
        #2;
        cycle++;
        if (rst_n) begin
            // Icarus 13 misreads $isunknown of some wide concatenations, so the
            // reduction is used instead
            if ((^{read_data, range, coarse, fine, fx, trim, dly, inj_en, n10, state, locked, lost,
                   failed}) === 1'bx) begin
                if (unknown_cycles == 0)
                    fail($sformatf("unknown output at cycle %0d", cycle));
                unknown_cycles++;
            end
            if (locked && !was_locked && cycle - last_miss <= 64 && inj_en) begin
                early_locks++;
                fail($sformatf("locked at cycle %0d with a miss %0d cycles before",
                               cycle, cycle - last_miss));
            end
            if (locked && state != TRACK)
                fail($sformatf("locked outside tracking at cycle %0d", cycle));
            if (inj_en && state != TRACK && state != CALIBRATE)
                fail($sformatf("injection on outside calibration and tracking at cycle %0d",
                               cycle));
            if (locked && dut.tracker.calibrating && !was_locked)
                fail($sformatf("locked during the calibration at cycle %0d", cycle));
            if (failed != (state == FAILED))
                fail($sformatf("failed flag disagrees with the state at cycle %0d", cycle));
            if (n10 == was_n10 && dut.fraction_code !== fraction_code(dut.fraction, n10 ? 10 : 8)
                && code_errors++ == 0)
                fail($sformatf("fraction %0d leaves as code %b at cycle %0d", dut.fraction,
                               dut.fraction_code, cycle));
            if (lost && !was_lost)
                lost_events++;
            if (was_track && state != TRACK)
                restarts++;
            if (dut.sequencer.neighbour && !was_neighbour && first_band < 0) begin
                first_band = dut.sequencer.best_coarse;
                first_fine = dut.sequencer.best_fine;
            end

            // the range the count picked, then each move after a saturated search
            if (was_picking && !dut.sequencer.picking)
                first_range = range;
            else if (range != was_range && !dut.sequencer.picking)
                range_moves++;
        end
        if (plant.injected && !plant.hit)
            last_miss = cycle;
        was_locked = locked;
        was_lost = lost;
        was_track = state == TRACK;
        was_neighbour = dut.sequencer.neighbour;
        was_n10 = n10;
        was_range = range;
        was_picking = dut.sequencer.picking;
        if (trace != 0)
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.3f %.3f %.6f %0d",
                      cycle, state, coarse, fine, trim, inj_en, locked, lost, failed,
                      plant.hit, plant.early, plant.error_ps, plant.correction_ps,
                      plant.frequency_hz / 1.0e9, fraction);
    end

    // No count window opens before the ring holds the code it counts: every window start
    // finds no move open, and the divided domain at the last move's pair while the code sent
    // is still that pair, unless the wait ran out.
    int window_opens = 0;
    int window_waits = 0;
    int window_timeouts = 0;
    int window_wait_max = 0;
    int early_windows = 0;
    int moves = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1 && dut.window_start === 1'b1) begin
            window_opens++;
            if (dut.waited > 0)
                window_waits++;
            if (dut.waited > window_wait_max)
                window_wait_max = dut.waited;
            if (dut.waited == dut.MOVE_WAIT)
                window_timeouts++;
            else if (dut.crossing.moving || dut.request != dut.acknowledge
                     || (dut.crossing.sent_fine == dut.crossing.pair_fine
                         && dut.crossing.sent_fraction == dut.crossing.pair_fraction
                         && (dut.fraction_unit.fine != dut.crossing.pair_fine
                             || dut.fraction_unit.fraction != dut.crossing.pair_fraction))) begin
                if (early_windows++ == 0)
                    fail($sformatf("a count window opened at cycle %0d before the ring held its code",
                                   cycle));
            end
        end
    end

    always @(dut.request)
        if (rst_n === 1'b1)
            moves++;

    // The settle gear acts on no sign decided before its last move reached the ring: at an edge
    // that finds a move sent and its acknowledge not yet seen, a hit leaves the tracker's
    // integrator, modulator and gear as they were. Each stretch of the settle gear is timed
    // from the first hit after capture to the tracking gear.
    int settle_waits = 0;
    int settle_acts = 0;
    int settle_stretch = 0;
    int settle_stretches = 0;
    int settle_cycles_max = 0;

    function automatic bit in_settle_gear();
        return rst_n === 1'b1 && dut.track
               && dut.tracker.captured == 4'(dut.tracker.CAPTURE_CYCLES)
               && (dut.tracker.gear < 3'(dut.tracker.GEARS) || !dut.tracker.primed);
    endfunction

    always @(posedge clk) begin
        bit                waited;
        logic [18:0]       integrated;
        logic signed [8:0] residue;
        logic [2:0]        gear;

        waited = in_settle_gear() && dut.hit_sampled && dut.injected && dut.crossing.pending;
        integrated = dut.tracker.integrated;
        residue = dut.tracker.residue;
        gear = dut.tracker.gear;
        #2;
        if (waited) begin
            settle_waits++;
            if (dut.tracker.integrated != integrated || dut.tracker.residue != residue
                || dut.tracker.gear != gear) begin
                if (settle_acts++ == 0)
                    fail($sformatf("the settle gear acted at cycle %0d with its move still open",
                                   cycle));
            end
        end
        if (in_settle_gear()) begin
            settle_stretch++;
        end else if (settle_stretch > 0) begin
            settle_stretches++;
            if (settle_stretch > settle_cycles_max)
                settle_cycles_max = settle_stretch;
            settle_stretch = 0;
        end
    end

    // The calibration as the tracker runs it: the settled codes of its two regimes and the
    // code it moved to, in the plant's units fine + k / N, from the tracker's sum.
    localparam logic [2:0] CAL_IDLE = 3'd0;
    localparam logic [2:0] CAL_EVERY = 3'd1;
    localparam logic [2:0] CAL_ALTERNATE = 3'd2;
    localparam logic [2:0] CAL_MOVE = 3'd3;

    int  calibrations = 0;
    int  calibration_start = -1;
    int  calibration_end = -1;
    real first_code = 0.0;
    real second_code = 0.0;
    real moved_code = 0.0;
    logic [2:0] was_phase = 3'd0;

    always @(posedge clk) begin
        int  ndiv;
        real total;

        #2;
        ndiv = n10 ? 10 : 8;
        total = real'(dut.tracker.sum) / 16.0;
        if (was_phase == CAL_IDLE && dut.tracker.phase == CAL_EVERY)
            calibration_start = cycle;
        if (was_phase == CAL_EVERY && dut.tracker.phase == CAL_ALTERNATE)
            first_code = -total / ndiv;
        if (was_phase == CAL_ALTERNATE && dut.tracker.phase == CAL_MOVE) begin
            second_code = (total + first_code * ndiv) / (2 * ndiv);
            moved_code = real'(dut.tracker.integrated) / (256.0 * ndiv) + 1.0;
        end
        if (was_phase != CAL_IDLE && dut.tracker.phase == CAL_IDLE && rst_n && dut.tracker.enable
            && !dut.tracker.load) begin
            calibrations++;
            calibration_end = cycle;
        end
        was_phase = dut.tracker.phase;
    end

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(negedge clk);
        write = 1'b1;
        address = where;
        write_data = value;
        @(negedge clk);
        write = 1'b0;
        address = STATUS;
    endtask

    function automatic logic [31:0] preset_word(input int range_code, input int coarse_code,
                                               input int fine_code);
        return {10'd0, 6'd32, 1'b0, 7'(fine_code), 1'b0, 2'(range_code), 5'(coarse_code)};
    endfunction

    // a register through the read port, one cycle of latency
    task automatic read_register(input logic [2:0] where, output logic [31:0] value);
        @(negedge clk);
        address = where;
        @(posedge clk);
        #1 value = read_data;
        @(negedge clk);
        address = STATUS;
    endtask

    function automatic logic [31:0] control_word(input bit ten, input bit injection,
                                                input bit manual);
        return {28'd0, manual, 1'b1, injection, ten};
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    // cycles until locked, or limit + 1
    task automatic wait_locked(input int limit, output int taken);
        taken = 0;
        while (!locked && taken <= limit) begin
            @(posedge clk);
            #3;
            taken++;
        end
    endtask

    task automatic start(input bit ten, input bit injection);
        rst_n = 1'b0;
        cycles(3);
        @(negedge clk);
        rst_n = 1'b1;
        cycle = 0;
        first_band = -1;
        first_fine = -1;
        first_range = -1;
        range_moves = 0;
        calibrations = 0;
        calibration_start = -1;
        calibration_end = -1;
        if (!ten || !injection)
            write_register(CONTROL, control_word(ten, injection, 1'b0));
    endtask

    task automatic expect_lock(input int limit, input string what, output int taken);
        wait_locked(limit, taken);
        if (taken > limit)
            fail($sformatf("%s: not locked within %0d cycles (state %0d, coarse %0d, fine %0d)",
                           what, limit, state, coarse, fine));
    endtask

    task automatic expect_held(input int count, input string what);
        int dropped;

        dropped = 0;
        for (int k = 0; k < count; k++) begin
            cycles(1);
            if (!locked) dropped++;
        end
        if (dropped > 0)
            fail($sformatf("%s: unlocked on %0d of %0d cycles", what, dropped, count));
    endtask

    task automatic expect_frequency(input real wanted_hz, input string what);
        real measured;

        measured = plant.frequency_hz;
        if (measured > wanted_hz * 1.005 || measured < wanted_hz * 0.995)
            fail($sformatf("%s: ring at %.4f GHz, not %.4f", what, measured / 1e9, wanted_hz / 1e9));
    endtask

    // a write of control clears locked on the next edge and restarts from reset
    task automatic expect_restart(input logic [31:0] value, input string what);
        write_register(CONTROL, value);
        cycles(1);
        if (locked)
            fail({what, ": locked still set after the write"});
        if (state > 3'd1)
            fail($sformatf("%s: state %0d after the write, not a restart", what, state));
    endtask

    task automatic case_lock(input bit ten);
        int taken;
        int count;

        start(ten, 1'b1);
        if ($value$plusargs("count=%d", count) && count != 32)
            write_register(CALIBRATION, 32'(count));
        expect_lock(lock_limit, "cold start", taken);
        $display("lock_cycles = %0d", cycle);
        $display("lock_range = %0d", range);
        $display("lock_codes = %0d %0d %0d %0d", range, coarse, fine, trim);
        if (locked) begin
            expect_held(300, "after lock");
            expect_frequency((ten ? 10.0 : 8.0) * plant.f_ref_hz, "after lock");
        end
    endtask

    task automatic case_failure(input int last_range);
        int taken;

        start(1'b1, 1'b1);
        taken = 0;
        while (!failed && taken < FAIL_LIMIT) begin
            cycles(1);
            taken++;
            if (locked) begin
                fail("locked on a target outside every band");
                break;
            end
        end
        if (!failed)
            fail($sformatf("no failure flag within %0d cycles", FAIL_LIMIT));
        cycles(300);
        if (!failed || state != FAILED || locked || inj_en)
            fail("did not stay in the flagged failure");
        $display("failure_cycles = %0d", taken);
        $display("failure_range = %0d", range);
        if (last_range >= 0 && range != last_range)
            fail($sformatf("failed in range %0d, not the last range %0d", range, last_range));
        $display("failure_codes = %0d %0d %0d", range, coarse, fine);
    endtask

    task automatic case_wrong_n(input int preset_coarse, input int preset_fine);
        int hits;
        int tracking;

        start(1'b1, 1'b1);
        write_register(PRESET, preset_word(2, preset_coarse, preset_fine));
        write_register(CONTROL, control_word(1'b1, 1'b1, 1'b1));
        hits = 0;
        tracking = 0;
        for (int k = 0; k < FAIL_LIMIT; k++) begin
            cycles(1);
            if (locked) begin
                fail($sformatf("locked at %.3f GHz with N = 10", plant.frequency_hz / 1e9));
                break;
            end
            if (inj_en) begin
                tracking++;
                if (plant.hit) hits++;
            end
        end
        $display("wrong_n_hit_share = %.2f", tracking > 0 ? real'(hits) / tracking : 0.0);
        if (tracking == 0 || hits < tracking / 2)
            fail("the ring was not held by injection, so the case tests nothing");
        if (restarts == 0)
            fail("never restarted on the count");
    endtask

    task automatic case_write_n();
        int taken;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "at N = 10", taken);
        cycles(100);
        expect_restart(control_word(1'b0, 1'b1, 1'b0), "write of N");
        expect_lock(LOCK_LIMIT, "at N = 8", taken);
        expect_held(200, "at N = 8");
        expect_frequency(8.0 * plant.f_ref_hz, "at N = 8");
    endtask

    task automatic case_write_mode();
        int taken;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "with injection", taken);
        cycles(100);
        expect_restart(control_word(1'b1, 1'b0, 1'b0), "write of the mode");
        expect_lock(LOCK_LIMIT, "in fallback", taken);
        expect_held(300, "in fallback");
        if (inj_en)
            fail("injection on in fallback");
        expect_frequency(10.0 * plant.f_ref_hz, "in fallback");
    endtask

    task automatic case_fallback_and_back();
        int taken;

        start(1'b1, 1'b0);
        expect_lock(LOCK_LIMIT, "in fallback", taken);
        cycles(200);
        expect_restart(control_word(1'b1, 1'b1, 1'b0), "back to injection");
        expect_lock(LOCK_LIMIT, "with injection", taken);
        expect_held(300, "with injection");
        if (!inj_en)
            fail("injection off after the switch back");
    endtask

    task automatic case_fallback_drift(input real drift);
        int taken;
        int first_fine;
        int dropped;
        int moves;

        start(1'b1, 1'b0);
        expect_lock(LOCK_LIMIT, "in fallback", taken);
        cycles(100);
        first_fine = fine;
        dropped = 0;
        moves = restarts;
        for (int k = 0; k < DRIFT_CYCLES + 1000; k++) begin
            if (k < DRIFT_CYCLES)
                plant.scale = 1.0 + drift * (k + 1) / DRIFT_CYCLES;
            cycles(1);
            if (!locked) dropped++;
        end
        $display("drift_fine_codes = %0d to %0d", first_fine, fine);
        if (dropped > 0)
            fail($sformatf("unlocked on %0d cycles of the drift", dropped));
        if (restarts != moves)
            fail("restarted during the drift");
        if (drift > 0 && first_fine - fine < 3)
            fail("fine code did not follow the drift");
        expect_frequency(10.0 * plant.f_ref_hz, "after the drift");
    endtask

    task automatic case_noise();
        int taken;
        int dropped;
        int lost_before;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "with ring noise", taken);
        lost_before = lost_events;
        dropped = 0;
        for (int k = 0; k < NOISE_CYCLES; k++) begin
            cycles(1);
            if (!locked) dropped++;
        end
        $display("noise_unlocked_cycles = %0d", dropped);
        if (dropped > 0 || lost_events != lost_before)
            fail($sformatf("lost lock under ring noise, %0d cycles unlocked", dropped));
    endtask

    task automatic case_swing();
        int  taken;
        real low;
        real high;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "tracking", taken);
        cycles(200);
        low = plant.error_ps;
        high = low;
        for (int k = 0; k < SWING_CYCLES; k++) begin
            cycles(1);
            if (plant.error_ps < low) low = plant.error_ps;
            if (plant.error_ps > high) high = plant.error_ps;
            if (!locked) begin
                fail("lost lock while tracking");
                break;
            end
        end
        $display("swing_ps = %.2f", high - low);
        if (high - low > SWING_LIMIT_PS)
            fail($sformatf("settled phase swing %.2f ps peak to peak", high - low));
    endtask

    // the ring's code at which it runs at N f_ref without drift, and the drift of one LSB
    function automatic real zero_code();
        real low;
        real high;

        low = plant.band_frequency(range, coarse, 0.0) * plant.scale;
        high = plant.band_frequency(range, coarse, 127.0) * plant.scale;
        return 127.0 * ((n10 ? 10.0 : 8.0) * plant.f_ref_hz - low) / (high - low);
    endfunction

    function automatic real lsb_drift_ps();
        real low;
        real high;

        low = plant.band_frequency(range, coarse, 0.0);
        high = plant.band_frequency(range, coarse, 127.0);
        return 1.0e12 / plant.f_ref_hz * (high - low) / 127.0
               / ((n10 ? 10.0 : 8.0) * plant.f_ref_hz);
    endfunction

    // the correction left where the sense reads zero at the trim in use
    function automatic real residual_ps();
        return -(plant.sense_offset_ps + plant.trim_step_ps * (int'(trim) - 32));
    endfunction

    // The extrapolation triples the fraction's quantisation, so its code may miss the
    // zero-drift code by 3/2 of a fraction step. 1.7 ps of deterministic jitter is the
    // calibration's share, the trim's step included.
    task automatic check_calibration(input string what);
        real code_error;
        real residual;
        real limit;
        real sum;

        code_error = moved_code - zero_code();
        residual = residual_ps();
        limit = 1.5 / (n10 ? 10.0 : 8.0);
        $display("calibration_cycles = %0d", calibration_end - calibration_start);
        $display("calibration_codes = %.4f %.4f %.4f %.4f", first_code, second_code, moved_code,
                 zero_code());
        $display("trim_code = %0d", trim);
        $display("residual_ps = %.3f", residual);
        $display("code_error_lsb = %.4f", code_error);
        $display("code_error_ps = %.3f", code_error * lsb_drift_ps());
        if (calibrations == 0)
            fail({what, ": no calibration ended"});
        if (code_error > limit || code_error < -limit)
            fail($sformatf("%s: moved to code %.3f, %.3f LSB from the zero-drift code %.3f", what,
                           moved_code, code_error, zero_code()));
        if (residual > RESIDUAL_LIMIT_PS || residual < -RESIDUAL_LIMIT_PS)
            fail($sformatf("%s: trim %0d leaves %.2f ps of correction", what, trim, residual));
        cycles(200);
        sum = 0.0;
        for (int k = 0; k < 256; k++) begin
            cycles(1);
            sum += plant.correction_ps;
        end
        $display("mean_correction_ps = %.3f", sum / 256);
        if (sum / 256 > RESIDUAL_LIMIT_PS || sum / 256 < -RESIDUAL_LIMIT_PS)
            fail($sformatf("%s: injection corrects %.2f ps a cycle on average", what, sum / 256));
    endtask

    task automatic case_calibration(input bit ten, input int count);
        int taken;

        start(ten, 1'b1);
        if (count != 32)
            write_register(CALIBRATION, 32'(count));
        expect_lock(lock_limit, "calibrated cold start", taken);
        $display("lock_cycles = %0d", cycle);
        if (locked && calibration_end > cycle - 64)
            fail($sformatf("locked %0d cycles after the calibration ended, inside one window",
                           cycle - calibration_end));
        check_calibration("after lock");
        expect_held(300, "after the calibration");
        expect_frequency((ten ? 10.0 : 8.0) * plant.f_ref_hz, "after the calibration");
    endtask

    task automatic wait_phase(input logic [2:0] wanted, input string what);
        int taken;

        taken = 0;
        while (dut.tracker.phase != wanted && taken < LOCK_LIMIT) begin
            cycles(1);
            taken++;
        end
        if (dut.tracker.phase != wanted)
            fail({what, ": the calibration never reached the phase wanted"});
    endtask

    // a reset while the alternate regime runs, then a whole cold start
    task automatic case_calibration_reset();
        int taken;

        start(1'b1, 1'b1);
        wait_phase(CAL_ALTERNATE, "before the reset");
        $display("reset_at_cycle = %0d", cycle);
        start(1'b1, 1'b1);
        if (dut.tracker.phase != CAL_IDLE || trim != 6'd32 || inj_en || dut.tracker.skip)
            fail("reset left the calibration running");
        expect_lock(lock_limit, "after the reset", taken);
        $display("lock_cycles = %0d", cycle);
        check_calibration("after the reset");
    endtask

    // a write of N = 8 while the trim is searched, then a calibration at N = 8
    task automatic case_calibration_n_change();
        int taken;

        start(1'b1, 1'b1);
        wait_phase(3'd4, "before the write");
        $display("write_at_cycle = %0d", cycle);
        expect_restart(control_word(1'b0, 1'b1, 1'b0), "write of N");
        cycles(2);
        if (dut.tracker.phase != CAL_IDLE || inj_en)
            fail("the write left the calibration running");
        calibrations = 0;
        expect_lock(LOCK_LIMIT, "at N = 8", taken);
        $display("lock_cycles = %0d", taken);
        check_calibration("at N = 8");
        expect_frequency(8.0 * plant.f_ref_hz, "at N = 8");
    endtask

    // while locked the calibration repeats and takes out a drift of the offset
    task automatic case_calibration_repeat(input real drift_ps);
        int  taken;
        int  dropped;
        int  first_end;
        int  lost_before;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "first calibration", taken);
        first_end = calibration_end;
        plant.sense_offset_ps = plant.sense_offset_ps + drift_ps;
        $display("residual_after_drift_ps = %.3f", residual_ps());
        lost_before = lost_events;
        dropped = 0;
        for (int k = 0; k < REPEAT_CYCLES + 1000; k++) begin
            cycles(1);
            if (!locked) dropped++;
        end
        $display("calibrations = %0d", calibrations);
        $display("repeat_interval = %0d", calibration_start - first_end);
        if (calibrations != 2)
            fail($sformatf("%0d calibrations in %0d cycles", calibrations, REPEAT_CYCLES + 1000));
        else if (calibration_start - first_end < REPEAT_CYCLES
                 || calibration_start - first_end > REPEAT_CYCLES + 128)
            fail($sformatf("repeated %0d cycles after the first", calibration_start - first_end));
        if (dropped > 0 || lost_events != lost_before)
            fail($sformatf("unlocked on %0d cycles around the repeat", dropped));
        check_calibration("after the repeat");
    endtask

    // the phase is set just past the window's reach as injection comes on
    task automatic case_outside(input real beyond_ps, input bit random_signs);
        int  taken;
        int  misses;
        int  moves;
        int  early_misses;
        real share;

        start(1'b1, 1'b1);
        taken = 0;
        while (state != CALIBRATE && taken < LOCK_LIMIT) begin
            cycles(1);
            taken++;
        end
        plant.set_error(plant.reach_ps + beyond_ps);
        moves = restarts;
        misses = 0;
        early_misses = 0;
        taken = 0;
        while (!locked && taken < CAPTURE_LIMIT) begin
            cycles(1);
            taken++;
            if (!plant.hit) begin
                misses++;
                if (plant.early) early_misses++;
            end
        end
        share = misses > 0 ? real'(early_misses) / misses : 0.0;
        $display("outside_misses = %0d", misses);
        $display("outside_early_share = %.2f", share);
        $display("capture_cycles = %0d", taken);
        if (misses < 10)
            fail($sformatf("only %0d misses, the phase was not held outside", misses));
        if (random_signs && (share < 0.2 || share > 0.8))
            fail($sformatf("signs outside the reach were %.2f early, not random", share));
        if (!random_signs && share != 0.0 && share != 1.0)
            fail($sformatf("signs outside the reach were %.2f early, not constant", share));
        if (!locked)
            fail($sformatf("no capture within %0d cycles", CAPTURE_LIMIT));
        if (restarts != moves)
            fail("restarted instead of capturing");
        expect_held(200, "after capture");
    endtask

    // the searched band's fine search ends near an end, and the neighbour holds the target
    task automatic case_band(input int searched, input int expected, input int range_code,
                             input bit ten);
        int taken;

        start(ten, 1'b1);
        expect_lock(LOCK_LIMIT, "cold start", taken);
        $display("band_first = %0d %0d", first_band, first_fine);
        $display("band_codes = %0d %0d %0d", range, coarse, fine);
        $display("band_range = %0d", range);
        $display("band_first_fine = %0d", first_fine);
        $display("band_fine = %0d", fine);
        if (range_code >= 0 && range != range_code)
            fail($sformatf("searched in range %0d, not %0d", range, range_code));
        if (first_band < 0)
            fail("the neighbour band was never tried");
        else if (first_band != searched)
            fail($sformatf("neighbour tried from band %0d, not %0d", first_band, searched));
        if (first_band >= 0 && first_fine > 8 && first_fine < 119)
            fail($sformatf("first fine search ended at %0d, not within 8 codes of an end",
                           first_fine));
        if (coarse != expected)
            fail($sformatf("ended in band %0d, not %0d", coarse, expected));
        if (fine <= 8 || fine >= 119)
            fail($sformatf("fine code %0d left within 8 codes of an end", fine));
        expect_held(200, "after lock");
        expect_frequency((ten ? 10.0 : 8.0) * plant.f_ref_hz, "after lock");
    endtask

    // the range from the count, then each move of a saturated search, and the codes register
    task automatic case_range(input int expected, input int moves, input bit ten);
        int          taken;
        logic [31:0] value;

        start(ten, 1'b1);
        expect_lock(LOCK_LIMIT, "cold start", taken);
        $display("range_found = %0d", range);
        $display("range_picked = %0d", first_range);
        $display("range_moves = %0d", range_moves);
        $display("range_lock_cycles = %0d", cycle);
        $display("range_codes = %0d %0d %0d", range, coarse, fine);
        if (range != expected)
            fail($sformatf("locked in range %0d, not %0d", range, expected));
        if (range_moves != moves)
            fail($sformatf("%0d range moves after the count, not %0d", range_moves, moves));
        if (fine <= 8 || fine >= 119)
            fail($sformatf("fine code %0d left within 8 codes of an end", fine));
        read_register(CODES, value);
        if (value[6:5] != range || value[4:0] != coarse)
            fail($sformatf("codes register reads range %0d coarse %0d", value[6:5], value[4:0]));
        expect_held(200, "after lock");
        expect_frequency((ten ? 10.0 : 8.0) * plant.f_ref_hz, "after lock");
    endtask

    // a range forced through the preset in manual mode, and read back
    task automatic case_range_preset(input int range_code, input int coarse_code,
                                     input int fine_code);
        int          taken;
        logic [31:0] value;

        start(1'b1, 1'b1);
        write_register(PRESET, preset_word(range_code, coarse_code, fine_code));
        write_register(CONTROL, control_word(1'b1, 1'b1, 1'b1));
        expect_lock(LOCK_LIMIT, "manual start", taken);
        $display("range_found = %0d", range);
        $display("range_codes = %0d %0d %0d", range, coarse, fine);
        if (range != range_code || coarse != coarse_code)
            fail($sformatf("ran in range %0d band %0d, not the preset's %0d and %0d", range,
                           coarse, range_code, coarse_code));
        read_register(PRESET, value);
        if (value != preset_word(range_code, coarse_code, fine_code))
            fail($sformatf("preset register reads %h", value));
        read_register(CODES, value);
        if (value[6:5] != range_code)
            fail($sformatf("codes register reads range %0d", value[6:5]));
        expect_held(200, "after lock");
        expect_frequency(10.0 * plant.f_ref_hz, "after lock");
    endtask

    // one reference edge missing, early or late while locked
    task automatic case_event(input string kind);
        int  taken;
        int  dropped;
        int  misses;
        real reference;
        real move;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "before the event", taken);
        cycles(EVENT_SETTLE);
        reference = 0.0;
        for (int k = 0; k < 64; k++) begin
            cycles(1);
            reference += effective_code() / 64;
        end
        if (kind == "missing")
            skip_request = 1'b1;
        else
            shift_request_ns = (kind == "early") ? -EVENT_SHIFT_NS : EVENT_SHIFT_NS;
        move = 0.0;
        dropped = 0;
        misses = 0;
        for (int k = 0; k < EVENT_CYCLES; k++) begin
            cycles(1);
            if (!locked) dropped++;
            if (!plant.hit) misses++;
            if (effective_code() - reference > move) move = effective_code() - reference;
            if (reference - effective_code() > move) move = reference - effective_code();
        end
        $display("event_misses = %0d", misses);
        $display("event_move_lsb = %.3f", move);
        if (kind != "missing" && misses != 1)
            fail($sformatf("%0d misses, not the one of the shifted edge", misses));
        if (kind == "missing" && misses != 0)
            fail($sformatf("%0d misses around the missing edge", misses));
        if (dropped > 0)
            fail($sformatf("unlocked on %0d cycles after the event", dropped));
        if (move > EVENT_MOVE_LIMIT)
            fail($sformatf("effective code moved by %.3f LSB after the event", move));
    endtask

    // Johnson steps of the decoder alone, sampled in the middle of each ring cycle. A unit that
    // changes twice within one step makes a runt. A divider period runs from the div edge at
    // state N / 2 to the next.
    int  alone_ndiv = 10;
    real alone_update_ns = 0.05;
    int alone_state = 0;
    bit alone_running = 1'b0;
    int alone_periods = 0;
    int alone_runts = 0;
    int alone_toggles[2] = '{0, 0};
    int alone_period_toggles[2] = '{0, 0};
    bit alone_on[2][10];
    bit last_on[2][10];
    int last_toggles[2];

    // A change counts once it has lasted 1 ps, so the zero-width steps of a zero-delay
    // simulation, while the decode settles after the register, are left out.
    logic alone_settled[2];

    for (genvar u = 0; u < 2; u++) begin : settle
        initial begin
            forever begin
                @(alone_fx[u]);
                #0.001;
                if (alone_fx[u] !== alone_settled[u]) begin
                    alone_settled[u] = alone_fx[u];
                    alone_toggles[u]++;
                end
            end
        end
    end

    initial begin
        forever begin
            wait (alone_running);
            #(RING_NS / 2);
            for (int u = 0; u < 2; u++)
                alone_on[u][alone_state] = alone_fx[u];
            #(RING_NS / 2);
            for (int u = 0; u < 2; u++) begin
                if (alone_toggles[u] > 1)
                    alone_runts++;
                alone_period_toggles[u] += alone_toggles[u];
                alone_toggles[u] = 0;
            end
            alone_state = (alone_state + 1) % alone_ndiv;
            alone_js = plant.johnson(alone_state, alone_ndiv);
            if (alone_state == alone_ndiv / 2) begin
                for (int u = 0; u < 2; u++) begin
                    for (int i = 0; i < alone_ndiv; i++)
                        last_on[u][i] = alone_on[u][i];
                    last_toggles[u] = alone_period_toggles[u];
                    alone_period_toggles[u] = 0;
                end
                alone_periods++;
                alone_div <= #(alone_update_ns) 1'b1;
            end else if (alone_state == 0) begin
                alone_div <= #(alone_update_ns) 1'b0;
            end
        end
    end

    task automatic wait_periods(input int count);
        int target;

        target = alone_periods + count;
        wait (alone_periods >= target);
    endtask

    // the last whole period at a steady k; the bow is the peak-to-peak deviation of the
    // accumulated unit-cycles from a straight line, in unit-cycles
    task automatic check_period(input int k, output real bow);
        int  ndiv;
        int  units[2];
        int  starts[2];
        real deviation;
        real low;
        real high;

        ndiv = alone_ndiv;
        deviation = 0.0;
        low = 0.0;
        high = 0.0;
        for (int u = 0; u < 2; u++) begin
            units[u] = 0;
            starts[u] = -1;
            for (int i = 0; i < ndiv; i++) begin
                units[u] += int'(last_on[u][i]);
                if (last_on[u][i] && !last_on[u][(i + ndiv - 1) % ndiv])
                    starts[u] = i;
            end
            if (last_toggles[u] > 2)
                fail($sformatf("N = %0d, k = %0d: unit %0d switched %0d times a period", ndiv, k,
                               u, last_toggles[u]));
        end
        for (int i = 0; i < ndiv; i++) begin
            deviation += int'(last_on[0][i]) + int'(last_on[1][i]) - real'(k) / ndiv;
            if (deviation < low) low = deviation;
            if (deviation > high) high = deviation;
        end
        bow = high - low;
        if (units[0] + units[1] != k)
            fail($sformatf("N = %0d, k = %0d: %0d and %0d unit-cycles a period", ndiv, k,
                           units[0], units[1]));
        if (units[0] > 0 && units[0] < ndiv && units[1] > 0 && units[1] < ndiv
            && (starts[0] - starts[1] + ndiv) % ndiv != ndiv / 2)
            fail($sformatf("N = %0d, k = %0d: windows start at states %0d and %0d", ndiv, k,
                           starts[0], starts[1]));
    endtask

    // The decoder moved to k as ascilo_crossing moves it: the pair with its request, and the
    // Gray word one reference period later, its bits 10 ps apart when skewed.
    task automatic alone_move(input int k, input bit skewed);
        logic [10:0] value;
        logic [10:0] word;

        alone_pair_fraction = 5'(k);
        alone_pair_code = 11'(64 * alone_ndiv + k);
        alone_request = !alone_request;
        #(alone_ndiv * RING_NS);
        value = 11'(64 * alone_ndiv + k);
        word = value ^ (value >> 1);
        if (!skewed) begin
            alone_gray = word;
        end else begin
            for (int bit_index = 0; bit_index < 11; bit_index++) begin
                if (alone_gray[bit_index] != word[bit_index]) begin
                    alone_gray[bit_index] = word[bit_index];
                    #(SKEW_NS);
                end
            end
        end
    endtask

    // every k, then every change of k with the request set at times around the div edge,
    // half of them with the Gray word's bits changing 10 ps apart, for each update delay
    task automatic case_fraction(input bit ten);
        real offsets[7] = '{-0.05, 0.0, 0.001, 0.3, 0.5, 2.0, 6.0};
        int  ndiv;
        int  changes;
        int  held;
        int  runts;
        real bow;
        real bow_max;
        real offset;

        ndiv = ten ? 10 : 8;
        alone_ndiv = ndiv;
        alone_ten = ten;
        alone_js = 5'd0;
        alone_pair_fine = 7'd64;
        alone_pair_fraction = 5'(ndiv);
        alone_gray = 11'(64 * ndiv + ndiv) ^ (11'(64 * ndiv + ndiv) >> 1);
        alone_rst_n = 1'b0;
        #1 alone_rst_n = 1'b1;
        bow_max = 0.0;
        held = 0;
        changes = 0;
        runts = 0;
        for (int d = 0; d < 2; d++) begin
            alone_update_ns = (d == 0) ? UPDATE_NS : UPDATE_SETTLED_NS;
            alone_running = 1'b1;
            wait_periods(2);
            alone_runts = 0;

            for (int k = 0; k < 2 * ndiv; k++) begin
                alone_move(k, 1'b0);
                wait_periods(4);
                check_period(k, bow);
                if (bow > bow_max) bow_max = bow;
                held++;
            end

            for (int k = 0; k < 2 * ndiv; k++) begin
                for (int next = 0; next < 2 * ndiv; next++) begin
                    if (next == k)
                        continue;
                    alone_move(k, 1'b0);
                    wait_periods(3);
                    @(posedge alone_div);
                    offset = offsets[changes % 7];
                    #(ndiv * RING_NS + offset);
                    alone_move(next, changes % 2 == 1);
                    wait_periods(4);
                    check_period(next, bow);
                    if (alone_acknowledge != alone_request)
                        fail($sformatf("N = %0d: the move to %0d was not acknowledged", ndiv,
                                       next));
                    changes++;
                end
            end
            if (alone_runts > 0)
                fail($sformatf("N = %0d, update %.2f ns after the Johnson step: %0d runt pulses",
                               ndiv, alone_update_ns, alone_runts));
            runts += alone_runts;
        end
        alone_running = 1'b0;
        $display("fraction_held = %0d", held);
        $display("fraction_changes = %0d", changes);
        $display("fraction_runts = %0d", runts);
        $display("fraction_bow_max_cycles = %.2f", bow_max);
        $display("fraction_failures = %0d", failures);
    endtask

    // a cold start, whose settle gear waits for each of its moves to reach the ring
    task automatic case_settle_wait(input bit ten);
        int taken;

        start(ten, 1'b1);
        settle_waits = 0;
        settle_stretches = 0;
        settle_cycles_max = 0;
        expect_lock(LOCK_LIMIT, "cold start", taken);
        $display("settle_waits = %0d", settle_waits);
        $display("settle_stretches = %0d", settle_stretches);
        $display("settle_cycles_max = %0d", settle_cycles_max);
        if (settle_waits == 0)
            fail("the settle gear never found a move open, so the case tests nothing");
        expect_held(200, "after lock");
    endtask

    // a cold start whose search steps and calibration move cross by request and acknowledge
    task automatic case_move();
        int taken;

        start(1'b1, 1'b1);
        expect_lock(LOCK_LIMIT, "cold start", taken);
        $display("lock_cycles = %0d", cycle);
        $display("moves = %0d", moves);
        $display("window_opens = %0d", window_opens);
        $display("window_waits = %0d", window_waits);
        $display("window_wait_max = %0d", window_wait_max);
        $display("window_timeouts = %0d", window_timeouts);
        $display("early_windows = %0d", early_windows);
        if (window_waits == 0 || moves == 0)
            fail("no window waited for a move, so the case tests nothing");
        if (window_timeouts > 0)
            fail($sformatf("%0d windows opened on the time-out with the divider running",
                           window_timeouts));
        expect_held(200, "after lock");
    endtask

    // The divider stops during the fine search: windows open on the time-out, the guard reads
    // no div edges, so every window reads slow and the search goes on; with the divider back
    // a restart locks.
    task automatic case_divider_stopped();
        int taken;
        int windows;
        int slow_windows;

        start(1'b1, 1'b1);
        taken = 0;
        while (state != 3'd3 && taken < LOCK_LIMIT) begin
            cycles(1);
            taken++;
        end
        plant.divider_stopped = 1'b1;
        windows = 0;
        slow_windows = 0;
        for (int k = 0; k < FAIL_LIMIT; k++) begin
            cycles(1);
            if (dut.count_done) begin
                windows++;
                if (dut.count_error < 0)
                    slow_windows++;
            end
        end
        $display("stopped_windows = %0d", windows);
        $display("stopped_slow_windows = %0d", slow_windows);
        $display("stopped_timeouts = %0d", window_timeouts);
        $display("stopped_state = %0d", state);
        if (windows == 0 || window_timeouts == 0)
            fail("no count window ended with the divider stopped");
        if (slow_windows != windows)
            fail($sformatf("the guard read %0d of %0d windows slow", slow_windows, windows));
        if (windows < FAIL_LIMIT / 128)
            fail($sformatf("only %0d count windows ended in %0d cycles", windows, FAIL_LIMIT));
        plant.divider_stopped = 1'b0;
        expect_restart(control_word(1'b1, 1'b1, 1'b0), "restart with the divider back");
        expect_lock(LOCK_LIMIT, "after the restart", taken);
        expect_held(200, "after the restart");
    endtask

    // The crossing alone around a ring of exactly N cycles a reference period, whose state at
    // the reference edge is the slot. Its Johnson boundaries fall 0.15 of a ring cycle after
    // the edge, so for one slot div rises inside the Gray word's skew, which this copy of
    // the crossing's input spreads over 0.3 ns.
    localparam real CARRY_PERIOD_NS = 10.0;
    localparam real CARRY_SKEW_NS = 0.3;
    localparam real CARRY_BOUNDARY = 0.15;
    localparam int  CARRY_GRAY_BITS = 11;

    logic        carry_clk = 1'b0;
    logic        carry_rst_n;
    logic        carry_ten = 1'b1;
    logic [6:0]  carry_fine = 7'd64;
    logic [4:0]  carry_fraction = 5'd10;
    logic [10:0] carry_gray;
    logic [10:0] carry_gray_skewed;
    logic        carry_request;
    logic [6:0]  carry_pair_fine;
    logic [4:0]  carry_pair_fraction;
    logic [10:0] carry_pair_code;
    logic        carry_acknowledge;
    logic        carry_settled;
    logic        carry_moving;
    logic        carry_pending;
    logic [4:0]  carry_js = 5'd0;
    logic        carry_div;
    logic [6:0]  carry_applied_fine;
    logic [4:0]  carry_applied_fraction;
    logic [1:0]  carry_fx;

    ascilo_crossing carry_sender (
        .clk(carry_clk), .rst_n(carry_rst_n), .n10(carry_ten),
        .pairs({12'd0, carry_fine, carry_fraction, 36'd0}), .choice(5'b01000),
        .code_gray(carry_gray), .request(carry_request), .pair_fine(carry_pair_fine),
        .pair_fraction(carry_pair_fraction), .pair_code(carry_pair_code),
        .acknowledge(carry_acknowledge), .settled(carry_settled), .moving(carry_moving),
        .pending(carry_pending)
    );

    for (genvar b = 0; b < CARRY_GRAY_BITS; b++) begin : skew
        assign #(CARRY_SKEW_NS * b / (CARRY_GRAY_BITS - 1)) carry_gray_skewed[b] = carry_gray[b];
    end

    assign carry_div = carry_ten ? carry_js[4] : carry_js[3];

    ascilo_fraction carry_receiver (
        .rst_n(carry_rst_n), .n10(carry_ten), .div(carry_div), .code_gray(carry_gray_skewed),
        .request(carry_request), .pair_fine(carry_pair_fine),
        .pair_fraction(carry_pair_fraction), .pair_code(carry_pair_code),
        .acknowledge(carry_acknowledge), .js(carry_js), .fine(carry_applied_fine),
        .fraction(carry_applied_fraction),
        .fx(carry_fx)
    );

    int  carry_ndiv = 10;
    int  carry_slot = 0;
    bit  carry_running = 1'b0;
    int  carry_sent[2] = '{0, 0};
    int  carry_word_errors = 0;
    bit  carry_judged = 1'b0;
    int  carry_bit_errors = 0;

    function automatic int gray_value(input logic [10:0] gray);
        logic [10:0] value;

        value[10] = gray[10];
        for (int i = 9; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return int'(value);
    endfunction

    // the ring: a reference edge in the middle of the slot's state, states of T / N
    initial begin
        int state;

        forever begin
            wait (carry_running);
            state = carry_slot;
            carry_js = plant.johnson(state, carry_ndiv);
            carry_clk = 1'b1;
            fork
                #(CARRY_PERIOD_NS / 2) carry_clk = 1'b0;
                begin
                    #(CARRY_BOUNDARY * CARRY_PERIOD_NS / carry_ndiv);
                    for (int j = 0; j < carry_ndiv; j++) begin
                        state = (state + 1) % carry_ndiv;
                        carry_js = plant.johnson(state, carry_ndiv);
                        if (j < carry_ndiv - 1)
                            #(CARRY_PERIOD_NS / carry_ndiv);
                    end
                end
            join
            #((1.0 - CARRY_BOUNDARY) * CARRY_PERIOD_NS / carry_ndiv);
        end
    end

    // one bit a step out of the sender, and the rising edge of div reads a code that was sent
    always @(posedge carry_clk) begin
        logic [10:0] word_before;
        int          changed;

        word_before = carry_gray;
        #0.01;
        changed = 0;
        for (int b = 0; b < CARRY_GRAY_BITS; b++)
            changed += int'(word_before[b] != carry_gray[b]);
        if (carry_rst_n === 1'b1 && changed > 1 && !carry_moving && carry_bit_errors++ == 0)
            fail($sformatf("N = %0d, slot %0d: a step changed Gray bits %b", carry_ndiv,
                           carry_slot, word_before ^ carry_gray));
        carry_sent[1] = carry_sent[0];
        carry_sent[0] = gray_value(carry_gray);
    end

    always @(posedge carry_div) begin
        int taken;

        #0.01;
        taken = gray_value(carry_receiver.gray_taken);
        if (carry_rst_n && !carry_moving && taken != carry_sent[0] && taken != carry_sent[1]
            && carry_word_errors++ == 0)
            fail($sformatf("N = %0d, slot %0d: div read code %0d, sent %0d then %0d", carry_ndiv,
                           carry_slot, taken, carry_sent[1], carry_sent[0]));
    end

    // One reference period with the tracker's code loaded at its edge, which the crossing
    // takes as the tracker's next state before the edge. The code applied is the integer bits
    // and the units read in the middle of each ring cycle, in 1/N LSB.
    task automatic carry_period(input int integer_code, input int k, inout int worst,
                                input bit judged);
        int applied;
        int wanted;

        carry_fine = 7'(integer_code);
        carry_fraction = 5'(k);
        carry_judged = judged;
        @(posedge carry_clk);
        wanted = carry_ndiv * integer_code + k;
        applied = 0;
        #((CARRY_BOUNDARY + 0.5) * CARRY_PERIOD_NS / carry_ndiv);
        for (int j = 0; j < carry_ndiv; j++) begin
            applied += int'(carry_applied_fine) + int'(carry_fx[0]) + int'(carry_fx[1]);
            if (j < carry_ndiv - 1)
                #(CARRY_PERIOD_NS / carry_ndiv);
        end
        if ($test$plusargs("carry_detail"))
            $display("carry period slot %0d tracker %0d %0d applied %0d wanted %0d", carry_slot,
                     integer_code, k, applied, wanted);
        if (judged && (applied - wanted > worst || wanted - applied > worst))
            worst = (applied > wanted) ? applied - wanted : wanted - applied;
    endtask

    // A walk across a carry down and back, and across a carry up and back, a step every
    // second period, with the dither of every period on each side of the carry. The tracker's
    // modulator never steps twice the same way in two cycles of the tracking gear, which
    // moves its input by 2N/256 of a step a cycle, so neither does the walk.
    task automatic carry_walk(input int integer_code, inout int worst);
        int offsets[21] = '{2, 2, 1, 1, 0, 0, -1, -1, -2, -2, -1, -2, -1, -1, 0, -1, 0, -1, -1,
                            -1, -1};
        int n;
        int code;
        int f;
        int k;

        n = carry_ndiv;
        // the tracker's split of each code, the hysteresis of one LSB
        f = integer_code;
        k = 2;
        repeat (16) carry_period(f, k, worst, 1'b0);
        for (int i = 0; i < 21; i++) begin
            code = integer_code * n + offsets[i];
            if (code - n * f > 2 * n - 1) f++;
            if (code - n * f < 0) f--;
            k = code - n * f;
            carry_period(f, k, worst, 1'b1);
        end

        f = integer_code;
        k = 2 * n - 3;
        repeat (16) carry_period(f, k, worst, 1'b0);
        for (int step = 1; step <= 5; step++) begin
            k++;
            if (k > 2 * n - 1) begin
                f++;
                k -= n;
            end
            repeat (2) carry_period(f, k, worst, 1'b1);
        end
        for (int step = 0; step < 6; step++) begin
            k += (step % 2 == 0) ? -1 : 1;
            carry_period(f, k, worst, 1'b1);
        end
        repeat (3) carry_period(f, k, worst, 1'b1);
    endtask

    task automatic case_carry(input bit ten);
        int worst;
        int slot_worst;
        int moves;

        carry_ndiv = ten ? 10 : 8;
        carry_ten = ten;
        worst = 0;
        for (int slot = 0; slot < carry_ndiv; slot++) begin
            carry_slot = slot;
            carry_rst_n = 1'b0;
            carry_fine = 7'd64;
            carry_fraction = 5'(carry_ndiv);
            #1 carry_rst_n = 1'b1;
            carry_running = 1'b1;
            slot_worst = 0;
            moves = 0;
            fork
                carry_walk(88, slot_worst);
                forever @(carry_request) if (carry_judged) moves++;
            join_any
            disable fork;
            carry_running = 1'b0;
            #(2 * CARRY_PERIOD_NS);
            $display("carry slot %0d: largest difference %0d / N LSB", slot, slot_worst);
            if (moves != 0)
                fail($sformatf("N = %0d, slot %0d: %0d steps went by move", carry_ndiv, slot,
                               moves));
            if (slot_worst > worst)
                worst = slot_worst;
        end
        $display("carry_difference_max = %0d", worst);
        if (worst > 1)
            fail($sformatf("N = %0d: the code applied over a period differs by %0d / N LSB",
                           carry_ndiv, worst));
    endtask

    initial begin
        int value;
        int ndiv;

        ndiv = 10;
        void'($value$plusargs("ndiv=%d", ndiv));
        void'($value$plusargs("lock_limit=%d", lock_limit));
        if ($value$plusargs("trace=%s", trace_path))
            trace = $fopen(trace_path, "w");
        if (!$value$plusargs("case=%s", name)) begin
            $display("result none fail: no +case=NAME");
            $finish;
        end
        wait (plant.loaded);

        if (ndiv != 8 && ndiv != 10)
            fail($sformatf("N = %0d", ndiv));
        else if (name == "lock_n10")
            case_lock(1'b1);
        else if (name == "lock_n8")
            case_lock(1'b0);
        else if (name == "failure") begin
            value = -1;
            void'($value$plusargs("expect=%d", value));
            case_failure(value);
        end
        else if (name == "range") begin
            int moves;

            value = -1;
            moves = 0;
            void'($value$plusargs("expect=%d", value));
            void'($value$plusargs("moves=%d", moves));
            case_range(value, moves, ndiv == 10);
        end else if (name == "range_preset") begin
            int preset_coarse;
            int preset_fine;

            value = 2;
            preset_coarse = 16;
            preset_fine = 64;
            void'($value$plusargs("range=%d", value));
            void'($value$plusargs("coarse=%d", preset_coarse));
            void'($value$plusargs("fine=%d", preset_fine));
            case_range_preset(value, preset_coarse, preset_fine);
        end
        else if (name == "wrong_n") begin
            int preset_fine;

            value = 0;
            preset_fine = 64;
            void'($value$plusargs("coarse=%d", value));
            void'($value$plusargs("fine=%d", preset_fine));
            case_wrong_n(value, preset_fine);
        end else if (name == "write_n")
            case_write_n();
        else if (name == "write_mode")
            case_write_mode();
        else if (name == "fallback_and_back")
            case_fallback_and_back();
        else if (name == "fallback_drift")
            case_fallback_drift(0.004);
        else if (name == "noise")
            case_noise();
        else if (name == "swing")
            case_swing();
        else if (name == "calibration") begin
            value = 32;
            void'($value$plusargs("count=%d", value));
            case_calibration(ndiv == 10, value);
        end else if (name == "calibration_reset")
            case_calibration_reset();
        else if (name == "calibration_n_change")
            case_calibration_n_change();
        else if (name == "calibration_repeat")
            case_calibration_repeat(3.0);
        else if (name == "outside") begin
            value = 20;
            void'($value$plusargs("beyond=%d", value));
            case_outside(value, $test$plusargs("random_signs"));
        end else if (name == "fraction")
            case_fraction(ndiv == 10); else if (name == "move")
            case_move();
        else if (name == "settle_wait")
            case_settle_wait(ndiv == 10);
        else if (name == "divider_stopped")
            case_divider_stopped();
        else if (name == "carry")
            case_carry(ndiv == 10); else if (name == "event_missing")
            case_event("missing");
        else if (name == "event_early")
            case_event("early");
        else if (name == "event_late")
            case_event("late");
        else if (name == "band") begin
            int searched;
            int range_code;

            value = -1;
            searched = -1;
            range_code = -1;
            void'($value$plusargs("expect=%d", value));
            void'($value$plusargs("searched=%d", searched));
            void'($value$plusargs("range=%d", range_code));
            case_band(searched, value, range_code, ndiv == 10);
        end else
            fail("unknown case");

        if (trace != 0)
            $fclose(trace);
        if (failures == 0)
            $display("result %s pass", name);
        else
            $display("result %s fail: %0d checks", name, failures);
        $finish;
    end

endmodule
