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

    // read words of every pin from its FIFO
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
    // when the FIFO gave it and still is, so no word taken under the old codes
    // reaches an engine that has just stepped.
    logic [63:0] rx_word;
    logic        fresh, measure;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_word <= '1;
            fresh   <= 1'b0;
        end else begin
            fresh <= 1'b0;
            for (int p = 0; p < PINS; p++)
                if (pin == 4'(p)) begin
                    rx_word <= rx_words[64*p +: 64];
                    fresh   <= rx_valid[p] && quiet;
                end
        end
    end

    assign measure = fresh && quiet;

    logic        search_step, search_busy, search_done, search_fail;
    logic [5:0]  search_tap, low_tap, high_tap, mid_tap;
    logic        centre_clear, centre_step, centre_busy, centre_done, centre_fail;
    logic [3:0]  coarse, fine;
    logic        adapt_clear, adapt_select, adapt_step, adapt_busy, adapt_done, adapt_fail;
    logic [29:0] adapt_codes, sweep_codes, mid_codes;
    logic [31:0] nrz_bits;
    logic        nrz_locked, nrz_lost, nrz_select, home;
    logic [15:0] nrz_errors;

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

    // NRZ checker for delay centring and tap estimation
    assign nrz_select = stage == TAPS ? adapt_select : 1'b1;

    always_comb
        for (int i = 0; i < 32; i++)
            nrz_bits[i] = nrz_select ? nrz_word[2*i + 1] : nrz_word[2*i];

    prbs_check #(
        .WIDTH      (32),
        .LOCK_CYCLES(2),
        .DROP_CYCLES(4)
    ) nrz_checker (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (centre_clear || adapt_clear),
        .order     (prbs_select),
        .valid     (measure && (stage == DELAY || stage == TAPS)),
        .bits      (nrz_bits),
        .locked    (nrz_locked),
        .bit_errors(nrz_errors),
        .lost      (nrz_lost)
    );

    // Delay centring, from the pin's register code
    assign home = stage_go && stage == LEVELS;

    delay_centre centre (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (stage_go && stage == DELAY && !pin_delay_override),
        .home       (home),
        .home_code  (pin_delay_reg),
        .measure    (measure && stage == DELAY),
        .locked     (nrz_locked),
        .bit_errors (nrz_errors),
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
        .locked     (nrz_locked),
        .bit_errors (nrz_errors),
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

    always_comb begin
        if (pin_tap_override)
            tap_codes = pin_tap_reg;
        else if (stage == LEVELS)
            tap_codes = sweep_codes;
        else if (stage == DELAY)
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

    align_t      align_state;
    logic [7:0]  align_count;
    logic [3:0]  slips;
    logic        slip, pam3_clear, pam3_locked, pam3_lost, align_done, align_fail;
    logic [15:0] pam3_errors, decode_errors;

    rx_datapath datapath (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (pam3_clear),
        .order        (prbs_select),
        .word         (pam3_word),
        .valid        (measure && stage == ALIGN),
        .slip         (slip),
        .locked       (pam3_locked),
        .bit_errors   (pam3_errors),
        .decode_errors(decode_errors),
        .lost         (pam3_lost)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            align_state <= A_IDLE;
            align_count <= '0;
            slips       <= '0;
            slip        <= 1'b0;
            pam3_clear  <= 1'b0;
            align_done  <= 1'b0;
            align_fail  <= 1'b0;
        end else begin
            slip       <= 1'b0;
            pam3_clear <= 1'b0;
            if (stage_go) begin
                if (stage == ALIGN)
                    align_state <= A_HUNT;
                else
                    align_state <= A_IDLE;
                align_count <= '0;
                slips       <= '0;
                pam3_clear  <= 1'b1;
                align_done  <= 1'b0;
                align_fail  <= 1'b0;
            end else if (measure && stage == ALIGN)
                case (align_state)
                    A_HUNT:
                        if (pam3_locked) begin
                            align_state <= A_CHECK;
                            align_count <= '0;
                        end else if (align_count == 8'(ALIGN_TRY - 1)) begin
                            align_count <= '0;
                            if (slips == 4'(ALIGN_SLIPS)) begin
                                align_state <= A_IDLE;
                                align_fail  <= 1'b1;
                            end else begin
                                slips <= slips + 4'd1;
                                slip  <= 1'b1;
                            end
                        end else
                            align_count <= align_count + 8'd1;
                    A_CHECK:
                        if (align_count >= align_words) begin
                            align_state <= A_IDLE;
                            if (pam3_locked && pam3_errors == '0 && decode_errors == '0)
                                align_done <= 1'b1;
                            else
                                align_fail <= 1'b1;
                        end else
                            align_count <= align_count + 8'd1;
                    default: ;
                endcase
        end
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
    assign bit_errors  = pam3_errors;
    assign word_errors = decode_errors;
    assign pin_status  = {10'd0, high_tap, 2'd0, low_tap, 6'd0, nrz_locked, pam3_locked};

endmodule
