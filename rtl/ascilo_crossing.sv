module ascilo_crossing (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        n10,

    // The code that the ring is to run at, as the tracker loads it at this edge: five pairs
    // of fine and k and a one-hot choice of one. Each pair is compared ahead of the choice,
    // which the tracker's sign makes half a reference period before the edge.
    input  logic [59:0] pairs,
    input  logic [4:0]  choice,

    // to and from the divided clock's domain
    output logic [10:0] code_gray,
    output logic        request,
    output logic [6:0]  pair_fine,
    output logic [4:0]  pair_fraction,
    output logic [10:0] pair_code,
    input  logic        acknowledge,

    // no move open after this edge: the divided domain holds the code given, or is taking it
    // one step
    output logic        settled,
    output logic        moving,

    // a move whose acknowledge has not been seen yet, from registers only
    output logic        pending
);

    // the split that the divided domain holds once it has taken code_gray
    logic [6:0]  sent_fine;
    logic [4:0]  sent_fraction;
    logic        sent_ten;
    logic        raise;
    logic        jump;
    logic        acknowledge_meta;
    logic        acknowledge_seen;
    logic [10:0] sent;
    logic [10:0] sent_up;
    logic [10:0] sent_down;
    logic [4:0]  top;
    logic [6:0]  fine;
    logic [4:0]  fraction;
    logic        same;
    logic        up;
    logic        down;
    logic        free;

    function automatic logic [10:0] effective(input logic [6:0] integer_code,
                                               input logic [4:0] k, input logic ten);
        return ten ? (11'(integer_code) << 3) + (11'(integer_code) << 1) + 11'(k)
                   : (11'(integer_code) << 3) + 11'(k);
    endfunction

    // The integer carries only when k would leave 0 to 2N - 1, by one LSB, as the divided
    // domain does it.
    assign sent = effective(sent_fine, sent_fraction, n10);
    assign sent_up = sent + 11'd1;
    assign sent_down = sent - 11'd1;
    assign top = n10 ? 5'd19 : 5'd15;

    always_comb begin
        logic [6:0] candidate_fine;
        logic [4:0] candidate_fraction;

        same = 1'b0;
        up = 1'b0;
        down = 1'b0;
        fine = 7'd0;
        fraction = 5'd0;
        for (int i = 0; i < 5; i++) begin
            candidate_fine = pairs[12 * i + 5 +: 7];
            candidate_fraction = pairs[12 * i +: 5];
            if (choice[i]) begin
                fine = fine | candidate_fine;
                fraction = fraction | candidate_fraction;
                same = same || (candidate_fine == sent_fine && candidate_fraction == sent_fraction);
                up = up || (sent_fraction != top && candidate_fine == sent_fine
                            && candidate_fraction == sent_fraction + 5'd1)
                        || (sent_fraction == top && sent_fine != 7'd127
                            && candidate_fine == sent_fine + 7'd1
                            && candidate_fraction == (n10 ? 5'd10 : 5'd8));
                down = down || (sent_fraction != 5'd0 && candidate_fine == sent_fine
                                && candidate_fraction + 5'd1 == sent_fraction)
                            || (sent_fraction == 5'd0 && sent_fine != 7'd0
                                && candidate_fine + 7'd1 == sent_fine
                                && candidate_fraction == (n10 ? 5'd9 : 5'd7));
            end
        end
        same = same && n10 == sent_ten;
        up = up && n10 == sent_ten;
        down = down && n10 == sent_ten;
    end

    // A move waits for the divided domain to take the pair and to read the Gray word at its
    // value. The acknowledge is sampled on the falling edge, so the flop has half a reference
    // period to resolve before the rising edge uses it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            acknowledge_meta <= 1'b0;
        else
            acknowledge_meta <= acknowledge;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acknowledge_seen <= 1'b0;
        else
            acknowledge_seen <= acknowledge_meta;
    end

    assign free = !moving || (!raise && !jump && acknowledge_seen == request);
    assign pending = !free;

    // One step of one LSB of the fraction changes one bit of the Gray word. A larger move
    // sets the pair, and a reference period later its code and the request, worked out from
    // registers so that the tracker's sign does not reach the adder. The Gray word jumps to
    // the pair's code one more period later, so the divided domain has seen the request, and
    // ignores the word, by any edge at which the jump can be caught halfway.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sent_fine     <= 7'd64;
            sent_fraction <= 5'd10;
            sent_ten      <= 1'b1;
            code_gray     <= 11'd650 ^ (11'd650 >> 1);
            request       <= 1'b0;
            pair_fine     <= 7'd64;
            pair_fraction <= 5'd10;
            pair_code     <= 11'd650;
            moving        <= 1'b0;
            raise         <= 1'b0;
            jump          <= 1'b0;
            settled       <= 1'b1;
        end else if (raise) begin
            pair_code <= sent;
            request   <= !request;
            raise     <= 1'b0;
            jump      <= 1'b1;
        end else if (jump) begin
            code_gray <= sent ^ (sent >> 1);
            jump      <= 1'b0;
        end else if (free) begin
            moving  <= 1'b0;
            settled <= same || up || down;
            if (up || down) begin
                sent_fine     <= fine;
                sent_fraction <= fraction;
                code_gray     <= up ? sent_up ^ (sent_up >> 1) : sent_down ^ (sent_down >> 1);
            end else if (!same) begin
                sent_fine     <= fine;
                sent_fraction <= fraction;
                pair_fine     <= fine;
                pair_fraction <= fraction;
                sent_ten      <= n10;
                moving        <= 1'b1;
                raise         <= 1'b1;
            end
        end
    end

endmodule
