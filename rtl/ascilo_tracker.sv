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
    input  logic        enable,
    input  logic        load,
    input  logic [6:0]  preset,
    input  logic        early,
    input  logic        hit,
    output logic [6:0]  fine,
    output logic [14:0] code,
    output logic        saturated,
    output logic        settling
);

    localparam int unsigned GEARS = $clog2(STEP_SETTLE / STEP_TRACK);
    localparam logic [14:0] CODE_MAX = 15'(127 << 8);

    logic [14:0]       integrated;
    logic signed [11:0] residue;
    logic [2:0]        gear;
    logic              last_sign;
    logic              primed;
    logic              tracking_on;
    logic [4:0]        run;
    logic [4:0]        run_next;
    logic [3:0]        captured;

    logic              sign_changed;
    logic [2:0]        gear_next;
    logic              settle_gear;
    logic [14:0]       step;
    logic signed [16:0] integrated_next;
    logic signed [16:0] leaked;
    logic signed [16:0] kick;
    logic signed [16:0] modulator_in;
    logic signed [16:0] rounded;
    logic [6:0]        fine_next;
    logic signed [16:0] residue_next;
    logic [6:0]        fine_miss;

    // early and hit come straight from the sense flop, which holds the
    // previous cycle's decision across this edge until it is armed again.

    // gear restarts on the first hit after enable, a load or a miss
    // A long run of equal signs means the phase is still far off, for example
    // held on the flank of the injection map, so the gear steps back up.
    always_comb begin
        sign_changed = primed && (early != last_sign);
        gear_next = primed ? gear : 3'd0;
        run_next = (primed && !sign_changed) ? run + 5'd1 : 5'd0;
        if (sign_changed && gear_next < 3'(GEARS))
            gear_next = gear_next + 3'd1;
        else if (run_next == 5'(RUN_GEAR_UP)) begin
            run_next = 5'd0;
            if (gear_next > 3'd0)
                gear_next = gear_next - 3'd1;
        end
        settle_gear = gear_next < 3'(GEARS);
        step = 15'(STEP_SETTLE >> gear_next);
    end

    // integrator, early = 1 moves the code down
    always_comb begin
        if (early)
            integrated_next = $signed({2'b00, integrated}) - $signed({2'b00, step});
        else
            integrated_next = $signed({2'b00, integrated}) + $signed({2'b00, step});
        if (integrated_next < 0)
            integrated_next = 17'sd0;
        else if (integrated_next > $signed({2'b00, CODE_MAX}))
            integrated_next = $signed({2'b00, CODE_MAX});
    end

    // First-order modulator whose residue leaks by 11/16 a cycle, as the
    // ring's phase error does under injection at beta near 0.3. The phase
    // error then follows the residue and stays within about one LSB of
    // drift. A plain integrating residue lets slow code changes through to
    // the phase at twice that.
    always_comb begin
        leaked = 17'(residue) - 17'(residue >>> 2) - 17'(residue >>> 4);
        if (!settle_gear)
            kick = 17'sd0;
        else if (early)
            kick = -$signed(17'(PROP_SETTLE));
        else
            kick = $signed(17'(PROP_SETTLE));
        modulator_in = integrated_next + leaked + kick;
        rounded = (modulator_in + 17'sd128) >>> 8;
        if (rounded < 0)
            fine_next = 7'd0;
        else if (rounded > 17'sd127)
            fine_next = 7'd127;
        else
            fine_next = 7'(rounded);
        residue_next = modulator_in - $signed({2'b00, fine_next, 8'd0});
    end

    // capture detune, clamped at the top code
    assign fine_miss = (preset > 7'(127 - MISS_DETUNE)) ? 7'd127 : preset + 7'(MISS_DETUNE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrated  <= 15'(RESET_CODE << 8);
            residue     <= 12'sd0;
            fine        <= 7'(RESET_CODE);
            gear        <= 3'd0;
            run         <= 5'd0;
            last_sign   <= 1'b0;
            primed      <= 1'b0;
            tracking_on <= 1'b0;
            captured    <= 4'd0;
        end else if (load) begin
            integrated  <= {preset, 8'd0};
            residue     <= 12'sd0;
            fine        <= preset;
            gear        <= 3'd0;
            run         <= 5'd0;
            primed      <= 1'b0;
            tracking_on <= 1'b0;
            captured    <= 4'd0;
        end else if (enable && hit && captured < 4'(CAPTURE_CYCLES)) begin
            // While injection pulls the phase in, its sign reads the pull and not the
            // ring's frequency, and integrating it winds the code up by several LSB.
            fine        <= integrated[14:8];
            captured    <= captured + 4'd1;
            tracking_on <= 1'b1;
        end else if (enable && hit) begin
            integrated  <= integrated_next[14:0];
            residue     <= 12'(residue_next);
            fine        <= fine_next;
            gear        <= gear_next;
            run         <= run_next;
            last_sign   <= early;
            primed      <= 1'b1;
            tracking_on <= 1'b1;
        end else if (enable) begin
            integrated  <= {preset, 8'd0};
            residue     <= 12'sd0;
            fine        <= fine_miss;
            gear        <= 3'd0;
            run         <= 5'd0;
            primed      <= 1'b0;
            tracking_on <= 1'b1;
            captured    <= 4'd0;
        end else begin
            primed      <= 1'b0;
            tracking_on <= 1'b0;
        end
    end

    assign code = integrated;
    assign saturated = (integrated[14:8] == 7'd0) || (integrated[14:8] == 7'd127);
    assign settling = tracking_on && gear < 3'(GEARS);

endmodule
