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

    prbs_check_core #(
        .WIDE        (WIDTH),
        .NARROW      (WIDTH),
        .LOCK_WIDE   (LOCK_CYCLES),
        .LOCK_NARROW (LOCK_CYCLES),
        .DROP_CYCLES (DROP_CYCLES),
        .DROP_WIDE   (DROP_ERRORS),
        .DROP_NARROW (DROP_ERRORS)
    ) core (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .order     (order),
        .narrow    (1'b0),
        .valid     (valid),
        .bits      (bits),
        .locked    (locked),
        .bit_errors(bit_errors),
        .lost      (lost)
    );

endmodule

// Checker of two word widths, one at a time: the wide word uses every bit, the
// narrow word bits NARROW-1:0. A change of width restarts the hunt as a change of
// order does. Both widths must be 31 bits or more, so that one word seeds the whole
// register.
module prbs_check_core #(
    parameter int WIDE        = 55,
    parameter int NARROW      = 32,
    parameter int LOCK_WIDE   = 4,
    parameter int LOCK_NARROW = 4,
    parameter int DROP_CYCLES = 4,
    parameter int DROP_WIDE   = WIDE / 4,
    parameter int DROP_NARROW = NARROW / 4
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic [1:0]      order,
    input  logic            narrow,
    input  logic            valid,
    input  logic [WIDE-1:0] bits,
    output logic            locked,
    output logic [15:0]     bit_errors,
    output logic            lost
);

    localparam int LOCK_MOST  = LOCK_WIDE > LOCK_NARROW ? LOCK_WIDE : LOCK_NARROW;
    localparam int COUNT_BITS = $clog2(WIDE + 1);
    localparam int RUN_BITS   = $clog2((LOCK_MOST > DROP_CYCLES ? LOCK_MOST : DROP_CYCLES) + 1);

    logic [30:0]           state, reference, received, feedback, mask;
    logic [30:0]           narrow_reference, narrow_received, own_next, received_next;
    logic [WIDE-1:0]       expected, own, from_received, used, mismatch;
    logic [COUNT_BITS-1:0] errors, drop_errors;
    logic [RUN_BITS-1:0]   run, lock_run;
    logic [16:0]           total;
    logic [1:0]            held_order;
    logic                  held_narrow, primed, restart, clean, burst, drop;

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
    // predictions are kept apart so that each stays a flat XOR network. The
    // narrow word takes its next state from part way along the same chain.
    always_comb begin
        feedback         = taps(order);
        reference        = state;
        received         = state;
        narrow_reference = state;
        narrow_received  = state;
        for (int i = 0; i < WIDE; i++) begin
            own[i]           = ^(reference & feedback);
            from_received[i] = ^(received & feedback);
            reference        = (reference << 1) | 31'(own[i]);
            received         = (received << 1) | 31'(bits[i]);
            if (i == NARROW - 1) begin
                narrow_reference = reference;
                narrow_received  = received;
            end
        end
    end

    assign own_next      = narrow ? narrow_reference : reference;
    assign received_next = narrow ? narrow_received : received;
    assign used          = narrow ? WIDE'({NARROW{1'b1}}) : '1;
    assign drop_errors   = narrow ? COUNT_BITS'(DROP_NARROW) : COUNT_BITS'(DROP_WIDE);
    assign lock_run      = narrow ? RUN_BITS'(LOCK_NARROW - 1) : RUN_BITS'(LOCK_WIDE - 1);

    assign expected = locked ? own : from_received;
    assign mismatch = (expected ^ bits) & used;
    assign errors   = COUNT_BITS'($countones(mismatch));

    // An all-zero register would pass every check, so it never counts as clean
    assign clean   = mismatch == '0 && (received_next & mask) != '0;
    assign burst   = errors >= drop_errors;
    assign drop    = burst && run == RUN_BITS'(DROP_CYCLES - 1);
    assign total   = {1'b0, bit_errors} + 17'(errors);
    assign restart = clear || order != held_order || narrow != held_narrow;

    // Lock, counts and run. The first word after reset only seeds the register,
    // whose reset-free state would otherwise reach the lock decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked      <= 1'b0;
            bit_errors  <= '0;
            lost        <= 1'b0;
            run         <= '0;
            held_order  <= 2'd0;
            held_narrow <= 1'b0;
            primed      <= 1'b0;
        end else if (restart) begin
            locked      <= 1'b0;
            bit_errors  <= '0;
            lost        <= 1'b0;
            run         <= '0;
            held_order  <= order;
            held_narrow <= narrow;
        end else if (valid && !primed)
            primed <= 1'b1;
        else if (valid && !locked) begin
            // Hunt: a clean run locks
            if (!clean)
                run <= '0;
            else if (run == lock_run) begin
                locked     <= 1'b1;
                bit_errors <= '0;
                run        <= '0;
            end else
                run <= run + 1'b1;
        end else if (valid) begin
            // Count, and drop lock after a burst ended by no clean word
            bit_errors <= total[16] ? 16'hffff : total[15:0];
            if (drop) begin
                locked <= 1'b0;
                lost   <= 1'b1;
                run    <= '0;
            end else if (burst)
                run <= run + 1'b1;
            else if (mismatch == '0)
                run <= '0;
        end
    end

    // Reseed from the received bits while hunting and on a drop, else run on
    always_ff @(posedge clk)
        if (valid && !restart)
            state <= locked && !drop ? own_next : received_next;

endmodule
