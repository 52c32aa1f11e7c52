module ascilo_control #(
    // reference cycles a count window waits for a move's acknowledge
    parameter int unsigned MOVE_WAIT = 12
) (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    // sense flop and divider
    input  logic        early,
    input  logic        hit,
    input  logic [4:0]  js,
    input  logic        div,

    // to the analog blocks
    output logic [1:0]  range,
    output logic [4:0]  coarse,
    output logic [6:0]  fine,
    output logic [1:0]  fx,
    output logic [5:0]  trim,
    output logic [4:0]  dly,
    output logic        inj_en,
    output logic        n10,

    // status
    output logic [2:0]  state,
    output logic        locked,
    output logic        lost,
    output logic        failed
);

    logic              injection;
    logic              run;
    logic              manual;
    logic              restart;
    logic [1:0]        preset_range;
    logic [4:0]        preset_coarse;
    logic [6:0]        preset_fine;
    logic [5:0]        preset_trim;
    logic [5:0]        count;
    logic [6:0]        search_fine;
    logic              track;
    logic              count_start;
    logic              count_long;
    logic              count_done;
    logic signed [11:0] count_error;
    logic [6:0]        tracked_fine;
    logic [59:0]       next_pairs;
    logic [4:0]        next_choice;
    logic [4:0]        fraction;
    logic [5:0]        fraction_code;
    logic              early_sampled;
    logic              hit_sampled;
    logic [18:0]       tracked_code;
    logic              saturated;
    logic              settling;
    logic              lost_event;
    logic              lock_restart;
    logic              active;
    logic              inject;
    logic              skip;
    logic              injected;
    logic              calibrate;
    logic              calibrating;
    logic [6:0]        code_fine;
    logic [10:0]       code_gray;
    logic              request;
    logic              acknowledge;
    logic [6:0]        pair_fine;
    logic [4:0]        pair_fraction;
    logic [10:0]       pair_code;
    logic              settled;
    logic              moving;
    logic              pending;
    logic [4:0]        applied_fraction;
    logic              window_start;
    logic              window_waiting;
    logic [3:0]        waited;

    // The sense flop's latch reopens when arm rises, soon after the reference edge, so its
    // decision is taken at the falling edge, halfway between two decisions.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sampled <= 1'b0;
            hit_sampled <= 1'b0;
        end else begin
            early_sampled <= early;
            hit_sampled <= hit;
        end
    end

    // The injection pulse samples inj_en as arm falls, so inj_en set at one edge opens the
    // window of the next, whose decision arrives at the edge after. This flop holds, beside
    // that decision, whether its window was open.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            injected <= 1'b0;
        else
            injected <= inj_en;
    end

    assign inj_en = inject && !skip;

    ascilo_registers registers (
        .clk(clk), .rst_n(rst_n),
        .write(write), .address(address), .write_data(write_data), .read_data(read_data),
        .state(state), .locked(locked), .lost_event(lost_event), .failed(failed),
        .range(range), .coarse(coarse), .fine(code_fine), .fraction(fraction), .trim(trim),
        .n10(n10), .inj_en(injection), .run(run), .manual(manual), .dly(dly),
        .preset_range(preset_range), .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .preset_trim(preset_trim),
        .count(count), .restart(restart), .lost(lost)
    );

    ascilo_sequencer sequencer (
        .clk(clk), .rst_n(rst_n),
        .restart(restart), .run(run), .manual(manual), .injection(injection), .n10(n10),
        .preset_range(preset_range), .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .count_done(count_done), .count_error(count_error),
        .lock_restart(lock_restart), .locked(locked), .calibrating(calibrating),
        .state(state), .range(range), .coarse(coarse), .fine(search_fine),
        .inject(inject), .track(track), .calibrate(calibrate),
        .count_start(count_start), .count_long(count_long),
        .failed(failed)
    );

    ascilo_counter counter (
        .clk(clk), .rst_n(rst_n), .n10(n10),
        .js(js), .div(div),
        .start(window_start), .long_window(count_long),
        .done(count_done), .error(count_error)
    );

    ascilo_tracker tracker (
        .clk(clk), .rst_n(rst_n), .n10(n10),
        .enable(track), .load(!track), .preset(search_fine),
        .preset_fraction(n10 ? 5'd10 : 5'd8),
        .early(early_sampled), .hit(hit_sampled),
        .injected(injected), .calibrate(calibrate), .count(count),
        .preset_trim(manual ? preset_trim : 6'd32),
        .pending(pending),
        .fine(tracked_fine), .fraction(fraction), .fraction_code(fraction_code),
        .next_pairs(next_pairs), .next_choice(next_choice),
        .code(tracked_code), .saturated(saturated), .settling(settling),
        .trim(trim), .skip(skip), .calibrating(calibrating)
    );

    // The tracker's code, or the search's while the tracker is loaded, goes to the ring
    // through the divided clock's domain: a step of one LSB of the fraction as a Gray word,
    // a larger move as a pair by request and acknowledge. The crossing takes the tracker's
    // code as this edge loads it, so that a step leaves at the edge that makes it; while the
    // tracker is loaded, that is the search's code.
    assign code_fine = track ? tracked_fine : search_fine;

    ascilo_crossing crossing (
        .clk(clk), .rst_n(rst_n), .n10(n10),
        .pairs(next_pairs), .choice(next_choice),
        .code_gray(code_gray), .request(request),
        .pair_fine(pair_fine), .pair_fraction(pair_fraction), .pair_code(pair_code),
        .acknowledge(acknowledge),
        .settled(settled), .moving(moving), .pending(pending)
    );

    ascilo_fraction fraction_unit (
        .rst_n(rst_n), .n10(n10), .div(div),
        .code_gray(code_gray), .request(request),
        .pair_fine(pair_fine), .pair_fraction(pair_fraction), .pair_code(pair_code),
        .acknowledge(acknowledge),
        .js(js), .fine(fine), .fraction(applied_fraction), .fx(fx)
    );

    // A count window opens once the ring holds the code that it counts, which the crossing's
    // registered flag tells at the edge after the code reached it. Without div edges no move
    // is acknowledged, so after MOVE_WAIT cycles the window opens anyway and the counter's
    // guard reads the stopped divider. MOVE_WAIT stays below the 16-cycle window, so a window
    // that runs on by itself never ends during the wait.
    assign window_start = window_waiting && !count_start
                          && (settled || waited == 4'(MOVE_WAIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_waiting <= 1'b0;
            waited <= 4'd0;
        end else if (restart || window_start) begin
            window_waiting <= 1'b0;
            waited <= 4'd0;
        end else if (count_start) begin
            window_waiting <= 1'b1;
            waited <= 4'd0;
        end else if (window_waiting) begin
            waited <= waited + 4'd1;
        end
    end

    assign active = state == 3'd4 || state == 3'd5;

    ascilo_lock_detector lock_detector (
        .clk(clk), .rst_n(rst_n),
        .clear(restart), .active(active), .injection(injection),
        .early(early_sampled), .hit(hit_sampled), .injected(injected),
        .calibrating(calibrating), .fine(code_fine),
        .count_done(count_done), .count_error(count_error),
        .locked(locked), .lost(lost_event), .restart(lock_restart)
    );

endmodule
