`timescale 1ns/1ps

// d_cosim maps one input vector and one output vector onto its node lists,
// most significant bit first.
module loop_logic (
    // ref_clk, early, hit, rst_n, enable, js[4:0]
    input  logic [9:0]  inputs,
    // trim[5:0], inj_en, coarse[4:0], fine[6:0], fx[1:0], settling, saturated
    output logic [22:0] outputs
);

    logic        ref_clk;
    logic        early;
    logic        hit;
    logic        rst_n;
    logic        enable;
    logic [4:0]  js;
    logic        n10;
    logic [4:0]  coarse_preset;
    logic [6:0]  fine_preset;
    logic [4:0]  fraction_preset;
    logic [5:0]  code_preset;
    logic        early_sampled;
    logic        hit_sampled;
    logic [6:0]  fine;
    logic [4:0]  fraction;
    logic [5:0]  fraction_code;
    logic [18:0] code;
    logic        saturated;
    logic        settling;
    logic        preset_taken;
    logic [1:0]  fx;
    logic        held;
    logic        trace;
    logic [18:0] start_integrated;
    logic signed [8:0] start_residue;
    logic [2:0]  start_gear;
    logic [4:0]  start_run;
    logic        start_last_sign;
    logic [3:0]  start_captured;
    logic [3:0]  start_length_first;
    logic [3:0]  start_length_second;
    logic        start_shown_first;
    logic        start_shown_second;
    logic        start_fixed_first;
    logic        start_fixed_second;
    logic [5:0]  trim_preset;
    logic [5:0]  count_preset;
    logic        calibration_on;
    logic [59:0] next_pairs;
    logic [4:0]  next_choice;
    logic [10:0] code_gray;
    logic [10:0] code_start;
    logic [10:0] gray_start;
    logic [10:0] gray_start_up;
    logic [10:0] gray_start_down;
    logic        request;
    logic        acknowledge;
    logic [6:0]  pair_fine;
    logic [4:0]  pair_fraction;
    logic [10:0] pair_code;
    logic        settled;
    logic        moving;
    logic        pending;
    logic [6:0]  applied_fine;
    logic [4:0]  applied_fraction;
    logic        div;
    int          carry_at;
    int          edges = 0;
    logic        requested;
    logic        injected;
    logic        inj_en;
    logic [5:0]  trim;
    logic        skip;

    assign {ref_clk, early, hit, rst_n, enable, js} = inputs;

    // presets from the plusargs in d_cosim's sim_args: mid-scale codes, N = 10 and the
    // fraction at N when absent
    initial begin
        int value;
        int ndiv;

        coarse_preset = 5'd16;
        fine_preset = 7'd64;
        ndiv = 10;
        if ($value$plusargs("coarse=%d", value))
            coarse_preset = 5'(value);
        if ($value$plusargs("fine=%d", value))
            fine_preset = 7'(value);
        if ($value$plusargs("ndiv=%d", value))
            ndiv = value;
        if (ndiv != 8 && ndiv != 10) begin
            $display("loop_logic error: N = %0d, not 8 or 10", ndiv);
            $finish;
        end
        n10 = ndiv == 10;
        fraction_preset = 5'(ndiv);
        if ($value$plusargs("fraction=%d", value)) begin
            if (value < 0 || value >= 2 * ndiv) begin
                $display("loop_logic error: fraction %0d outside 0 to %0d", value, 2 * ndiv - 1);
                $finish;
            end
            fraction_preset = 5'(value);
        end
        code_preset = tracker.encode(fraction_preset, n10);
        $display("loop_logic preset coarse %0d fine %0d fraction %0d N %0d", coarse_preset,
                 fine_preset, fraction_preset, ndiv);

        // trim, the calibration register and the calibration, which +calibrate=0 holds off
        trim_preset = 6'd32;
        count_preset = 6'd32;
        calibration_on = 1'b1;
        if ($value$plusargs("trim=%d", value))
            trim_preset = 6'(checked("trim", value, 0, 63));
        if ($value$plusargs("count=%d", value))
            count_preset = 6'(checked("count", value, 0, 63));
        if ($value$plusargs("calibrate=%d", value))
            calibration_on = checked("calibrate", value, 0, 1) == 1;
        $display("loop_logic trim %0d count %0d calibration %0s", trim_preset, count_preset,
                 calibration_on ? "on" : "held off");

        trace = $value$plusargs("trace=%d", value) && value == 1;

        // a write of the same effective code in the tracker's other split at one edge
        carry_at = 0;
        if ($value$plusargs("carry_at=%d", value))
            carry_at = checked("carry_at", value, 1, 1 << 30);

        code_start = 11'(ndiv * int'(fine_preset) + int'(fraction_preset));
        gray_start = code_start ^ (code_start >> 1);
        gray_start_up = (code_start + 11'd1) ^ ((code_start + 11'd1) >> 1);
        gray_start_down = (code_start - 11'd1) ^ ((code_start - 11'd1) >> 1);

        // held start in lock
        held = 1'b0;
        if ($value$plusargs("held=%d", value)) begin
            if (value !== 0 && value !== 1) begin
                $display("loop_logic error: held %0d, not 0 or 1", value);
                $finish;
            end
            held = value == 1;
        end
        // the decoder's registers as ascilo_fraction sets them at a steady code
        {start_length_first, start_length_second} = fraction_unit.lengths(fraction_preset, n10);
        start_shown_first = start_length_first == 4'(ndiv);
        start_shown_second = start_length_second >= 4'(ndiv / 2);
        start_fixed_first = start_length_first == 4'd0 || start_length_first == 4'(ndiv);
        start_fixed_second = start_length_second == 4'd0 || start_length_second == 4'(ndiv);

        if (held) begin
            required("fine", 0, 127, value);
            required("fraction", 0, 2 * ndiv - 1, value);
            required("integrated", 0, 127 * 256 * ndiv, value);
            start_integrated = 19'(value);
            required("residue", -128, 127, value);
            start_residue = 9'(value);
            required("gear", 0, tracker.GEARS, value);
            start_gear = 3'(value);
            required("run", 0, tracker.RUN_GEAR_UP - 1, value);
            start_run = 5'(value);
            required("last_sign", 0, 1, value);
            start_last_sign = value[0];
            start_captured = 4'(tracker.CAPTURE_CYCLES);

            $display("loop_logic held integrated %0d residue %0d gear %0d run %0d last_sign %0d",
                     start_integrated, start_residue, start_gear, start_run, start_last_sign);
        end
    end

    function automatic int checked(input string name, input integer value, input int low,
                                   input int high);
        if ((^value) === 1'bx || value < low || value > high) begin
            $display("loop_logic error: %s %0d outside %0d to %0d", name, value, low, high);
            $finish;
        end
        return value;
    endfunction

    task automatic required(input string name, input int low, input int high,
                            output integer value);
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("loop_logic error: +held=1 without +%s", name);
            $finish;
        end
        // Icarus leaves the value unknown when the text is not a number
        if ((^value) === 1'bx || value < low || value > high) begin
            $display("loop_logic error: %s %0d outside %0d to %0d", name, value, low, high);
            $finish;
        end
    endtask

    // A held start sets the registers as reset is released, before the first reference edge.
    // A variable keeps its forced value once released, until its next assignment at an edge.
    // The crossing and the divided domain start at the preset codes in every start, as if the
    // ring had run there for a long time, so the ring runs at the preset from reset and no move
    // or carry happens at the first edges.
    always @(posedge rst_n) begin
        force crossing.sent_fine = fine_preset;
        force crossing.sent_fraction = fraction_preset;
        force crossing.sent_ten = n10;
        force crossing.code_gray = gray_start;
        force crossing.pair_fine = fine_preset;
        force crossing.pair_fraction = fraction_preset;
        force crossing.pair_code = code_start;
        force fraction_unit.gray_taken = gray_start;
        force fraction_unit.fine = fine_preset;
        force fraction_unit.fine_held = fine_preset;
        force fraction_unit.fraction = fraction_preset;
        force fraction_unit.code_now = code_start;
        force fraction_unit.gray_now = gray_start;
        force fraction_unit.gray_up = gray_start_up;
        force fraction_unit.gray_down = gray_start_down;
        force fraction_unit.length_first = start_length_first;
        force fraction_unit.length_second = start_length_second;
        force fraction_unit.held_first = start_shown_first;
        force fraction_unit.held_second = start_shown_second;
        force fraction_unit.fixed_first = start_fixed_first;
        force fraction_unit.fixed_second = start_fixed_second;
        if (held) begin
            force tracker.integrated = start_integrated;
            force tracker.residue = start_residue;
            force tracker.fine = fine_preset;
            force tracker.fraction_code = code_preset;
            force tracker.gear = start_gear;
            force tracker.run = start_run;
            force tracker.last_sign = start_last_sign;
            force tracker.primed = 1'b1;
            force tracker.tracking_on = 1'b1;
            force tracker.captured = start_captured;
            force tracker.engaged = 1'b1;
            force tracker.trim = trim_preset;
            force preset_taken = 1'b1;
        end
        release crossing.sent_fine;
        release crossing.sent_fraction;
        release crossing.sent_ten;
        release crossing.code_gray;
        release crossing.pair_fine;
        release crossing.pair_fraction;
        release crossing.pair_code;
        release fraction_unit.gray_taken;
        release fraction_unit.fine;
        release fraction_unit.fine_held;
        release fraction_unit.fraction;
        release fraction_unit.code_now;
        release fraction_unit.gray_now;
        release fraction_unit.gray_up;
        release fraction_unit.gray_down;
        release fraction_unit.length_first;
        release fraction_unit.length_second;
        release fraction_unit.held_first;
        release fraction_unit.held_second;
        release fraction_unit.fixed_first;
        release fraction_unit.fixed_second;
        if (held) begin
            release tracker.integrated;
            release tracker.residue;
            release tracker.fine;
            release tracker.fraction_code;
            release tracker.gear;
            release tracker.run;
            release tracker.last_sign;
            release tracker.primed;
            release tracker.tracking_on;
            release tracker.captured;
            release tracker.engaged;
            release tracker.trim;
            release preset_taken;
        end
    end

    // At edge carry_at, once the edge's update has landed, the tracker takes the same effective
    // code in its other split, and the crossing moves the ring there by request.
    always @(posedge ref_clk) begin
        int k;
        int ndiv;
        logic [6:0] written_fine;
        logic [4:0] written_fraction;
        logic [5:0] written_code;

        if (rst_n === 1'b1)
            edges++;
        if (carry_at > 0 && edges == carry_at) begin
            #0.001;
            ndiv = n10 ? 10 : 8;
            k = int'(tracker.fraction);
            if ((k < ndiv && tracker.fine == 7'd0) || (k >= ndiv && tracker.fine == 7'd127)) begin
                $display("loop_logic error: carry at edge %0d from fine %0d fraction %0d leaves 0 to 127",
                         carry_at, tracker.fine, k);
                $finish;
            end
            written_fine = (k < ndiv) ? tracker.fine - 7'd1 : tracker.fine + 7'd1;
            written_fraction = 5'((k < ndiv) ? k + ndiv : k - ndiv);
            $display("loop_logic carry at edge %0d fine %0d fraction %0d to fine %0d fraction %0d",
                     carry_at, tracker.fine, k, written_fine, written_fraction);
            force tracker.fine = written_fine;
            written_code = tracker.encode(written_fraction, n10);
            force tracker.fraction_code = written_code;
            release tracker.fine;
            release tracker.fraction_code;
        end
    end

    // trace of each edge as the tracker sees it, before the edge's update lands
    always @(posedge ref_clk) begin
        if (trace && rst_n === 1'b1)
            $display({"loop_logic edge %.4f early %0d hit %0d integrated %0d fine %0d",
                      " fraction %0d gear %0d applied_fine %0d applied_fraction %0d"}, $realtime,
                     early_sampled, hit_sampled, tracker.integrated, fine, fraction, tracker.gear,
                     applied_fine, applied_fraction);
    end

    // the sense flop's decision, taken halfway between two arming edges as in ascilo_control
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sampled <= 1'b0;
            hit_sampled <= 1'b0;
        end else begin
            early_sampled <= early;
            hit_sampled <= hit;
        end
    end

    // The preset drives the code lines from time 0. The tracker takes it on
    // the first reference edge after reset and holds it until enable rises.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            preset_taken <= 1'b0;
        else
            preset_taken <= 1'b1;
    end

    // As in ascilo_control: the pulse samples inj_en as arm falls, so the decision at the next
    // edge but one belongs to the window that inj_en opened. The calibration is asked for once,
    // at the first edge that tracks.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            injected <= 1'b0;
            requested <= 1'b0;
        end else begin
            injected <= inj_en;
            if (enable && preset_taken)
                requested <= 1'b1;
        end
    end

    assign inj_en = !skip;

    ascilo_tracker tracker (
        .clk(ref_clk),
        .rst_n(rst_n),
        .n10(n10),
        .enable(enable),
        .load(!enable || !preset_taken),
        .preset(fine_preset),
        .preset_fraction(fraction_preset),
        .early(early_sampled),
        .hit(hit_sampled),
        .injected(injected),
        .calibrate(calibration_on && enable && preset_taken && !requested),
        .count(count_preset),
        .preset_trim(trim_preset),
        .pending(pending),
        .fine(fine),
        .fraction(fraction),
        .fraction_code(fraction_code),
        .next_pairs(next_pairs),
        .next_choice(next_choice),
        .code(code),
        .saturated(saturated),
        .settling(settling),
        .trim(trim),
        .skip(skip)
    );

    // the crossing as in ascilo_control, the tracker's code from the first edge that loads it
    ascilo_crossing crossing (
        .clk(ref_clk), .rst_n(rst_n), .n10(n10),
        .pairs(next_pairs), .choice(next_choice),
        .code_gray(code_gray), .request(request),
        .pair_fine(pair_fine), .pair_fraction(pair_fraction), .pair_code(pair_code),
        .acknowledge(acknowledge),
        .settled(settled), .moving(moving), .pending(pending)
    );

    // the divider's div rises with js[N / 2 - 1], as the state enters N / 2
    assign div = n10 ? js[4] : js[3];

    ascilo_fraction fraction_unit (
        .rst_n(rst_n), .n10(n10), .div(div),
        .code_gray(code_gray), .request(request),
        .pair_fine(pair_fine), .pair_fraction(pair_fraction), .pair_code(pair_code),
        .acknowledge(acknowledge),
        .js(js), .fine(applied_fine), .fraction(applied_fraction), .fx(fx)
    );

    assign outputs = {trim, inj_en, coarse_preset, preset_taken ? applied_fine : fine_preset, fx,
                      settling, saturated};

endmodule
