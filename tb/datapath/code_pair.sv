// 11B7T encoder and decoder bench wrapper

`timescale 1ps / 1ps

module code_pair (
    input  logic [10:0] bits,
    output logic [13:0] trits,
    output logic [10:0] round_bits,
    output logic        round_error,
    input  logic [13:0] received,
    output logic [10:0] decoded,
    output logic        error
);

    // Encoder straight into a decoder
    enc_11b7t encoder (
        .bits (bits),
        .trits(trits)
    );

    dec_11b7t round_trip (
        .trits(trits),
        .bits (round_bits),
        .error(round_error)
    );

    // Decoder on any seven-trit word
    dec_11b7t decoder (
        .trits(received),
        .bits (decoded),
        .error(error)
    );

endmodule
