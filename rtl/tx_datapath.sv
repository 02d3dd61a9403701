// 11B7T PRBS transmit path

`timescale 1ps / 1ps

module tx_datapath (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  order,
    output logic [63:0] word,
    output logic        frame,
    output logic        valid
);

    logic [54:0] chunk;
    logic [10:0] spare [4];
    logic [10:0] unit [9];
    logic [69:0] codewords;
    logic [2:0]  spare_words, needed;
    logic        primed, take5, consume, refill;

    prbs_gen #(.WIDTH(55)) generator (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(refill),
        .order (order),
        .bits  (chunk)
    );

    // Queue the spare words ahead of the generator's five, B10 first in time
    always_comb
        for (int u = 0; u < 9; u++)
            if (u < spare_words)
                unit[u] = spare[u];
            else
                for (int i = 0; i < 11; i++)
                    unit[u][10-i] = u - spare_words < 5 ? chunk[11*(u - spare_words) + i] : 1'b0;

    assign needed  = take5 ? 3'd5 : 3'd4;
    assign consume = primed && enable;
    assign refill  = !primed || (consume && spare_words < needed);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            primed      <= 1'b0;
            spare_words <= '0;
        end else begin
            primed <= 1'b1;
            if (consume)
                spare_words <= spare_words >= needed ? spare_words - needed
                                                     : spare_words + 3'd5 - needed;
        end
    end

    // Spare words without reset, read only below spare_words
    always_ff @(posedge clk)
        if (consume)
            for (int j = 0; j < 4; j++)
                spare[j] <= unit[needed + j];

    // Encode five codewords; the gearbox takes four or five
    for (genvar k = 0; k < 5; k++) begin : encoders
        enc_11b7t encoder (
            .bits (unit[k]),
            .trits(codewords[14*k +: 14])
        );
    end

    gearbox_tx gearbox (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (consume),
        .codewords(codewords),
        .take5    (take5),
        .frame    (frame),
        .valid    (valid),
        .word     (word)
    );

endmodule
