// rx_ring and des8to32 bench wrapper

`timescale 1ps / 1ps

module ring_pair (
    input  logic        wclk,
    input  logic        wrst_n,
    input  logic [15:0] d,
    input  logic        rclk,
    input  logic        rrst_n,
    input  logic        restart,
    input  logic        strobe,
    output logic [63:0] word,
    output logic        word_valid,
    output logic [15:0] probe,
    output logic        probe_valid
);

    logic [15:0] group;
    logic        group_valid;

    rx_ring ring (
        .wclk   (wclk),
        .wrst_n (wrst_n),
        .d      (d),
        .rclk   (rclk),
        .rrst_n (rrst_n),
        .restart(restart),
        .q      (group),
        .q_valid(group_valid)
    );

    des8to32 deserializer (
        .ck1g4     (rclk),
        .rst_n     (rrst_n),
        .restart   (restart),
        .strobe    (strobe),
        .d         (group),
        .d_valid   (group_valid),
        .word      (word),
        .word_valid(word_valid)
    );

    // Bench copy of the capture, to log each group on the edge that takes it
    always_ff @(posedge rclk) begin
        probe       <= group;
        probe_valid <= group_valid;
    end

endmodule
