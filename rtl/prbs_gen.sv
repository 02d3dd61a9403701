// PRBS generator

`timescale 1ps / 1ps

module prbs_gen #(
    parameter int WIDTH = 32
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [1:0]       order,
    output logic [WIDTH-1:0] bits
);

    logic [30:0]      state, source, advanced;
    logic [WIDTH-1:0] chunk;
    logic [30:0]      feedback;
    logic [1:0]       held_order;
    logic             seeded;

    // Feedback taps x^7 + x^6, x^15 + x^14, x^31 + x^28
    function automatic logic [30:0] taps(input logic [1:0] select);
        case (select)
            2'd0:    return 31'h0000_0060;
            2'd1:    return 31'h0000_6000;
            default: return 31'h4800_0000;
        endcase
    endfunction

    // Step the LFSR WIDTH times, starting from the seed out of reset and on
    // a new order
    always_comb begin
        feedback = taps(order);
        source   = seeded && order == held_order ? state : '1;
        advanced = source;
        for (int i = 0; i < WIDTH; i++) begin
            chunk[i] = ^(advanced & feedback);
            advanced = (advanced << 1) | 31'(chunk[i]);
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seeded     <= 1'b0;
            held_order <= 2'd0;
        end else begin
            seeded     <= 1'b1;
            held_order <= order;
        end

    // State without reset, replaced by the seed until the first edge after reset
    always_ff @(posedge clk)
        state <= enable ? advanced : source;

    // Output bits without reset, unknown until the first enable
    always_ff @(posedge clk)
        if (enable)
            bits <= chunk;

endmodule
