// 8:32 trit deserializer

`timescale 1ps / 1ps

module des8to32 (
    input  logic        ck1g4,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [15:0] d,
    output logic [63:0] word,
    output logic        word_valid
);

    logic [47:0] held;
    logic [1:0]  count;

    // Gather four groups, the first captured in trit 0
    always_ff @(posedge ck1g4 or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            word_valid <= 1'b0;
        end else if (clear) begin
            count      <= '0;
            word_valid <= 1'b0;
        end else begin
            count      <= count + 2'd1;
            word_valid <= count == 2'd3;
        end
    end

    // Shift the groups in without reset: a word takes the three groups before
    // its last, all of them captured after the clear. clear stays off the word's
    // enable, so it fans out to the count alone; a word loaded in the clear's own
    // cycle is never marked valid, and the FIFO has taken the word before it.
    always_ff @(posedge ck1g4) begin
        held <= {d, held[47:16]};
        if (count == 2'd3)
            word <= {d, held};
    end

endmodule
