// 11B7T decoder

`timescale 1ps / 1ps

module dec_11b7t (
    input  logic [13:0] trits,
    output logic [10:0] bits,
    output logic        error
);

    localparam logic [3:0] IDENTIFIER = 4'b1111;

    // Inverse 3B2T label; a stray identifier reads as 110
    function automatic logic [2:0] group(input logic [3:0] pair);
        case (pair)
            4'b0101: return 3'b000;
            4'b0001: return 3'b001;
            4'b0100: return 3'b010;
            4'b0111: return 3'b100;
            4'b1101: return 3'b111;
            4'b0000: return 3'b011;
            4'b0011: return 3'b101;
            default: return 3'b110;
        endcase
    endfunction

    logic [13:0] clean;
    logic [6:0]  illegal;
    logic [3:0]  high, middle, low;
    logic        at_high, at_middle, at_low;

    // Read an illegal pair 10 as trit 1 and flag it
    for (genvar k = 0; k < 7; k++) begin : trit
        assign illegal[k]      = trits[2*k +: 2] == 2'b10;
        assign clean[2*k +: 2] = illegal[k] ? 2'b01 : trits[2*k +: 2];
    end

    assign high      = clean[11:8];
    assign middle    = clean[7:4];
    assign low       = clean[3:0];
    assign at_high   = high == IDENTIFIER;
    assign at_middle = middle == IDENTIFIER;
    assign at_low    = low == IDENTIFIER;

    // Take the highest identifier as the real one
    assign bits = at_high   ? {2'b10, group({2'b11, clean[13:12]}), group(middle), group(low)}
                : at_middle ? {2'b10, group({2'b01, clean[13:12]}), group(high), group(low)}
                : at_low    ? {2'b10, group({2'b00, clean[13:12]}), group(high), group(middle)}
                :             {clean[13:12], group(high), group(middle), group(low)};

    assign error = |illegal
                 || (at_high && (at_middle || at_low))
                 || (at_middle && at_low)
                 || (at_high && clean[13:12] == 2'b11);

endmodule
