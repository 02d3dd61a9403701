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

    localparam int         FILTER     = 32;
    localparam int         REVERSALS  = 2;
    localparam int         LOCK_WORDS = 16;
    localparam logic [5:0] LOWER_BASE = 6'd4;
    localparam logic [5:0] UPPER_BASE = 6'd32;
    localparam logic [5:0] LOWER_TOP  = 6'd35;

    // Classes (current bit, previous bit): (1,1), (1,0), (0,0), (0,1)
    localparam logic [1:0] HIGH_HIGH = 2'd0;
    localparam logic [1:0] HIGH_LOW  = 2'd1;
    localparam logic [1:0] LOW_LOW   = 2'd2;
    localparam logic [1:0] LOW_HIGH  = 2'd3;

    typedef enum logic [1:0] {IDLE, LOCK, ADAPT, FINISH} state_t;

    state_t      state;
    logic [1:0]  class_index;
    logic [5:0]  estimate, mid_tap, settled;
    logic [5:0]  levels [4];
    logic [4:0]  lock_words;
    logic signed [7:0] count, count_next, delta;
    logic [1:0]  reversals;
    logic        last_up, moved;
    logic        upper_class, want_bit, want_previous;

    logic [31:0] data_q, compare_q;
    logic [15:0] errors_q;
    logic        valid_q, locked_q, previous_q, previous_valid;
    logic        clean, up, at_end;

    logic [29:0] final_codes, probe_codes;

    // Split the word into the lower and upper comparators' bits
    logic [31:0] lower_bits, upper_bits;

    for (genvar i = 0; i < 32; i++) begin : split
        assign lower_bits[i] = word[2*i];
        assign upper_bits[i] = word[2*i + 1];
    end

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
    always_comb begin
        logic [4:0] lower_mid, upper_mid, probe;
        lower_mid = lower_code(8'(mid_tap));
        upper_mid = upper_code(8'(mid_tap));
        probe     = upper_class ? upper_code(8'(estimate)) : lower_code(8'(estimate));
        probe_codes = {upper_mid, lower_mid, upper_mid, lower_mid, upper_mid, lower_mid};
        case (class_index)
            HIGH_HIGH: begin probe_codes[29:25] = probe; probe_codes[19:15] = probe; end
            HIGH_LOW:  begin probe_codes[9:5]   = probe; probe_codes[19:15] = probe; end
            LOW_LOW:   begin probe_codes[4:0]   = probe; probe_codes[14:10] = probe; end
            default:   begin probe_codes[24:20] = probe; probe_codes[14:10] = probe; end
        endcase
    end

    // Signs of one clean word: the class comes from the data bits, which
    // equal the checker's prediction, and the probed comparator gives the sign
    always_comb begin
        logic current, previous;
        delta = '0;
        for (int i = 0; i < 32; i++) begin
            current  = data_q[i];
            previous = i == 0 ? previous_q : data_q[i - 1];
            if ((i != 0 || previous_valid) && current == want_bit && previous == want_previous)
                delta = compare_q[i] ? delta + 8'sd1 : delta - 8'sd1;
        end
    end

    assign clean      = valid_q && locked && locked_q && bit_errors == errors_q;
    assign count_next = count + delta;
    assign up         = count_next > 0;
    assign settled    = at_end ? estimate : up ? estimate + 6'd1 : estimate - 6'd1;
    assign at_end     = up ? estimate == (upper_class ? 6'd63 : LOWER_TOP)
                           : estimate == (upper_class ? UPPER_BASE : LOWER_BASE);

    // Thresholds mid +- h0/2 + h1 (p - 1), in eighths of a tap
    always_comb begin
        logic signed [9:0]  sum, h0, h1, limit;
        logic signed [17:0] product;
        logic signed [11:0] eighths;
        sum = 10'(levels[0]) + 10'(levels[1]) + 10'(levels[2]) + 10'(levels[3]);
        h0  = 10'(levels[0]) + 10'(levels[1]) - 10'(levels[2]) - 10'(levels[3]);
        h1  = 10'(levels[0]) - 10'(levels[1]) + 10'(levels[3]) - 10'(levels[2]);
        product = h0 * $signed({1'b0, ceiling});
        limit   = 10'(product >>> 8);
        if (h1 > limit)
            h1 = limit;
        if (h1 < -limit)
            h1 = -limit;
        for (int p = 0; p < 3; p++)
            for (int j = 0; j < 2; j++) begin
                eighths = 12'sd2 * 12'(sum) + (j == 1 ? 12'(h0) : -12'(h0))
                        + 12'sd2 * 12'(h1) * 12'(p - 1) + 12'sd4;
                final_codes[5*(2*p + j) +: 5] = j == 1 ? upper_code(8'(eighths >>> 3))
                                                       : lower_code(8'(eighths >>> 3));
            end
    end

    assign tap_codes = state == IDLE && done ? final_codes : probe_codes;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            class_index    <= HIGH_HIGH;
            estimate       <= UPPER_BASE;
            for (int c = 0; c < 4; c++)
                levels[c] <= '0;
            lock_words     <= '0;
            count          <= '0;
            reversals      <= '0;
            last_up        <= 1'b0;
            moved          <= 1'b0;
            data_q         <= '0;
            compare_q      <= '0;
            errors_q       <= '0;
            valid_q        <= 1'b0;
            locked_q       <= 1'b0;
            previous_q     <= 1'b0;
            previous_valid <= 1'b0;
            clear          <= 1'b0;
            step           <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else begin
            step  <= 1'b0;
            clear <= 1'b0;

            // Hold one word until the checker has counted its errors
            valid_q  <= busy && measure && !step;
            locked_q <= locked;
            errors_q <= bit_errors;
            if (busy && measure) begin
                data_q    <= data_select ? upper_bits : lower_bits;
                compare_q <= data_select ? lower_bits : upper_bits;
            end
            if (valid_q) begin
                previous_q     <= data_q[31];
                previous_valid <= clean;
            end else if (!(busy && measure))
                previous_valid <= 1'b0;

            if (go) begin
                state       <= LOCK;
                class_index <= HIGH_HIGH;
                estimate    <= high_tap < UPPER_BASE ? UPPER_BASE : high_tap;
                lock_words  <= '0;
                clear       <= 1'b1;
                step        <= 1'b1;
                busy        <= 1'b1;
                done        <= 1'b0;
                fail        <= 1'b0;
                valid_q     <= 1'b0;
            end else case (state)
                LOCK:
                    if (locked && clean) begin
                        state     <= ADAPT;
                        count     <= '0;
                        reversals <= '0;
                        moved     <= 1'b0;
                    end else if (busy && measure) begin
                        lock_words <= lock_words + 5'd1;
                        if (lock_words == 5'(LOCK_WORDS - 1)) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            fail  <= 1'b1;
                        end
                    end
                ADAPT:
                    if (clean) begin
                        if (count_next >= 8'sd32 || count_next <= -8'sd32) begin
                            // Step the estimate, or hold it at the end of its range
                            count   <= '0;
                            last_up <= up;
                            moved   <= 1'b1;
                            if (at_end || (moved && up != last_up))
                                reversals <= reversals + 2'd1;
                            if (!at_end) begin
                                estimate <= up ? estimate + 6'd1 : estimate - 6'd1;
                                step     <= 1'b1;
                                valid_q  <= 1'b0;
                            end
                            if ((at_end || (moved && up != last_up)) && reversals == 2'(REVERSALS - 1)) begin
                                // Class settled: keep its level, probe the next class
                                // from this level, or from the low level for (0, 0)
                                levels[class_index] <= settled;
                                reversals <= '0;
                                moved     <= 1'b0;
                                if (class_index == LOW_HIGH)
                                    state <= FINISH;
                                else begin
                                    class_index <= class_index + 2'd1;
                                    if (class_index == HIGH_LOW)
                                        estimate <= low_tap > LOWER_TOP ? LOWER_TOP
                                                  : low_tap < LOWER_BASE ? LOWER_BASE : low_tap;
                                    else
                                        estimate <= settled;
                                    state      <= LOCK;
                                    lock_words <= '0;
                                    clear      <= 1'b1;
                                    step       <= 1'b1;
                                    valid_q    <= 1'b0;
                                end
                            end
                        end else
                            count <= count_next;
                    end
                FINISH: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    step  <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
