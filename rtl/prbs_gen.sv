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

    // Feedback taps x^7 + x^6, x^15 + x^14, x^31 + x^28
    function automatic logic [30:0] taps(input logic [1:0] select);
        case (select)
            2'd0:    return 31'h0000_0060;
            2'd1:    return 31'h0000_6000;
            default: return 31'h4800_0000;
        endcase
    endfunction

    // Step the LFSR WIDTH times, restarting from the seed on a new order
    always_comb begin
        feedback = taps(order);
        source   = order == held_order ? state : '1;
        advanced = source;
        for (int i = 0; i < WIDTH; i++) begin
            chunk[i] = ^(advanced & feedback);
            advanced = (advanced << 1) | 31'(chunk[i]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= '1;
            held_order <= 2'd0;
        end else begin
            held_order <= order;
            state      <= enable ? advanced : source;
        end
    end

    // Output bits without reset, unknown until the first enable
    always_ff @(posedge clk)
        if (enable)
            bits <= chunk;

endmodule
