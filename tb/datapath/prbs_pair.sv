// PRBS generator and checker bench wrapper

`timescale 1ps / 1ps

module prbs_pair (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  gen_order,
    output logic [31:0] gen_bits,
    input  logic        clear,
    input  logic [1:0]  check_order,
    input  logic        valid,
    input  logic [31:0] check_bits,
    output logic        locked,
    output logic [15:0] bit_errors,
    output logic        lost,
    output logic        steady_locked,
    output logic [15:0] steady_errors
);

    prbs_gen #(.WIDTH(32)) generator (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(enable),
        .order (gen_order),
        .bits  (gen_bits)
    );

    prbs_check #(.WIDTH(32)) check (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .order     (check_order),
        .valid     (valid),
        .bits      (check_bits),
        .locked    (locked),
        .bit_errors(bit_errors),
        .lost      (lost)
    );

    // A checker that never drops lock, to reach saturation
    prbs_check #(.WIDTH(32), .DROP_ERRORS(33)) steady (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .order     (check_order),
        .valid     (valid),
        .bits      (check_bits),
        .locked    (steady_locked),
        .bit_errors(steady_errors),
        .lost      ()
    );

endmodule
