module ascilo_crossing (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        n10,

    // the code that the ring is to run at, the tracker's as this edge loads it
    input  logic [6:0]  fine,
    input  logic [4:0]  fraction,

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
    output logic        moving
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
    logic        same;
    logic        up;
    logic        down;
    logic        free;

    function automatic logic [10:0] effective(input logic [6:0] integer_code,
                                               input logic [4:0] k, input logic ten);
        return ten ? (11'(integer_code) << 3) + (11'(integer_code) << 1) + 11'(k)
                   : (11'(integer_code) << 3) + 11'(k);
    endfunction

    // The code comes from the tracker's next state, whose sign arrives half a reference period
    // before this edge, so a step is recognised by comparisons with the sent split alone. The
    // integer carries only when k would leave 0 to 2N - 1, by one LSB, as the divided domain
    // does it.
    assign sent = effective(sent_fine, sent_fraction, n10);
    assign sent_up = sent + 11'd1;
    assign sent_down = sent - 11'd1;
    assign top = n10 ? 5'd19 : 5'd15;
    assign same = fine == sent_fine && fraction == sent_fraction && n10 == sent_ten;
    assign up = n10 == sent_ten
                && ((sent_fraction != top && fine == sent_fine && fraction == sent_fraction + 5'd1)
                    || (sent_fraction == top && sent_fine != 7'd127 && fine == sent_fine + 7'd1
                        && fraction == (n10 ? 5'd10 : 5'd8)));
    assign down = n10 == sent_ten
                  && ((sent_fraction != 5'd0 && fine == sent_fine && fraction + 5'd1 == sent_fraction)
                      || (sent_fraction == 5'd0 && sent_fine != 7'd0 && fine + 7'd1 == sent_fine
                          && fraction == (n10 ? 5'd9 : 5'd7)));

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
