module ascilo_tracker #(
    // increments in 1/256 LSB of fine code per reference cycle
    // settle gear: 1/2 LSB, halved at every sign change down to the tracking increment
    parameter int unsigned STEP_SETTLE = 128,
    // tracking gear: 1/128 LSB, 0.06 ps of drift a cycle at N = 10
    parameter int unsigned STEP_TRACK = 2,
    // proportional kick while settling: 1/4 LSB against the sign, for damping
    parameter int unsigned PROP_SETTLE = 64,
    // equal signs in a row that take the gear one step back up
    parameter int unsigned RUN_GEAR_UP = 24,
    // code after reset, mid-scale
    parameter int unsigned RESET_CODE = 64,
    // detune above the preset while the ring's fall lies outside the window's reach
    parameter int unsigned MISS_DETUNE = 4,
    // hits that injection gets to pull the phase in before the settle gear starts
    parameter int unsigned CAPTURE_CYCLES = 8,
    // calibration: hits in the tracking gear before a regime's codes are summed, codes summed
    // in each regime, and cycles at the zero-drift code before the trim search
    parameter int unsigned CALIBRATE_WAIT = 16,
    parameter int unsigned CALIBRATE_SUM = 16,
    parameter int unsigned CALIBRATE_MOVE = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        n10,
    input  logic        enable,
    input  logic        load,
    input  logic [6:0]  preset,
    input  logic [4:0]  preset_fraction,
    input  logic        early,
    input  logic        hit,

    // Left open, these keep the tracker as it was without the calibration: windows always
    // enabled and the trim at mid-scale.
    input  logic        injected = 1'b1,
    input  logic        calibrate = 1'b0,
    input  logic [5:0]  count = 6'd32,
    input  logic [5:0]  preset_trim = 6'd32,

    // a move to the ring whose acknowledge the crossing has not seen yet
    input  logic        pending = 1'b0,

    output logic [6:0]  fine,
    output logic [4:0]  fraction,
    output logic [5:0]  fraction_code,

    // The code that the next edge loads, for the crossing to the divided clock: the pairs it
    // may take (held, preset, after an early sign, after a late sign, capture detune) and
    // which of them it takes, so that the crossing can compare each ahead of the sign.
    output logic [59:0] next_pairs,
    output logic [4:0]  next_choice,

    output logic [18:0] code,
    output logic        saturated,
    output logic        settling,
    output logic [5:0]  trim,
    output logic        skip,
    output logic        calibrating
);

    localparam int unsigned GEARS = $clog2(STEP_SETTLE / STEP_TRACK);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] EVERY = 3'd1;
    localparam logic [2:0] ALTERNATE = 3'd2;
    localparam logic [2:0] MOVE = 3'd3;
    localparam logic [2:0] SEARCH = 3'd4;

    // The integrated code counts 1/256 of a fraction step, 1/N LSB, of the effective code
    // fine + (k - N) / N, which reads as the fine code with the fraction at mid-range, where
    // both units are on for half the period. Its increments are the same 1/256 LSB multiples as
    // before. The residue is the modulator's rounding error in the same unit.
    typedef struct packed {
        logic [18:0]       integrated;
        logic signed [8:0] residue;
        logic [2:0]        gear;
        logic [4:0]        run;
        logic [6:0]        fine;
        logic [4:0]        fraction;
        logic [5:0]        fraction_code;
    } advance_t;

    localparam int unsigned ADVANCE_BITS = $bits(advance_t);

    logic [18:0]        integrated;
    logic signed [8:0]  residue;
    logic [2:0]         gear;
    logic               last_sign;
    logic               primed;
    logic               tracking_on;
    logic [4:0]         run;
    logic [3:0]         captured;
    logic               engaged;

    // calibration
    logic [2:0]         phase;
    logic               summing;
    logic [5:0]         timer;
    logic signed [16:0] sum;
    logic [2:0]         bit_index;
    logic               sample;
    logic               waiting;
    logic               settled;
    logic               holding;
    logic [10:0]        effective;
    logic signed [16:0] sum_next;
    logic signed [21:0] target;
    logic [18:0]        target_code;
    logic [5:0]         samples;
    logic [5:0]         trim_trial;
    logic [5:0]         early_signs;
    logic               enter_alternate;
    logic               enter_move;

    logic signed [20:0] common;
    logic signed [20:0] preset_moved;
    logic [18:0]        preset_limit;
    logic [18:0]        preset_code;
    logic [5:0]         preset_fraction_code;
    logic [6:0]         fine_miss;
    advance_t           after_late;
    advance_t           after_early;
    advance_t           after;
    logic [6:0]         next_fine;
    logic [5:0]         next_fraction_code;

    function automatic logic [12:0] times_n(input logic [10:0] value, input logic ten);
        return ten ? (13'(value) << 3) + (13'(value) << 1) : 13'(value) << 3;
    endfunction

    // The fraction leaves in a code in which every step of one and every carry changes one
    // bit, so that the divider's clock can sample it at any time: Johnson words of k below N,
    // and of 2N - 1 - k, with the top bit set, from N up.
    function automatic logic [4:0] johnson_word(input logic [3:0] index, input logic ten);
        if (ten && index > 4'd5)
            return 5'b11111 & ~5'((6'd1 << (index - 4'd5)) - 6'd1);
        if (!ten && index > 4'd4)
            return 5'b01111 & ~5'((6'd1 << (index - 4'd4)) - 6'd1);
        return 5'((6'd1 << index) - 6'd1);
    endfunction

    function automatic logic [5:0] encode(input logic [4:0] k, input logic ten);
        logic [4:0] n;

        n = ten ? 5'd10 : 5'd8;
        if (k < n)
            return {1'b0, johnson_word(k[3:0], ten)};
        return {1'b1, johnson_word(4'((5'd2 * n) - 5'd1 - k), ten)};
    endfunction

    function automatic logic [4:0] decode(input logic [5:0] word, input logic ten);
        logic [3:0] ones;
        logic [3:0] index;

        ones = {3'd0, word[0]} + {3'd0, word[1]} + {3'd0, word[2]} + {3'd0, word[3]}
               + {3'd0, ten & word[4]};
        index = (word[0] || ones == 4'd0) ? ones : (ten ? 4'd10 : 4'd8) - ones;
        if (!word[5])
            return {1'b0, index};
        return (ten ? 5'd19 : 5'd15) - {1'b0, index};
    endfunction

    // One cycle that hits, for one sign. The modulator's input is the common term plus the
    // sign's increment and kick, so only that small term depends on the sign.
    function automatic advance_t advance(
        input logic               sign,
        input logic [18:0]        integrated_now,
        input logic signed [20:0] common_now,
        input logic [2:0]         gear_now,
        input logic [4:0]         run_now,
        input logic               last_now,
        input logic               primed_now,
        input logic [6:0]         fine_now,
        input logic               ten,
        input logic               hold
    );
        advance_t           next;
        logic               changed;
        logic [12:0]        step;
        logic [12:0]        kick;
        logic signed [20:0] moved;
        logic signed [20:0] total;
        logic signed [12:0] candidate;
        logic signed [12:0] n;
        logic signed [12:0] k;
        logic signed [8:0]  carried;
        logic [4:0]         fraction_next;
        logic [18:0]        limit;

        n = ten ? 13'sd10 : 13'sd8;
        limit = ten ? 19'(127 * 256 * 10) : 19'(127 * 256 * 8);

        // gear restarts on the first hit after enable, a load or a miss before capture
        // A long run of equal signs means the phase is still far off, for example
        // held on the flank of the injection map, so the gear steps back up.
        changed = primed_now && (sign != last_now);
        next.gear = primed_now ? gear_now : 3'd0;
        next.run = (primed_now && !changed) ? run_now + 5'd1 : 5'd0;
        if (changed && next.gear < 3'(GEARS))
            next.gear = next.gear + 3'd1;
        else if (next.run == 5'(RUN_GEAR_UP)) begin
            next.run = 5'd0;
            if (next.gear > 3'd0)
                next.gear = next.gear - 3'd1;
        end
        step = times_n(11'(STEP_SETTLE >> next.gear), ten);
        kick = (next.gear < 3'(GEARS)) ? times_n(11'(PROP_SETTLE), ten) : 13'd0;

        // held at the zero-drift code, only the modulator runs
        if (hold) begin
            next.gear = gear_now;
            next.run = run_now;
            step = 13'd0;
            kick = 13'd0;
        end

        // integrator, early = 1 moves the code down
        if (sign)
            moved = $signed({2'b00, integrated_now}) - $signed({8'd0, step});
        else
            moved = $signed({2'b00, integrated_now}) + $signed({8'd0, step});
        if (moved < 0)
            next.integrated = 19'd0;
        else if (moved > $signed({2'b00, limit}))
            next.integrated = limit;
        else
            next.integrated = moved[18:0];

        // First-order modulator on steps of 1/N LSB, whose residue leaks by 11/16 a cycle, as
        // the ring's phase error does under injection at beta near 0.3. The phase error then
        // follows the residue and stays within about one step of drift. A plain integrating
        // residue lets slow code changes through to the phase at twice that. At the ends of the
        // range the modulator takes the step before the integrator's clamp.
        if (sign)
            total = common_now - $signed({8'd0, step}) - $signed({8'd0, kick});
        else
            total = common_now + $signed({8'd0, step}) + $signed({8'd0, kick});
        candidate = 13'(total >>> 8);
        next.residue = $signed({~total[7], total[6:0]});

        // The integer code carries only when k would leave 0 to 2N - 1, and then lands at the
        // middle of the range, so the steady dither never crosses an integer code.
        if (candidate >= 3 * n) begin
            carried = $signed({2'b00, fine_now}) + 9'sd2;
            k = candidate - 2 * n;
        end else if (candidate >= 2 * n) begin
            carried = $signed({2'b00, fine_now}) + 9'sd1;
            k = candidate - n;
        end else if (candidate < -n) begin
            carried = $signed({2'b00, fine_now}) - 9'sd2;
            k = candidate + 2 * n;
        end else if (candidate < 0) begin
            carried = $signed({2'b00, fine_now}) - 9'sd1;
            k = candidate + n;
        end else begin
            carried = $signed({2'b00, fine_now});
            k = candidate;
        end

        // ends of the fine range
        if (carried < 0) begin
            next.fine = 7'd0;
            fraction_next = 5'd0;
        end else if (carried > 9'sd127) begin
            next.fine = 7'd127;
            fraction_next = 5'(2 * n - 1);
        end else begin
            next.fine = 7'(carried);
            if (k < 0)
                fraction_next = 5'd0;
            else if (k >= 2 * n)
                fraction_next = 5'(2 * n - 1);
            else
                fraction_next = 5'(k);
        end
        next.fraction = fraction_next;
        next.fraction_code = encode(fraction_next, ten);
        return next;
    endfunction

    // integrated code, rounding and the integer code's offset, all from this cycle's registers
    assign common = $signed({2'b00, integrated})
                    + 21'(residue) - 21'(residue >>> 2) - 21'(residue >>> 4) + 21'sd128
                    - $signed({times_n({4'd0, fine}, n10) - (n10 ? 13'd10 : 13'd8), 8'd0});

    // a load starts the integrator exactly at the preset and its fraction
    assign preset_moved = $signed({times_n({4'd0, preset}, n10), 8'd0})
                          + $signed({8'd0, preset_fraction, 8'd0}) - (n10 ? 21'sd2560 : 21'sd2048);
    assign preset_limit = n10 ? 19'(127 * 256 * 10) : 19'(127 * 256 * 8);
    assign preset_code = (preset_moved < 0) ? 19'd0
                         : (preset_moved > $signed({2'b00, preset_limit})) ? preset_limit
                         : preset_moved[18:0];
    assign preset_fraction_code = encode(preset_fraction, n10);

    // Both signs are worked out ahead, because early and hit are sampled at the falling edge
    // and reach this register through half a reference period. The choice is written as masks
    // so that synthesis keeps the two results apart instead of moving the choice ahead of them.
    assign after_late = advance(1'b0, integrated, common, gear, run, last_sign, primed, fine, n10,
                                holding);
    assign after_early = advance(1'b1, integrated, common, gear, run, last_sign, primed, fine, n10,
                                 holding);
    assign after = ({ADVANCE_BITS{early}} & after_early) | ({ADVANCE_BITS{!early}} & after_late);

    // A cycle whose window was held off is neither a hit nor a miss. Neither is a cycle of the
    // settle gear while its last move is still open, because its sign was decided on a code
    // that the ring has not yet taken, and integrating it overshoots.
    assign waiting = pending && captured == 4'(CAPTURE_CYCLES) && (gear < 3'(GEARS) || !primed);
    assign sample = hit && injected && !waiting;
    assign settled = gear == 3'(GEARS) && primed;
    assign holding = phase == MOVE || phase == SEARCH;

    // The calibration sums fine * N + k over CALIBRATE_SUM codes in each regime, the first
    // negated and the second doubled, so the sum ends as 2 code2 - code1 in 1/16 of a
    // fraction step. The integrated code counts 1/256 of a fraction step from fine = 1.
    assign effective = 11'(times_n({4'd0, fine}, n10)) + {6'd0, fraction};
    assign sum_next = (phase == EVERY) ? sum - $signed({6'd0, effective})
                                       : sum + $signed({5'd0, effective, 1'b0});
    assign target = $signed({sum_next, 4'd0}) - (n10 ? 22'sd2560 : 22'sd2048);
    assign target_code = (target < 0) ? 19'd0
                         : (target > $signed({3'b000, preset_limit})) ? preset_limit
                         : target[18:0];

    // Trim search, MSB first: a majority of early signs clears the bit, because a higher
    // code lightens the replica and moves its fall earlier. The sum, free once the code has
    // moved, counts the early signs of a step.
    assign samples = (count == 6'd0) ? 6'd1 : count;
    assign early_signs = sum[5:0];
    always_comb begin
        trim_trial = trim;
        if (7'(early_signs) + 7'(early) > 7'(samples >> 1))
            trim_trial[bit_index] = 1'b0;
    end

    // capture detune, clamped at the top code
    assign fine_miss = (preset > 7'(127 - MISS_DETUNE)) ? 7'd127 : preset + 7'(MISS_DETUNE);

    assign enter_alternate = phase == EVERY && summing && sample
                             && timer == 6'(CALIBRATE_SUM - 1);
    assign enter_move = phase == ALTERNATE && summing && sample && timer == 6'(CALIBRATE_SUM - 1);

    // The code's next value, taken by the register below and by the crossing, chosen among
    // the pairs in the order held, preset, early, late and capture detune.
    localparam logic [4:0] HELD = 5'b10000;
    localparam logic [4:0] PRESET = 5'b01000;
    localparam logic [4:0] EARLY = 5'b00100;
    localparam logic [4:0] LATE = 5'b00010;
    localparam logic [4:0] DETUNE = 5'b00001;

    always_comb begin
        next_choice = HELD;
        if (load)
            next_choice = PRESET;
        else if (enable && holding)
            next_choice = early ? EARLY : LATE;
        else if (enable && enter_move)
            next_choice = HELD;
        else if (enable && sample && captured < 4'(CAPTURE_CYCLES))
            next_choice = PRESET;
        else if (enable && sample)
            next_choice = early ? EARLY : LATE;
        else if (enable && !engaged && injected && !hit)
            next_choice = DETUNE;
    end

    assign next_pairs = {fine, fraction, preset, preset_fraction,
                         after_early.fine, after_early.fraction,
                         after_late.fine, after_late.fraction, fine_miss, preset_fraction};
    assign next_fine = ({7{next_choice[4]}} & fine) | ({7{next_choice[3] || next_choice[0]}}
                       & (next_choice[0] ? fine_miss : preset))
                       | ({7{next_choice[2]}} & after_early.fine)
                       | ({7{next_choice[1]}} & after_late.fine);
    assign next_fraction_code = ({6{next_choice[4]}} & fraction_code)
                                | ({6{next_choice[3] || next_choice[0]}} & preset_fraction_code)
                                | ({6{next_choice[2]}} & after_early.fraction_code)
                                | ({6{next_choice[1]}} & after_late.fraction_code);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine          <= 7'(RESET_CODE);
            fraction_code <= 6'b110000;
        end else begin
            fine          <= next_fine;
            fraction_code <= next_fraction_code;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrated    <= 19'(RESET_CODE * 256 * 10);
            residue       <= 9'sd0;
            gear          <= 3'd0;
            run           <= 5'd0;
            last_sign     <= 1'b0;
            primed        <= 1'b0;
            tracking_on   <= 1'b0;
            captured      <= 4'd0;
            engaged       <= 1'b0;
        end else if (load) begin
            integrated    <= preset_code;
            residue       <= 9'sd0;
            gear          <= 3'd0;
            run           <= 5'd0;
            primed        <= 1'b0;
            tracking_on   <= 1'b0;
            captured      <= 4'd0;
            engaged       <= 1'b0;
        end else if (enable && holding) begin
            residue       <= after.residue;
            tracking_on   <= 1'b1;
        end else if (enable && enter_move) begin
            // the modulator takes the code there over the next cycles, at most 2 LSB a cycle
            integrated    <= target_code;
            residue       <= 9'sd0;
            gear          <= 3'(GEARS);
            run           <= 5'd0;
            primed        <= 1'b1;
            tracking_on   <= 1'b1;
        end else if (enable && sample && captured < 4'(CAPTURE_CYCLES)) begin
            // While injection pulls the phase in, its sign reads the pull and not the
            // ring's frequency, and integrating it winds the code up by several LSB.
            captured      <= captured + 4'd1;
            tracking_on   <= 1'b1;
        end else if (enable && sample) begin
            integrated    <= after.integrated;
            residue       <= after.residue;
            gear          <= after.gear;
            run           <= after.run;
            last_sign     <= early;
            // the alternate regime starts again from the settle gear
            primed        <= !enter_alternate;
            tracking_on   <= 1'b1;
            engaged       <= 1'b1;
        end else if (enable && !engaged && injected && !hit) begin
            integrated    <= preset_code;
            residue       <= 9'sd0;
            gear          <= 3'd0;
            run           <= 5'd0;
            primed        <= 1'b0;
            tracking_on   <= 1'b1;
            captured      <= 4'd0;
        end else if (enable) begin
            // a miss once captured, a late or missing reference edge, a skipped window or a
            // wait for the settle gear's move holds what was learned
            tracking_on   <= 1'b1;
        end else begin
            primed        <= 1'b0;
            tracking_on   <= 1'b0;
        end
    end

    // Calibration with injection on: the settled code with injection every cycle, then on
    // alternate cycles, the move to 2 code2 - code1, where the ring does not drift, and the
    // trim searched there until the sense reads zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            summing     <= 1'b0;
            timer       <= 6'd0;
            sum         <= 17'sd0;
            bit_index   <= 3'd0;
            trim        <= 6'd32;
            skip        <= 1'b0;
        end else if (load || !enable) begin
            phase       <= IDLE;
            summing     <= 1'b0;
            timer       <= 6'd0;
            sum         <= 17'sd0;
            skip        <= 1'b0;
            if (load)
                trim <= preset_trim;
        end else begin
            case (phase)
                IDLE: begin
                    if (calibrate) begin
                        phase <= EVERY;
                        summing <= 1'b0;
                        timer <= 6'd0;
                        sum <= 17'sd0;
                    end
                end

                EVERY, ALTERNATE: begin
                    skip <= phase == ALTERNATE && !skip;
                    if (sample && !summing) begin
                        // settled once the tracking gear has held for CALIBRATE_WAIT hits
                        timer <= settled ? timer + 6'd1 : 6'd0;
                        if (settled && timer == 6'(CALIBRATE_WAIT - 1)) begin
                            summing <= 1'b1;
                            timer <= 6'd0;
                        end
                    end else if (sample) begin
                        sum <= sum_next;
                        timer <= timer + 6'd1;
                        if (timer == 6'(CALIBRATE_SUM - 1)) begin
                            phase <= (phase == EVERY) ? ALTERNATE : MOVE;
                            summing <= 1'b0;
                            timer <= 6'd0;
                            if (phase == ALTERNATE)
                                skip <= 1'b0;
                        end
                    end
                end

                MOVE: begin
                    timer <= timer + 6'd1;
                    if (timer == 6'(CALIBRATE_MOVE - 1)) begin
                        phase <= SEARCH;
                        timer <= 6'd0;
                        sum <= 17'sd0;
                        bit_index <= 3'd5;
                        trim <= 6'b100000;
                    end
                end

                SEARCH: begin
                    if (sample) begin
                        timer <= timer + 6'd1;
                        sum <= sum + 17'(early);
                        if (timer == samples - 6'd1) begin
                            timer <= 6'd0;
                            sum <= 17'sd0;
                            trim <= trim_trial;
                            if (bit_index == 3'd0) begin
                                phase <= IDLE;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                trim[bit_index - 3'd1] <= 1'b1;
                            end
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign fraction = decode(fraction_code, n10);
    assign code = integrated;
    assign saturated = (fine == 7'd0) || (fine == 7'd127);
    assign settling = tracking_on && gear < 3'(GEARS);
    assign calibrating = phase != IDLE;

endmodule
