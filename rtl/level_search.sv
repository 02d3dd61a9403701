// Blind level search

`timescale 1ps/1ps

module level_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        measure,
    input  logic [63:0] word,
    input  logic [3:0]  level_words,
    output logic        step,
    output logic [5:0]  tap,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [5:0]  low_tap,
    output logic [5:0]  high_tap
);

    localparam logic [5:0] FIRST_TAP  = 6'd4;
    localparam logic [5:0] LOWER_LAST = 6'd35;
    localparam logic [5:0] MIN_SPAN   = 6'd8;

    logic [5:0]  ones;
    logic [8:0]  count, count_next;
    logic [3:0]  words;
    logic [10:0] samples;
    logic        have_low, low_now, high_now, last_word;

    // Count the ones of the lower comparators while they sit on the tap,
    // then those of the upper ones
    always_comb begin
        ones = '0;
        for (int k = 0; k < 32; k++)
            ones = ones + 6'(tap <= LOWER_LAST ? word[2*k] : word[2*k + 1]);
    end

    assign count_next = count + 9'(ones);
    assign samples    = {2'b00, level_words, 5'd0};
    assign last_word  = words + 4'd1 >= level_words;
    assign low_now    = !have_low && {count_next, 2'b00} <= 11'(3 * samples);
    assign high_now   = (have_low || low_now) && {count_next, 2'b00} <= samples;

    // Flags and the found levels, which the status reads at any time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
            low_tap  <= '0;
            high_tap <= '0;
            have_low <= 1'b0;
        end else begin
            step <= 1'b0;
            if (go) begin
                step     <= 1'b1;
                busy     <= 1'b1;
                done     <= 1'b0;
                fail     <= 1'b0;
                have_low <= 1'b0;
            end else if (busy && measure && last_word) begin
                // The count falls through three quarters at the low
                // level and through one quarter at the high level
                if (low_now) begin
                    have_low <= 1'b1;
                    low_tap  <= tap;
                end
                if (high_now || tap == 6'd63) begin
                    busy     <= 1'b0;
                    high_tap <= tap;
                    if (!(have_low || low_now) || tap - (low_now ? tap : low_tap) < MIN_SPAN)
                        fail <= 1'b1;
                    else
                        done <= 1'b1;
                end else
                    step <= 1'b1;
            end
        end
    end

    // Tap and counts without reset, loaded by go before use
    always_ff @(posedge clk)
        if (go) begin
            tap   <= FIRST_TAP;
            count <= '0;
            words <= '0;
        end else if (busy && measure) begin
            count <= count_next;
            words <= words + 4'd1;
            if (last_word && !(high_now || tap == 6'd63)) begin
                tap   <= tap + 6'd1;
                count <= '0;
                words <= '0;
            end
        end

endmodule
