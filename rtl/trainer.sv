// Training engine shared by the pins

`timescale 1ps/1ps

module trainer #(
    parameter int PINS = 8
) (
    input  logic               clk,
    input  logic               rst_n,

    // settings
    input  logic [1:0]         prbs_select,
    input  logic [3:0]         level_words,
    input  logic [3:0]         check_words,
    input  logic [7:0]         search_span,
    input  logic [7:0]         align_words,
    input  logic [8*PINS-1:0]  ceiling,
    input  logic [PINS-1:0]    delay_override,
    input  logic [PINS-1:0]    tap_override,
    input  logic [8*PINS-1:0]  delay_reg,
    input  logic [30*PINS-1:0] tap_reg,

    // sequencer
    input  logic [3:0]         pin,
    input  logic [2:0]         stage,
    input  logic               stage_go,
    input  logic               quiet,
    output logic               stage_done,
    output logic               stage_fail,
    output logic               step_delay,
    output logic               step_tap,

    // read words of every pin
    input  logic [64*PINS-1:0] rx_words,
    input  logic [PINS-1:0]    rx_valid,

    // codes and status of the pin in training
    output logic [7:0]         delay_code,
    output logic [29:0]        tap_codes,
    output logic [15:0]        bit_errors,
    output logic [15:0]        word_errors,
    output logic [31:0]        pin_status
);

    localparam logic [2:0] LEVELS = 3'd1;
    localparam logic [2:0] DELAY  = 3'd2;
    localparam logic [2:0] TAPS   = 3'd3;
    localparam logic [2:0] ALIGN  = 3'd4;

    localparam int ALIGN_TRY   = 12;
    localparam int ALIGN_SLIPS = 14;

    // Settings of the pin in training
    logic [7:0]  pin_ceiling, pin_delay_reg;
    logic [29:0] pin_tap_reg;
    logic        pin_delay_override, pin_tap_override;

    always_comb begin
        pin_ceiling        = '0;
        pin_delay_reg      = '0;
        pin_tap_reg        = '0;
        pin_delay_override = 1'b0;
        pin_tap_override   = 1'b0;
        for (int p = 0; p < PINS; p++)
            if (pin == 4'(p)) begin
                pin_ceiling        = ceiling[8*p +: 8];
                pin_delay_reg      = delay_reg[8*p +: 8];
                pin_tap_reg        = tap_reg[30*p +: 30];
                pin_delay_override = delay_override[p];
                pin_tap_override   = tap_override[p];
            end
    end

    // Read mux, one register stage. A word counts only if the pin was quiet
    // when its read path gave it and still is, so no word taken under the old
    // codes reaches an engine that has just stepped.
    logic [63:0] pin_word, rx_word;
    logic        pin_valid, fresh, measure;

    always_comb begin
        pin_word  = '0;
        pin_valid = 1'b0;
        for (int p = 0; p < PINS; p++)
            if (pin == 4'(p)) begin
                pin_word  = rx_words[64*p +: 64];
                pin_valid = rx_valid[p];
            end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            fresh <= 1'b0;
        else
            fresh <= pin_valid && quiet;

    // Word without reset, read only with fresh
    always_ff @(posedge clk)
        rx_word <= pin_word;

    assign measure = fresh && quiet;

    logic        search_step, search_busy, search_done, search_fail;
    logic [5:0]  search_tap, low_tap, high_tap, mid_tap;
    logic        centre_clear, centre_step, centre_busy, centre_done, centre_fail;
    logic [3:0]  coarse, fine;
    logic        adapt_clear, adapt_select, adapt_step, adapt_busy, adapt_done, adapt_fail;
    logic [29:0] adapt_codes, sweep_codes, mid_codes;
    logic [31:0] nrz_bits;
    logic [54:0] chunk, check_bits;
    logic        nrz_select, narrow, chunk_valid, check_valid, check_clear, home;
    logic        locked, lost, nrz_locked, pam3_locked, nrz_lock_held, pam3_lock_held;
    logic        pam3_clear;
    logic [15:0] errors;

    // Hold each engine's inputs still outside its own stage
    logic [63:0] search_word, nrz_word, adapt_word, pam3_word;

    assign search_word = measure && stage == LEVELS ? rx_word : '0;
    assign nrz_word    = measure && (stage == DELAY || stage == TAPS) ? rx_word : '0;
    assign adapt_word  = measure && stage == TAPS ? rx_word : '0;
    assign pam3_word   = measure && stage == ALIGN ? rx_word : '1;

    // Level search
    level_search search (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (stage_go && stage == LEVELS && !pin_tap_override),
        .measure    (measure && stage == LEVELS),
        .word       (search_word),
        .level_words(level_words),
        .step       (search_step),
        .tap        (search_tap),
        .busy       (search_busy),
        .done       (search_done),
        .fail       (search_fail),
        .low_tap    (low_tap),
        .high_tap   (high_tap)
    );

    // One PRBS checker: 32 NRZ bits a word for delay centring and tap
    // estimation, 55 decoded bits a chunk for PAM3 alignment. The stages never
    // overlap, and a change of width restarts its hunt.
    assign nrz_select = stage == TAPS ? adapt_select : 1'b1;
    assign narrow     = stage != ALIGN;

    always_comb
        for (int i = 0; i < 32; i++)
            nrz_bits[i] = nrz_select ? nrz_word[2*i + 1] : nrz_word[2*i];

    assign check_bits  = narrow ? {23'd0, nrz_bits} : chunk;
    assign check_valid = narrow ? measure && (stage == DELAY || stage == TAPS) : chunk_valid;
    assign check_clear = centre_clear || adapt_clear || pam3_clear;

    prbs_check_core #(
        .WIDE       (55),
        .NARROW     (32),
        .LOCK_WIDE  (4),
        .LOCK_NARROW(2),
        .DROP_CYCLES(4),
        .DROP_WIDE  (55 / 4),
        .DROP_NARROW(32 / 4)
    ) bit_check (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (check_clear),
        .order     (prbs_select),
        .narrow    (narrow),
        .valid     (check_valid),
        .bits      (check_bits),
        .locked    (locked),
        .bit_errors(errors),
        .lost      (lost)
    );

    // Keep each width's lock for the status while the other runs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            nrz_lock_held  <= 1'b0;
            pam3_lock_held <= 1'b0;
        end else if (narrow)
            nrz_lock_held <= locked;
        else
            pam3_lock_held <= locked;

    assign nrz_locked  = narrow ? locked : nrz_lock_held;
    assign pam3_locked = narrow ? pam3_lock_held : locked;

    // Delay centring, from the pin's register code
    assign home = stage_go && stage == LEVELS;

    delay_centre centre (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (stage_go && stage == DELAY && !pin_delay_override),
        .home       (home),
        .home_code  (pin_delay_reg),
        .measure    (measure && stage == DELAY),
        .locked     (locked),
        .bit_errors (errors),
        .check_words(check_words),
        .search_span(search_span),
        .clear      (centre_clear),
        .step       (centre_step),
        .coarse     (coarse),
        .fine       (fine),
        .busy       (centre_busy),
        .done       (centre_done),
        .fail       (centre_fail)
    );

    // Tap estimation
    tap_adapt adapt (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (stage_go && stage == TAPS && !pin_tap_override),
        .measure    (measure && stage == TAPS),
        .word       (adapt_word),
        .locked     (locked),
        .bit_errors (errors),
        .low_tap    (low_tap),
        .high_tap   (high_tap),
        .ceiling    (pin_ceiling),
        .clear      (adapt_clear),
        .data_select(adapt_select),
        .step       (adapt_step),
        .tap_codes  (adapt_codes),
        .busy       (adapt_busy),
        .done       (adapt_done),
        .fail       (adapt_fail)
    );

    // Codes of each stage: the sweep puts all six references on one tap
    function automatic logic [29:0] one_tap(input logic [5:0] tap);
        logic [4:0] lower, upper;
        lower = tap < 6'd4 ? 5'd0 : tap > 6'd35 ? 5'd31 : 5'(tap - 6'd4);
        upper = tap < 6'd32 ? 5'd0 : 5'(tap - 6'd32);
        return {upper, lower, upper, lower, upper, lower};
    endfunction

    assign mid_tap     = 6'(({1'b0, low_tap} + {1'b0, high_tap} + 7'd1) >> 1);
    assign sweep_codes = one_tap(search_tap);
    assign mid_codes   = one_tap(mid_tap);

    // Each engine loads its codes on its stage's first edge, so that cycle
    // shows the register codes or the stage before instead
    always_comb begin
        if (pin_tap_override || home)
            tap_codes = pin_tap_reg;
        else if (stage == LEVELS)
            tap_codes = sweep_codes;
        else if (stage == DELAY || (stage == TAPS && stage_go))
            tap_codes = mid_codes;
        else if (stage == TAPS || adapt_done)
            tap_codes = adapt_codes;
        else
            tap_codes = pin_tap_reg;
    end

    // Show the home code in the cycle that loads it, so that a new pin keeps
    // its register code instead of the last pin's centre for one cycle
    assign delay_code = pin_delay_override || home ? pin_delay_reg : {coarse, fine};
    assign step_tap   = search_step || adapt_step || stage_go;
    assign step_delay = centre_step || stage_go;

    // PAM3 alignment: slip one trit at a time until the checker locks,
    // then check a run of words
    typedef enum logic [1:0] {A_IDLE, A_HUNT, A_CHECK} align_t;

    align_t      align_state, align_next;
    logic [7:0]  align_count, count_next;
    logic [3:0]  slips, slips_next;
    logic        slip, slip_next, align_done, align_fail, done_next, fail_next;
    logic [15:0] decode_errors;

    rx_decode decode (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (pam3_clear),
        .word         (pam3_word),
        .valid        (measure && stage == ALIGN),
        .slip         (slip),
        .locked       (pam3_locked),
        .chunk        (chunk),
        .chunk_valid  (chunk_valid),
        .decode_errors(decode_errors)
    );

    always_comb begin
        align_next = align_state;
        count_next = align_count;
        slips_next = slips;
        slip_next  = 1'b0;
        done_next  = align_done;
        fail_next  = align_fail;
        if (stage_go) begin
            if (stage == ALIGN)
                align_next = A_HUNT;
            else
                align_next = A_IDLE;
            count_next = '0;
            slips_next = '0;
            done_next  = 1'b0;
            fail_next  = 1'b0;
        end else if (measure && stage == ALIGN)
            case (align_state)
                A_HUNT:
                    if (pam3_locked) begin
                        align_next = A_CHECK;
                        count_next = '0;
                    end else if (align_count == 8'(ALIGN_TRY - 1)) begin
                        count_next = '0;
                        if (slips == 4'(ALIGN_SLIPS)) begin
                            align_next = A_IDLE;
                            fail_next  = 1'b1;
                        end else begin
                            slips_next = slips + 4'd1;
                            slip_next  = 1'b1;
                        end
                    end else
                        count_next = align_count + 8'd1;
                A_CHECK:
                    if (align_count >= align_words) begin
                        align_next = A_IDLE;
                        if (pam3_locked && errors == '0 && decode_errors == '0)
                            done_next = 1'b1;
                        else
                            fail_next = 1'b1;
                    end else
                        count_next = align_count + 8'd1;
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            align_state <= A_IDLE;
            slip        <= 1'b0;
            pam3_clear  <= 1'b0;
            align_done  <= 1'b0;
            align_fail  <= 1'b0;
        end else begin
            align_state <= align_next;
            slip        <= slip_next;
            pam3_clear  <= stage_go;
            align_done  <= done_next;
            align_fail  <= fail_next;
        end

    // Count and slips without reset, loaded by every stage start before use
    always_ff @(posedge clk) begin
        align_count <= count_next;
        slips       <= slips_next;
    end

    // Stage report to the sequencer
    always_comb
        case (stage)
            LEVELS: begin
                stage_done = pin_tap_override || search_done;
                stage_fail = !pin_tap_override && search_fail;
            end
            DELAY: begin
                stage_done = pin_delay_override || centre_done;
                stage_fail = !pin_delay_override && centre_fail;
            end
            TAPS: begin
                stage_done = pin_tap_override || adapt_done;
                stage_fail = !pin_tap_override && adapt_fail;
            end
            ALIGN: begin
                stage_done = align_done;
                stage_fail = align_fail;
            end
            default: begin
                stage_done = 1'b1;
                stage_fail = 1'b0;
            end
        endcase

    // Status
    assign bit_errors  = errors;
    assign word_errors = decode_errors;
    assign pin_status  = {10'd0, high_tap, 2'd0, low_tap, 6'd0, nrz_locked, pam3_locked};

endmodule
