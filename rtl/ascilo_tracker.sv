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
    parameter int unsigned CAPTURE_CYCLES = 8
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
    output logic [6:0]  fine,
    output logic [4:0]  fraction,
    output logic [5:0]  fraction_code,
    output logic [18:0] code,
    output logic        saturated,
    output logic        settling
);

    localparam int unsigned GEARS = $clog2(STEP_SETTLE / STEP_TRACK);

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

    logic signed [20:0] common;
    logic signed [20:0] preset_moved;
    logic [18:0]        preset_limit;
    logic [18:0]        preset_code;
    logic [5:0]         preset_fraction_code;
    logic [6:0]         fine_miss;
    advance_t           after_late;
    advance_t           after_early;
    advance_t           after;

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
        input logic               ten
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
    assign after_late = advance(1'b0, integrated, common, gear, run, last_sign, primed, fine, n10);
    assign after_early = advance(1'b1, integrated, common, gear, run, last_sign, primed, fine, n10);
    assign after = ({ADVANCE_BITS{early}} & after_early) | ({ADVANCE_BITS{!early}} & after_late);

    // capture detune, clamped at the top code
    assign fine_miss = (preset > 7'(127 - MISS_DETUNE)) ? 7'd127 : preset + 7'(MISS_DETUNE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrated    <= 19'(RESET_CODE * 256 * 10);
            residue       <= 9'sd0;
            fine          <= 7'(RESET_CODE);
            fraction_code <= 6'b110000;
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
            fine          <= preset;
            fraction_code <= preset_fraction_code;
            gear          <= 3'd0;
            run           <= 5'd0;
            primed        <= 1'b0;
            tracking_on   <= 1'b0;
            captured      <= 4'd0;
            engaged       <= 1'b0;
        end else if (enable && hit && captured < 4'(CAPTURE_CYCLES)) begin
            // While injection pulls the phase in, its sign reads the pull and not the
            // ring's frequency, and integrating it winds the code up by several LSB.
            fine          <= preset;
            fraction_code <= preset_fraction_code;
            captured      <= captured + 4'd1;
            tracking_on   <= 1'b1;
        end else if (enable && hit) begin
            integrated    <= after.integrated;
            residue       <= after.residue;
            fine          <= after.fine;
            fraction_code <= after.fraction_code;
            gear          <= after.gear;
            run           <= after.run;
            last_sign     <= early;
            primed        <= 1'b1;
            tracking_on   <= 1'b1;
            engaged       <= 1'b1;
        end else if (enable && !engaged) begin
            integrated    <= preset_code;
            residue       <= 9'sd0;
            fine          <= fine_miss;
            fraction_code <= preset_fraction_code;
            gear          <= 3'd0;
            run           <= 5'd0;
            primed        <= 1'b0;
            tracking_on   <= 1'b1;
            captured      <= 4'd0;
        end else if (enable) begin
            // a miss once captured, a late or missing reference edge, holds what was learned
            tracking_on   <= 1'b1;
        end else begin
            primed        <= 1'b0;
            tracking_on   <= 1'b0;
        end
    end

    assign fraction = decode(fraction_code, n10);
    assign code = integrated;
    assign saturated = (fine == 7'd0) || (fine == 7'd127);
    assign settling = tracking_on && gear < 3'(GEARS);

endmodule
