// Read clock to write clock ring

`timescale 1ps / 1ps

module rx_ring (
    input  logic        wclk,
    input  logic        wrst_n,
    input  logic [15:0] d,
    input  logic        rclk,
    input  logic        rrst_n,
    input  logic        restart,
    output logic [15:0] q,
    output logic        q_valid
);

    // Entries are indexed by the Gray pointer itself on both sides
    logic [15:0] entry [4];
    logic [1:0]  wgray, sync1, sync2, rgray;
    logic        armed;

    function automatic logic [1:0] next_gray(input logic [1:0] gray);
        return {gray[0], ~gray[1]};
    endfunction

    // Write side: a group every edge, no enable
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n)
            wgray <= '0;
        else
            wgray <= next_gray(wgray);

    always_ff @(posedge wclk)
        entry[wgray] <= d;

    // Pointer synchroniser
    always_ff @(posedge rclk or negedge rrst_n)
        if (!rrst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= wgray;
            sync2 <= sync1;
        end

    // Read pointer: follow sync2 until it moves, then count on. Its entry is
    // captured in des8to32 three periods after sync2 was sampled (d = 3), so the
    // pointer is sync2 less 3 - d, sync2 itself. The group in that entry is written
    // within the period after the sample, which makes every group 2 to 3 periods
    // old when captured, a period before its entry is written again.
    always_ff @(posedge rclk or negedge rrst_n)
        if (!rrst_n) begin
            armed   <= 1'b0;
            q_valid <= 1'b0;
            rgray   <= '0;
        end else if (restart) begin
            armed   <= 1'b0;
            q_valid <= 1'b0;
        end else if (q_valid)
            rgray <= next_gray(rgray);
        else begin
            armed   <= 1'b1;
            q_valid <= armed && sync2 != rgray;
            rgray   <= sync2;
        end

    assign q = entry[rgray];

endmodule
