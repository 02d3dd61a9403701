// des8to32 and rx_fifo bench wrapper

`timescale 1ps / 1ps

module fifo_pair (
    input  logic        ck1g4,
    input  logic        wrst_n,
    input  logic [15:0] d,
    input  logic        rclk,
    input  logic        rrst_n,
    input  logic        rclear,
    output logic [63:0] rdata,
    output logic        rvalid,
    output logic        rclearing,
    output logic        wclear,
    output logic        word_valid
);

    logic [63:0] word;

    des8to32 deserializer (
        .ck1g4     (ck1g4),
        .rst_n     (wrst_n),
        .clear     (wclear),
        .d         (d),
        .word      (word),
        .word_valid(word_valid)
    );

    rx_fifo fifo (
        .wrst_n   (wrst_n),
        .wclk     (ck1g4),
        .wdata    (word),
        .wvalid   (word_valid),
        .wclear   (wclear),
        .rrst_n   (rrst_n),
        .rclk     (rclk),
        .rclear   (rclear),
        .rdata    (rdata),
        .rvalid   (rvalid),
        .rclearing(rclearing)
    );

endmodule
