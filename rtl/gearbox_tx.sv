// 224-trit transmit gearbox

`timescale 1ps / 1ps

module gearbox_tx (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [69:0] codewords,
    output logic        take5,
    output logic        frame,
    output logic        valid,
    output logic [63:0] word
);

    logic [2:0]  phase;
    logic [11:0] held;
    logic [81:0] stream;
    logic [63:0] next_word;
    logic [3:0]  start;

    // Five codewords on phases 0, 1, 3 and 5, four on 2, 4 and 6
    assign take5 = phase == 3'd0 || phase == 3'd1 || phase == 3'd3 || phase == 3'd5;

    // Leftover trits sit at the top of held, just before the new codewords
    assign stream = {codewords, held};

    // First trit of the word in stream, six less the leftover trits
    always_comb
        case (phase)
            3'd0:    start = 4'd6;
            3'd1:    start = 4'd3;
            3'd2:    start = 4'd0;
            3'd3:    start = 4'd4;
            3'd4:    start = 4'd1;
            3'd5:    start = 4'd5;
            default: start = 4'd2;
        endcase

    assign next_word = stream[2*start +: 64];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            frame <= 1'b0;
            valid <= 1'b0;
        end else if (enable) begin
            phase <= phase == 3'd6 ? 3'd0 : phase + 3'd1;
            frame <= phase == 3'd0;
            valid <= 1'b1;
        end else begin
            frame <= 1'b0;
            valid <= 1'b0;
        end
    end

    // Data without reset: phase 0 takes no leftover trits, and word counts
    // only with valid
    always_ff @(posedge clk)
        if (enable) begin
            held <= take5 ? codewords[69:58] : codewords[55:44];
            word <= next_word;
        end else
            word <= '1;

endmodule
