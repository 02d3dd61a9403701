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
    logic [15:0] q_low;
    logic [2:0]  loaded;

    // Send the word's groups, then idle. loaded marks the groups of rest that
    // hold data, so rest itself needs no reset.
    // q is stored inverted and cleared in reset: ASAP7's set-reset flop has only
    // an inverted output, which then drives tx_q with no inverter behind it, and
    // tx_ser2's window leaves the launch no time for one.
    always_ff @(posedge ck1g4 or negedge rst_n) begin
        if (!rst_n) begin
            q_low  <= '0;
            loaded <= '0;
        end else if (strobe && valid) begin
            q_low  <= ~word[15:0];
            loaded <= '1;
        end else begin
            q_low  <= ~(loaded[0] ? rest[15:0] : IDLE);
            loaded <= loaded >> 1;
        end
    end

    assign q = ~q_low;

    always_ff @(posedge ck1g4)
        if (strobe && valid)
            rest <= word[63:16];
        else
            rest <= {IDLE, rest[47:16]};

endmodule
