// 8:32 trit deserializer

`timescale 1ps / 1ps

module des8to32 (
    input  logic        ck1g4,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        strobe,
    input  logic [15:0] d,
    input  logic        d_valid,
    output logic [63:0] word,
    output logic        word_valid
);

    logic [47:0] held;
    logic [1:0]  count;

    // Count valid groups in a row, up to the three before the strobe's own
    always_ff @(posedge ck1g4 or negedge rst_n)
        if (!rst_n) begin
            count      <= '0;
            word_valid <= 1'b0;
        end else if (restart) begin
            count      <= '0;
            word_valid <= 1'b0;
        end else begin
            count <= !d_valid ? 2'd0 : count == 2'd3 ? count : count + 2'd1;
            if (strobe)
                word_valid <= d_valid && count == 2'd3;
        end

    // Capture the ring's read mux directly, the earliest group in trit 0
    always_ff @(posedge ck1g4) begin
        held <= {d, held[47:16]};
        if (strobe)
            word <= {d, held};
    end

endmodule
