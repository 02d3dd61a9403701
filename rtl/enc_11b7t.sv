// 11B7T encoder

`timescale 1ps / 1ps

module enc_11b7t (
    input  logic [10:0] bits,
    output logic [13:0] trits
);

    localparam logic [3:0] IDENTIFIER = 4'b1111;

    // 3B2T label as the thermometer pair {T1, T0}
    function automatic logic [3:0] label(input logic [2:0] group);
        case (group)
            3'b000:  return 4'b0101;
            3'b001:  return 4'b0001;
            3'b010:  return 4'b0100;
            3'b100:  return 4'b0111;
            3'b111:  return 4'b1101;
            3'b011:  return 4'b0000;
            3'b101:  return 4'b0011;
            default: return 4'b1100;
        endcase
    endfunction

    logic [3:0] b, c, d;

    assign b = label(bits[8:6]);
    assign c = label(bits[5:3]);
    assign d = label(bits[2:0]);

    // Branch 1 sends B[10:9] as T6, its Gray 2B1T being the thermometer
    // code itself. Branch 2 places the identifier by P1 and sends P0 as T6.
    assign trits = bits[10:9] != 2'b10 ? {bits[10:9], b, c, d}
                 : b[3:2] == 2'b11     ? {b[1:0], IDENTIFIER, c, d}
                 : b[3:2] == 2'b01     ? {b[1:0], c, IDENTIFIER, d}
                 :                       {b[1:0], c, d, IDENTIFIER};

endmodule
