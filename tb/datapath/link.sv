// Transmit path into receive path bench wrapper

`timescale 1ps / 1ps

module link (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  order,
    input  logic [4:0]  delay,
    input  logic [63:0] flip,
    input  logic        clear,
    input  logic        slip,
    output logic [63:0] sent,
    output logic [63:0] received_clean,
    output logic        frame,
    output logic        valid,
    output logic        locked,
    output logic [15:0] bit_errors,
    output logic [15:0] decode_errors,
    output logic        lost
);

    logic [63:0]  previous, received;
    logic [127:0] stream;

    tx_datapath transmit (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(enable),
        .order (order),
        .word  (sent),
        .frame (frame),
        .valid (valid)
    );

    // Delay the trit stream by 0 to 31 trits and flip chosen bits
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            previous <= '1;
        else if (valid)
            previous <= sent;

    assign stream   = {sent, previous} >> (2 * (32 - delay));
    assign received_clean = stream[63:0];
    assign received       = received_clean ^ flip;

    rx_datapath receive (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (clear),
        .order        (order),
        .word         (received),
        .valid        (valid),
        .slip         (slip),
        .locked       (locked),
        .bit_errors   (bit_errors),
        .decode_errors(decode_errors),
        .lost         (lost)
    );

endmodule
