module ascilo_fraction (
    input  logic        rst_n,
    input  logic        n10,
    input  logic        div,

    // from ascilo_crossing in the reference clock's domain
    input  logic [10:0] code_gray,
    input  logic        request,
    input  logic [6:0]  pair_fine,
    input  logic [4:0]  pair_fraction,
    input  logic [10:0] pair_code,
    output logic        acknowledge,

    input  logic [4:0]  js,
    output logic [6:0]  fine,
    output logic [4:0]  fraction,
    output logic [1:0]  fx
);

    // The Gray word changes one bit a step, so the rising edge of div reads the old or the
    // new code wherever the reference edge falls, and the flops have half a divided period to
    // resolve. n10 is used as it is, since it changes only with a write of the control
    // register, which restarts the sequence and moves the code by request.
    // The bank's integer has flops of its own, so that its outputs carry no other load; the
    // windows' length flops likewise feed only the windows, and the held code's lengths are
    // worked out again from k.
    logic [6:0]  fine_held;
    logic [10:0] gray_taken;
    logic        request_taken;
    logic        pending;
    logic        loaded_pair;
    logic [10:0] code_now;
    logic [10:0] code_up;
    logic [10:0] code_down;
    logic [10:0] code_up_two;
    logic [10:0] code_down_two;
    logic [10:0] gray_now;
    logic [10:0] gray_up;
    logic [10:0] gray_down;
    logic [32:0] grays;
    logic [11:0] pair_up;
    logic [11:0] pair_down;
    logic [11:0] shown_now;
    logic [11:0] shown_up;
    logic [11:0] shown_down;
    logic [11:0] shown_pair;
    logic [11:0] shown;
    logic [22:0] next;
    logic        step_up;
    logic        step_down;
    logic [3:0]  length_first;
    logic [3:0]  length_second;
    logic        held_first;
    logic        held_second;
    logic        fixed_first;
    logic        fixed_second;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            gray_taken <= 11'd650 ^ (11'd650 >> 1);
            request_taken <= 1'b0;
        end else begin
            gray_taken <= code_gray;
            request_taken <= request;
        end
    end

    // The pair one step up and down, with the hysteresis of one LSB: the integer carries only
    // when k would leave 0 to 2N - 1. The ends of the range hold.
    function automatic logic [11:0] stepped(input logic [6:0] integer_code, input logic [4:0] k,
                                            input logic up, input logic ten);
        logic [4:0] n;

        n = ten ? 5'd10 : 5'd8;
        if (up) begin
            if (k != 2 * n - 5'd1)
                return {integer_code, k + 5'd1};
            if (integer_code != 7'd127)
                return {integer_code + 7'd1, n};
        end else begin
            if (k != 5'd0)
                return {integer_code, k - 5'd1};
            if (integer_code != 7'd0)
                return {integer_code - 7'd1, n - 5'd1};
        end
        return {integer_code, k};
    endfunction

    // the lengths of the two windows and the flops that show them through states 0 and 1
    function automatic logic [11:0] showing(input logic [4:0] k, input logic ten);
        logic [7:0] both;
        logic [3:0] n;

        both = lengths(k, ten);
        n = ten ? 4'd10 : 4'd8;
        return {both, both[7:4] == n, both[3:0] >= (n >> 1),
                both[7:4] == 4'd0 || both[7:4] == n, both[3:0] == 4'd0 || both[3:0] == n};
    endfunction

    function automatic logic [10:0] gray(input logic [10:0] value);
        return value ^ (value >> 1);
    endfunction

    // Everything but the choice is worked out from the falling-edge register and the pair, so
    // that only comparisons with the sampled word lie between the two edges of div. The
    // register holds the effective code E beside its pair, so no product N x fine is needed,
    // and the Gray words of E and of the codes one step away, so no adder lies before the
    // comparisons.
    assign code_up = code_now + 11'd1;
    assign code_down = code_now - 11'd1;
    assign code_up_two = code_now + 11'd2;
    assign code_down_two = code_now - 11'd2;
    assign pair_up = stepped(fine_held, fraction, 1'b1, n10);
    assign pair_down = stepped(fine_held, fraction, 1'b0, n10);
    assign shown_now = showing(fraction, n10);
    assign shown_up = showing(pair_up[4:0], n10);
    assign shown_down = showing(pair_down[4:0], n10);
    assign shown_pair = showing(pair_fraction, n10);

    // A move loads the pair as soon as its request is seen and ignores the Gray word, which
    // jumps behind it, until the word reads the pair's code; only then is it acknowledged.
    // The Gray words of the steps are taken from the register, which holds the pair's code
    // from the second falling edge of a move on. A word more than one step off is held, since
    // only a move can be further.
    assign pending = request_taken != acknowledge;
    assign step_up = gray_taken == gray_up;
    assign step_down = gray_taken == gray_down;
    assign next = pending ? {pair_fine, pair_fraction, pair_code}
                : step_up ? {pair_up, code_up} : step_down ? {pair_down, code_down}
                : {fine_held, fraction, code_now};
    assign grays = pending ? {gray(pair_code), gray(code_up), gray(code_down)}
                 : step_up ? {gray_up, gray(code_up_two), gray_now}
                 : step_down ? {gray_down, gray_now, gray(code_down_two)}
                 : {gray_now, gray_up, gray_down};
    assign shown = pending ? shown_pair : step_up ? shown_up : step_down ? shown_down : shown_now;

    // The bank's integer and the windows' lengths change together as div falls, when the
    // Johnson state enters 0. No window begins or ends at that boundary or the next two, so
    // both units hold still there, and through states 0 and 1 each unit shows a flop that
    // holds its window's value, while the selection settles behind it. A unit that is always
    // on or always off shows that flop throughout.
    always_ff @(negedge div or negedge rst_n) begin
        if (!rst_n) begin
            fine <= 7'd64;
            fine_held <= 7'd64;
            fraction <= 5'd10;
            code_now <= 11'd650;
            {gray_now, gray_up, gray_down} <= {gray(11'd650), gray(11'd651), gray(11'd649)};
            acknowledge <= 1'b0;
            loaded_pair <= 1'b0;
            // both units off until div first falls, whatever the Johnson state
            {length_first, length_second, held_first, held_second, fixed_first, fixed_second}
                <= 12'b0000_0000_0011;
        end else begin
            {fine_held, fraction, code_now} <= next;
            fine <= next[22:16];
            {gray_now, gray_up, gray_down} <= grays;
            {length_first, length_second, held_first, held_second, fixed_first, fixed_second}
                <= shown;
            loaded_pair <= pending;
            if (pending && loaded_pair && gray_taken == gray_now) begin
                acknowledge <= request_taken;
                loaded_pair <= 1'b0;
            end
        end
    end

    // Unit-cycles of unit 0 (window from state 3) and unit 1 (from state N / 2 + 3). Each k
    // takes the split with the least bow inside the period that keeps both windows' ends off
    // the boundaries into states 0, 1 and 2.
    function automatic logic [7:0] lengths(input logic [4:0] k, input logic ten);
        if (ten) begin
            case (k)
                5'd0:    return {4'd0, 4'd0};
                5'd1:    return {4'd1, 4'd0};
                5'd2:    return {4'd1, 4'd1};
                5'd3:    return {4'd2, 4'd1};
                5'd4:    return {4'd3, 4'd1};
                5'd5:    return {4'd4, 4'd1};
                5'd6:    return {4'd5, 4'd1};
                5'd7:    return {4'd2, 4'd5};
                5'd8:    return {4'd3, 4'd5};
                5'd9:    return {4'd4, 4'd5};
                5'd10:   return {4'd5, 4'd5};
                5'd11:   return {4'd6, 4'd5};
                5'd12:   return {4'd6, 4'd6};
                5'd13:   return {4'd6, 4'd7};
                5'd14:   return {4'd6, 4'd8};
                5'd15:   return {4'd6, 4'd9};
                5'd16:   return {4'd10, 4'd6};
                5'd17:   return {4'd10, 4'd7};
                5'd18:   return {4'd10, 4'd8};
                5'd19:   return {4'd10, 4'd9};
                default: return {4'd10, 4'd9};
            endcase
        end
        case (k)
            5'd0:    return {4'd0, 4'd0};
            5'd1:    return {4'd1, 4'd0};
            5'd2:    return {4'd2, 4'd0};
            5'd3:    return {4'd3, 4'd0};
            5'd4:    return {4'd4, 4'd0};
            5'd5:    return {4'd1, 4'd4};
            5'd6:    return {4'd2, 4'd4};
            5'd7:    return {4'd3, 4'd4};
            5'd8:    return {4'd4, 4'd4};
            5'd9:    return {4'd4, 4'd5};
            5'd10:   return {4'd4, 4'd6};
            5'd11:   return {4'd4, 4'd7};
            5'd12:   return {4'd8, 4'd4};
            5'd13:   return {4'd8, 4'd5};
            5'd14:   return {4'd8, 4'd6};
            5'd15:   return {4'd8, 4'd7};
            default: return {4'd8, 4'd7};
        endcase
    endfunction

    // The window of L states from state s is b(s - 1) and not b(s + L - 1) for L up to N / 2,
    // else b(s - 1) or b(s + L - 1 - N / 2), where b(x) is js[x] below N / 2 and not
    // js[x - N / 2] above. With s = 3 or N / 2 + 3 the first input is js[2] or its inverse,
    // and the second is b(L + 2) or its inverse. Every length's window is its own two-input
    // gate, and a tree of multiplexers steered by the registered length picks one, so a
    // window's start and end pass through the same gates. Only one js bit changes a ring cycle
    // and the steering changes only as div falls, so no window can glitch. The gates and
    // multiplexers are modules that synthesis keeps whole, because merged into larger logic a
    // js bit can reach fx through paths that glitch.
    logic [9:0]  bits;
    logic [15:0] windows_first;
    logic [15:0] windows_second;
    logic        settling;
    logic        window_first;
    logic        window_second;

    // b(L + 2) at index L, the same bit at both N for L = 1, then steered by n10
    logic [5:0] high;
    logic [5:0] low;

    assign bits[0] = 1'b0;
    assign bits[1] = js[3];
    assign high = {~js[4:0], js[4]};
    assign low = {js[1], js[0], ~js[3:0]};
    assign bits[8] = js[0];
    assign bits[9] = js[1];

    for (genvar x = 2; x < 8; x++) begin : bit_of
        ascilo_fraction_select pick (
            .choice(n10), .low(low[x - 2]), .high(high[x - 2]), .out(bits[x])
        );
    end

    // js[2] reaches the eighteen windows through cells of their own, so that their load does
    // not slow the counter's sampling of it
    logic start_second;
    logic start_first;

    ascilo_fraction_invert start_low (.in(js[2]), .out(start_second));
    ascilo_fraction_invert start_high (.in(start_second), .out(start_first));

    // Up to N / 2 - 1 the window is an and of its two inputs and from N / 2 + 1 an or, at
    // either N, and at N / 2 it is an and at N = 10 and an or at N = 8.
    for (genvar units = 0; units < 16; units++) begin : candidate
        if (units >= 1 && units <= 4) begin : narrow
            ascilo_fraction_and first (
                .a(start_first), .b(~bits[units]), .out(windows_first[units])
            );
            ascilo_fraction_and second (
                .a(start_second), .b(bits[units]), .out(windows_second[units])
            );
        end else if (units == 5) begin : middle
            logic narrow_first;
            logic narrow_second;
            logic wide_first;
            logic wide_second;

            ascilo_fraction_and first_and (.a(start_first), .b(~bits[units]), .out(narrow_first));
            ascilo_fraction_or first_or (.a(start_first), .b(~bits[units]), .out(wide_first));
            ascilo_fraction_and second_and (.a(start_second), .b(bits[units]), .out(narrow_second));
            ascilo_fraction_or second_or (.a(start_second), .b(bits[units]), .out(wide_second));
            ascilo_fraction_select first (
                .choice(n10), .low(wide_first), .high(narrow_first), .out(windows_first[units])
            );
            ascilo_fraction_select second (
                .choice(n10), .low(wide_second), .high(narrow_second), .out(windows_second[units])
            );
        end else if (units >= 6 && units <= 9) begin : wide
            ascilo_fraction_or first (
                .a(start_first), .b(~bits[units]), .out(windows_first[units])
            );
            ascilo_fraction_or second (
                .a(start_second), .b(bits[units]), .out(windows_second[units])
            );
        end else begin : unused
            assign windows_first[units] = 1'b0;
            assign windows_second[units] = 1'b0;
        end
    end

    ascilo_fraction_tree tree_first (.choice(length_first), .in(windows_first), .out(window_first));
    ascilo_fraction_tree tree_second (.choice(length_second), .in(windows_second),
                                      .out(window_second));

    // states 0 and 1
    logic top;
    logic guard_first;
    logic guard_second;

    ascilo_fraction_select top_bit (.choice(n10), .low(js[3]), .high(js[4]), .out(top));
    ascilo_fraction_and both_low (.a(~top), .b(~js[1]), .out(settling));
    ascilo_fraction_or hold_first (.a(settling), .b(fixed_first), .out(guard_first));
    ascilo_fraction_or hold_second (.a(settling), .b(fixed_second), .out(guard_second));
    ascilo_fraction_select show_first (
        .choice(guard_first), .low(window_first), .high(held_first), .out(fx[0])
    );
    ascilo_fraction_select show_second (
        .choice(guard_second), .low(window_second), .high(held_second), .out(fx[1])
    );

endmodule

(* keep_hierarchy *)
module ascilo_fraction_select (
    input  logic choice,
    input  logic low,
    input  logic high,
    output logic out
);

    assign out = choice ? high : low;

endmodule

(* keep_hierarchy *)
module ascilo_fraction_invert (
    input  logic in,
    output logic out
);

    assign out = ~in;

endmodule

(* keep_hierarchy *)
module ascilo_fraction_and (
    input  logic a,
    input  logic b,
    output logic out
);

    assign out = a & b;

endmodule

(* keep_hierarchy *)
module ascilo_fraction_or (
    input  logic a,
    input  logic b,
    output logic out
);

    assign out = a | b;

endmodule

// sixteen inputs, four levels of two-input multiplexers
module ascilo_fraction_tree (
    input  logic [3:0]  choice,
    input  logic [15:0] in,
    output logic        out
);

    logic [7:0] first;
    logic [3:0] second;
    logic [1:0] third;

    for (genvar i = 0; i < 8; i++) begin : level_first
        ascilo_fraction_select pick (.choice(choice[0]), .low(in[2 * i]), .high(in[2 * i + 1]),
                                     .out(first[i]));
    end
    for (genvar i = 0; i < 4; i++) begin : level_second
        ascilo_fraction_select pick (.choice(choice[1]), .low(first[2 * i]),
                                     .high(first[2 * i + 1]), .out(second[i]));
    end
    for (genvar i = 0; i < 2; i++) begin : level_third
        ascilo_fraction_select pick (.choice(choice[2]), .low(second[2 * i]),
                                     .high(second[2 * i + 1]), .out(third[i]));
    end
    ascilo_fraction_select last (.choice(choice[3]), .low(third[0]), .high(third[1]), .out(out));

endmodule
