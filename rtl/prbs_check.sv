// Self-synchronising PRBS checker

`timescale 1ps / 1ps

module prbs_check #(
    parameter int WIDTH       = 32,
    parameter int LOCK_CYCLES = 4,
    parameter int DROP_CYCLES = 4,
    parameter int DROP_ERRORS = WIDTH / 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic [1:0]       order,
    input  logic             valid,
    input  logic [WIDTH-1:0] bits,
    output logic             locked,
    output logic [15:0]      bit_errors,
    output logic             lost
);

    localparam int COUNT_BITS = $clog2(WIDTH + 1);
    localparam int RUN_BITS   = $clog2((LOCK_CYCLES > DROP_CYCLES ? LOCK_CYCLES : DROP_CYCLES) + 1);

    logic [30:0]           state, reference, received, feedback, mask;
    logic [WIDTH-1:0]      expected, own, from_received, mismatch;
    logic [COUNT_BITS-1:0] errors;
    logic [16:0]           total;
    logic [RUN_BITS-1:0]   run;
    logic [1:0]            held_order;
    logic                  clean, burst;

    // Feedback taps x^7 + x^6, x^15 + x^14, x^31 + x^28
    function automatic logic [30:0] taps(input logic [1:0] select);
        case (select)
            2'd0:    return 31'h0000_0060;
            2'd1:    return 31'h0000_6000;
            default: return 31'h4800_0000;
        endcase
    endfunction

    always_comb
        case (order)
            2'd0:    mask = 31'h0000_007f;
            2'd1:    mask = 31'h0000_7fff;
            default: mask = 31'h7fff_ffff;
        endcase

    // Predict each bit from the received bits while hunting, from the
    // checker's own LFSR while locked, so one wrong bit counts once. The two
    // predictions are kept apart so that each stays a flat XOR network.
    always_comb begin
        feedback  = taps(order);
        reference = state;
        received  = state;
        for (int i = 0; i < WIDTH; i++) begin
            own[i]           = ^(reference & feedback);
            from_received[i] = ^(received & feedback);
            reference        = (reference << 1) | 31'(own[i]);
            received         = (received << 1) | 31'(bits[i]);
        end
    end

    assign expected = locked ? own : from_received;

    assign mismatch = expected ^ bits;
    assign errors   = COUNT_BITS'($countones(mismatch));

    // An all-zero register would pass every check, so it never counts as clean
    assign clean = mismatch == '0 && (received & mask) != '0;
    assign burst = errors >= COUNT_BITS'(DROP_ERRORS);
    assign total = {1'b0, bit_errors} + 17'(errors);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= '1;
            locked     <= 1'b0;
            bit_errors <= '0;
            lost       <= 1'b0;
            run        <= '0;
            held_order <= 2'd0;
        end else if (clear || order != held_order) begin
            locked     <= 1'b0;
            bit_errors <= '0;
            lost       <= 1'b0;
            run        <= '0;
            held_order <= order;
        end else if (valid && !locked) begin
            // Hunt: reseed from the received bits until a clean run
            state <= received;
            if (!clean)
                run <= '0;
            else if (run == RUN_BITS'(LOCK_CYCLES - 1)) begin
                locked     <= 1'b1;
                bit_errors <= '0;
                run        <= '0;
            end else
                run <= run + 1'b1;
        end else if (valid) begin
            // Count, and drop lock after a burst ended by no clean word
            bit_errors <= total[16] ? 16'hffff : total[15:0];
            if (burst && run == RUN_BITS'(DROP_CYCLES - 1)) begin
                locked <= 1'b0;
                lost   <= 1'b1;
                run    <= '0;
                state  <= received;
            end else begin
                state <= reference;
                if (burst)
                    run <= run + 1'b1;
                else if (mismatch == '0)
                    run <= '0;
            end
        end
    end

endmodule
