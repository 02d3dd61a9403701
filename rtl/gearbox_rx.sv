// 224-trit receive gearbox

`timescale 1ps / 1ps

module gearbox_rx (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        valid,
    input  logic        slip,
    output logic [69:0] codewords,
    output logic [4:0]  codeword_valid
);

    logic [11:0] held;
    logic [2:0]  pending, start;
    logic [3:0]  left;
    logic [83:0] stream;
    logic        slip_pending, slip_now, five;

    // The last six trits of the previous word, of which pending are still unread
    assign stream    = {8'hff, word, held};
    assign slip_now  = slip || slip_pending;
    assign start     = 3'd6 - pending + {2'b00, slip_now};
    assign five      = start <= 3'd3;
    assign left      = (five ? 4'd3 : 4'd10) - {1'b0, start};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending        <= '0;
            slip_pending   <= 1'b0;
            codeword_valid <= '0;
        end else if (valid) begin
            pending        <= left[2:0];
            slip_pending   <= 1'b0;
            codeword_valid <= five ? 5'b11111 : 5'b01111;
        end else begin
            slip_pending   <= slip_now;
            codeword_valid <= '0;
        end
    end

    // Data without reset: with no trit pending the first word starts past held
    always_ff @(posedge clk)
        if (valid) begin
            held      <= word[63:52];
            codewords <= stream[2*start +: 70];
        end

endmodule
