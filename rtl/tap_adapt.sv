// Sign-sign estimation of the DFE levels

`timescale 1ps/1ps

module tap_adapt (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        measure,
    input  logic [63:0] word,
    input  logic        locked,
    input  logic [15:0] bit_errors,
    input  logic [5:0]  low_tap,
    input  logic [5:0]  high_tap,
    input  logic [7:0]  ceiling,
    output logic        clear,
    output logic        data_select,
    output logic        step,
    output logic [29:0] tap_codes,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    localparam logic signed [7:0] FILTER     = 8'sd32;
    localparam int                REVERSALS  = 2;
    localparam int                LOCK_WORDS = 16;
    localparam logic [5:0]        LOWER_BASE = 6'd4;
    localparam logic [5:0]        UPPER_BASE = 6'd32;
    localparam logic [5:0]        LOWER_TOP  = 6'd35;

    // Classes (current bit, previous bit): (1,1), (1,0), (0,0), (0,1)
    localparam logic [1:0] HIGH_HIGH = 2'd0;
    localparam logic [1:0] HIGH_LOW  = 2'd1;
    localparam logic [1:0] LOW_LOW   = 2'd2;
    localparam logic [1:0] LOW_HIGH  = 2'd3;

    typedef enum logic [1:0] {IDLE, LOCK, ADAPT, FINISH} state_t;

    state_t      state, state_next;
    logic [1:0]  class_index, class_next;
    logic [5:0]  estimate, estimate_next, mid_tap, settled;
    logic [5:0]  levels [4];
    logic [4:0]  lock_words, lock_next;
    logic signed [7:0] count, count_next, count_sum, delta;
    logic [1:0]  reversals, reversals_next;
    logic        last_up, last_up_next, moved, moved_next, reversal;
    logic        upper_class, want_bit, want_previous;
    logic        clear_next, step_next, busy_next, done_next, fail_next, valid_next;
    logic        finish_wait, finish_next, keep_level;

    logic [31:0] data_in, compare_in, match_in;
    logic [4:0]  rises_in, falls_in, rises_q, falls_q;
    logic        first_data_q, first_compare_q, last_data_q;
    logic [15:0] errors_q;
    logic        valid_q, locked_q, previous_q, previous_valid;
    logic        clean, up, at_end, head_match;

    logic signed [9:0]  h0, level_sum, spread, tilt, limit;
    logic signed [17:0] product;
    logic [29:0] final_codes;

    assign upper_class   = class_index == HIGH_HIGH || class_index == HIGH_LOW;
    assign want_bit      = upper_class;
    assign want_previous = class_index == HIGH_HIGH || class_index == LOW_HIGH;
    assign data_select   = !upper_class;
    assign mid_tap       = 6'(({1'b0, low_tap} + {1'b0, high_tap} + 7'd1) >> 1);

    function automatic logic [4:0] lower_code(input logic signed [7:0] tap);
        return tap < 8'sd4 ? 5'd0 : tap > 8'sd35 ? 5'd31 : 5'(tap - 8'sd4);
    endfunction

    function automatic logic [4:0] upper_code(input logic signed [7:0] tap);
        return tap < 8'sd32 ? 5'd0 : tap > 8'sd63 ? 5'd31 : 5'(tap - 8'sd32);
    endfunction

    // Probe: every reference on the mid level, except the class's own
    // reference and the class-1 reference of its group on the estimate
    function automatic logic [29:0] probe_codes(input logic [1:0] class_at, input logic [5:0] tap);
        logic [4:0]  lower_mid, upper_mid, probe;
        logic [29:0] codes;
        lower_mid = lower_code(8'(mid_tap));
        upper_mid = upper_code(8'(mid_tap));
        probe     = class_at == HIGH_HIGH || class_at == HIGH_LOW ? upper_code(8'(tap))
                                                                 : lower_code(8'(tap));
        codes = {upper_mid, lower_mid, upper_mid, lower_mid, upper_mid, lower_mid};
        case (class_at)
            HIGH_HIGH: begin codes[29:25] = probe; codes[19:15] = probe; end
            HIGH_LOW:  begin codes[9:5]   = probe; codes[19:15] = probe; end
            LOW_LOW:   begin codes[4:0]   = probe; codes[14:10] = probe; end
            default:   begin codes[24:20] = probe; codes[14:10] = probe; end
        endcase
        return codes;
    endfunction

    // Split the word into its data and compare bits, and count the signs of
    // positions 1 to 31 as the word comes in. The class cannot change between
    // the count and its use, because a class change drops the held word.
    for (genvar i = 0; i < 32; i++) begin : split
        assign data_in[i]    = data_select ? word[2*i + 1] : word[2*i];
        assign compare_in[i] = data_select ? word[2*i] : word[2*i + 1];
        if (i == 0) begin : first
            assign match_in[i] = 1'b0;
        end else begin : rest
            assign match_in[i] = data_in[i] == want_bit && data_in[i - 1] == want_previous;
        end
    end

    assign rises_in = 5'($countones(match_in & compare_in));
    assign falls_in = 5'($countones(match_in & ~compare_in));

    // Add the sign of position 0, whose previous bit ends the last word
    assign head_match = previous_valid && first_data_q == want_bit && previous_q == want_previous;
    assign delta       = 8'(rises_q) - 8'(falls_q)
                       + (head_match ? (first_compare_q ? 8'sd1 : -8'sd1) : 8'sd0);

    assign clean     = valid_q && locked && locked_q && bit_errors == errors_q;
    assign count_sum = count + delta;
    assign up        = count_sum > 0;
    assign settled   = at_end ? estimate : up ? estimate + 6'd1 : estimate - 6'd1;
    assign at_end    = up ? estimate == (upper_class ? 6'd63 : LOWER_TOP)
                          : estimate == (upper_class ? UPPER_BASE : LOWER_BASE);
    assign reversal  = at_end || (moved && up != last_up);

    // Thresholds mid +- h0/2 + h1 (p - 1), in eighths of a tap. The sums and
    // the clamp limit are registered first, and FINISH waits a cycle for them.
    assign h0      = 10'(levels[0]) + 10'(levels[1]) - 10'(levels[2]) - 10'(levels[3]);
    assign product = h0 * $signed({1'b0, ceiling});

    always_ff @(posedge clk) begin
        level_sum <= 10'(levels[0]) + 10'(levels[1]) + 10'(levels[2]) + 10'(levels[3]);
        spread    <= h0;
        tilt      <= 10'(levels[0]) - 10'(levels[1]) + 10'(levels[3]) - 10'(levels[2]);
        limit     <= 10'(product >>> 8);
    end

    always_comb begin
        logic signed [9:0]  h1;
        logic signed [11:0] eighths;
        h1 = tilt;
        if (h1 > limit)
            h1 = limit;
        if (h1 < -limit)
            h1 = -limit;
        for (int p = 0; p < 3; p++)
            for (int j = 0; j < 2; j++) begin
                eighths = 12'sd2 * 12'(level_sum) + (j == 1 ? 12'(spread) : -12'(spread))
                        + 12'sd2 * 12'(h1) * 12'(p - 1) + 12'sd4;
                final_codes[5*(2*p + j) +: 5] = j == 1 ? upper_code(8'(eighths >>> 3))
                                                       : lower_code(8'(eighths >>> 3));
            end
    end

    // Next state
    always_comb begin
        state_next     = state;
        class_next     = class_index;
        estimate_next  = estimate;
        lock_next      = lock_words;
        count_next     = count;
        reversals_next = reversals;
        last_up_next   = last_up;
        moved_next     = moved;
        busy_next      = busy;
        done_next      = done;
        fail_next      = fail;
        finish_next    = finish_wait;
        keep_level     = 1'b0;
        clear_next     = 1'b0;
        step_next      = 1'b0;
        valid_next     = busy && measure && !step;

        if (go) begin
            state_next    = LOCK;
            class_next    = HIGH_HIGH;
            estimate_next = high_tap < UPPER_BASE ? UPPER_BASE : high_tap;
            lock_next     = '0;
            clear_next    = 1'b1;
            step_next     = 1'b1;
            busy_next     = 1'b1;
            done_next     = 1'b0;
            fail_next     = 1'b0;
            valid_next    = 1'b0;
        end else case (state)
            LOCK:
                if (locked && clean) begin
                    state_next     = ADAPT;
                    count_next     = '0;
                    reversals_next = '0;
                    moved_next     = 1'b0;
                end else if (busy && measure) begin
                    lock_next = lock_words + 5'd1;
                    if (lock_words == 5'(LOCK_WORDS - 1)) begin
                        state_next = IDLE;
                        busy_next  = 1'b0;
                        fail_next  = 1'b1;
                    end
                end
            ADAPT:
                if (clean) begin
                    if (count_sum >= FILTER || count_sum <= -FILTER) begin
                        // Step the estimate, or hold it at the end of its range
                        count_next   = '0;
                        last_up_next = up;
                        moved_next   = 1'b1;
                        if (reversal)
                            reversals_next = reversals + 2'd1;
                        if (!at_end) begin
                            estimate_next = settled;
                            step_next     = 1'b1;
                            valid_next    = 1'b0;
                        end
                        if (reversal && reversals == 2'(REVERSALS - 1)) begin
                            // Class settled: keep its level, probe the next class
                            // from this level, or from the low level for (0, 0)
                            keep_level     = 1'b1;
                            reversals_next = '0;
                            moved_next     = 1'b0;
                            if (class_index == LOW_HIGH) begin
                                state_next  = FINISH;
                                finish_next = 1'b1;
                            end else begin
                                class_next = class_index + 2'd1;
                                if (class_index == HIGH_LOW)
                                    estimate_next = low_tap > LOWER_TOP ? LOWER_TOP
                                                  : low_tap < LOWER_BASE ? LOWER_BASE : low_tap;
                                else
                                    estimate_next = settled;
                                state_next = LOCK;
                                lock_next  = '0;
                                clear_next = 1'b1;
                                step_next  = 1'b1;
                                valid_next = 1'b0;
                            end
                        end
                    end else
                        count_next = count_sum;
                end
            FINISH:
                if (finish_wait)
                    finish_next = 1'b0;
                else begin
                    state_next = IDLE;
                    busy_next  = 1'b0;
                    done_next  = 1'b1;
                    step_next  = 1'b1;
                end
            default: ;
        endcase
    end

    // State and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            class_index    <= HIGH_HIGH;
            moved          <= 1'b0;
            finish_wait    <= 1'b0;
            valid_q        <= 1'b0;
            locked_q       <= 1'b0;
            previous_valid <= 1'b0;
            clear          <= 1'b0;
            step           <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else begin
            state       <= state_next;
            class_index <= class_next;
            moved       <= moved_next;
            finish_wait <= finish_next;
            clear       <= clear_next;
            step        <= step_next;
            busy        <= busy_next;
            done        <= done_next;
            fail        <= fail_next;

            // Hold one word until the checker has counted its errors
            valid_q  <= valid_next;
            locked_q <= locked;
            if (valid_q)
                previous_valid <= clean;
            else if (!(busy && measure))
                previous_valid <= 1'b0;
        end
    end

    // Estimate, levels, counts and codes without reset: go loads the estimate
    // and the lock count, a class's start the filter count and reversals, and
    // the trainer takes tap_codes only in this stage or once done. tap_codes is
    // loaded from the next state, so it changes on the same edge as the
    // estimate and step.
    always_ff @(posedge clk) begin
        estimate   <= estimate_next;
        if (keep_level)
            levels[class_index] <= settled;
        lock_words <= lock_next;
        count      <= count_next;
        reversals  <= reversals_next;
        last_up    <= last_up_next;
        tap_codes  <= state_next == IDLE && done_next ? final_codes
                                                      : probe_codes(class_next, estimate_next);
    end

    // Word counts and checker state, data only
    always_ff @(posedge clk) begin
        errors_q <= bit_errors;
        if (busy && measure) begin
            rises_q         <= rises_in;
            falls_q         <= falls_in;
            first_data_q    <= data_in[0];
            first_compare_q <= compare_in[0];
            last_data_q     <= data_in[31];
        end
        if (valid_q)
            previous_q <= last_data_q;
    end

endmodule
