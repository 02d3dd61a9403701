// 32:8 trit serializer

module ser32to8 (
    input  logic        ck1g4,
    input  logic        rst_n,
    input  logic        strobe,
    input  logic        valid,
    input  logic [63:0] word,
    output logic [15:0] q
);

    // Idle trit 2 on every lane keeps the pseudo-open-drain driver off.
    localparam logic [15:0] IDLE = '1;

    logic [47:0] rest;

    always_ff @(posedge ck1g4 or negedge rst_n) begin
        if (!rst_n) begin
            q    <= IDLE;
            rest <= {3{IDLE}};
        end else if (strobe && valid) begin
            q    <= word[15:0];
            rest <= word[63:16];
        end else begin
            q    <= rest[15:0];
            rest <= {IDLE, rest[47:16]};
        end
    end

endmodule
