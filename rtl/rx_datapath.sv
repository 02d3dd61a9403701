// 11B7T PRBS receive path

`timescale 1ps / 1ps

module rx_datapath #(
    parameter int LOCK_CYCLES = 4,
    parameter int DROP_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [1:0]  order,
    input  logic [63:0] word,
    input  logic        valid,
    input  logic        slip,
    output logic        locked,
    output logic [15:0] bit_errors,
    output logic [15:0] decode_errors,
    output logic        lost
);

    logic [54:0] chunk;
    logic        chunk_valid;

    rx_decode decode (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (clear),
        .word         (word),
        .valid        (valid),
        .slip         (slip),
        .locked       (locked),
        .chunk        (chunk),
        .chunk_valid  (chunk_valid),
        .decode_errors(decode_errors)
    );

    prbs_check #(
        .WIDTH      (55),
        .LOCK_CYCLES(LOCK_CYCLES),
        .DROP_CYCLES(DROP_CYCLES)
    ) bit_check (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .order     (order),
        .valid     (chunk_valid),
        .bits      (chunk),
        .locked    (locked),
        .bit_errors(bit_errors),
        .lost      (lost)
    );

endmodule

// Gearbox, decoders and the 55-bit chunks for a checker outside. Flagged codewords
// are counted while the checker's lock input is high.
module rx_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [63:0] word,
    input  logic        valid,
    input  logic        slip,
    input  logic        locked,
    output logic [54:0] chunk,
    output logic        chunk_valid,
    output logic [15:0] decode_errors
);

    logic [69:0] codewords;
    logic [4:0]  codeword_valid, error;
    logic [10:0] decoded [5];
    logic [10:0] spare [4];
    logic [10:0] unit [9];
    logic [2:0]  spare_words, arriving, flagged;
    logic [3:0]  total, beyond;
    logic [16:0] error_sum;
    logic        was_locked;

    gearbox_rx gearbox (
        .clk           (clk),
        .rst_n         (rst_n),
        .word          (word),
        .valid         (valid),
        .slip          (slip),
        .codewords     (codewords),
        .codeword_valid(codeword_valid)
    );

    for (genvar k = 0; k < 5; k++) begin : decoders
        dec_11b7t decoder (
            .trits(codewords[14*k +: 14]),
            .bits (decoded[k]),
            .error(error[k])
        );
    end

    // Queue the spare words ahead of the new ones
    assign arriving = codeword_valid[4] ? 3'd5 : codeword_valid[0] ? 3'd4 : 3'd0;

    always_comb begin
        total    = {1'b0, spare_words} + {1'b0, arriving};
        beyond   = total - 4'd5;
        flagged  = '0;
        for (int k = 0; k < 5; k++)
            flagged = flagged + {2'b00, error[k] && codeword_valid[k]};
        for (int u = 0; u < 9; u++)
            if (u < spare_words)
                unit[u] = spare[u];
            else
                unit[u] = u - spare_words < 5 ? decoded[u - spare_words] : '0;
    end

    // Pass 55 bits to the checker whenever five words are queued, B10 first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spare_words <= '0;
            chunk_valid <= 1'b0;
        end else if (total >= 4'd5) begin
            spare_words <= beyond[2:0];
            chunk_valid <= 1'b1;
        end else begin
            spare_words <= total[2:0];
            chunk_valid <= 1'b0;
        end
    end

    // Chunk and spare words without reset, read only with chunk_valid and
    // below spare_words
    always_ff @(posedge clk)
        if (total >= 4'd5) begin
            for (int u = 0; u < 5; u++)
                for (int i = 0; i < 11; i++)
                    chunk[11*u + i] <= unit[u][10-i];
            for (int j = 0; j < 4; j++)
                spare[j] <= unit[5 + j];
        end else
            for (int j = 0; j < 4; j++)
                spare[j] <= unit[j];

    // Count flagged codewords while locked, from clear or lock
    assign error_sum = {1'b0, decode_errors} + {14'd0, flagged};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            was_locked    <= 1'b0;
            decode_errors <= '0;
        end else begin
            was_locked <= locked;
            if (clear || (locked && !was_locked))
                decode_errors <= '0;
            else if (locked)
                decode_errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
        end
    end

endmodule
