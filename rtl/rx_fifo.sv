// Read clock to core clock FIFO

`timescale 1ps / 1ps

module rx_fifo #(
    parameter int DEPTH_LOG2 = 3
) (
    input  logic        wrst_n,
    input  logic        wclk,
    input  logic [63:0] wdata,
    input  logic        wvalid,
    output logic        wclear,
    input  logic        rrst_n,
    input  logic        rclk,
    input  logic        rclear,
    output logic [63:0] rdata,
    output logic        rvalid,
    output logic        rclearing
);

    localparam int DEPTH = 1 << DEPTH_LOG2;

    logic [63:0]         memory [DEPTH];
    logic [DEPTH_LOG2:0] wbinary, wgray, wbinary_next, rgray_w1, rgray_w2;
    logic [DEPTH_LOG2:0] rbinary, rgray, rbinary_next, wgray_r1, wgray_r2;
    logic                request, request_w1, wclear_r1, wclear_r2;
    logic                full, empty;
    logic [DEPTH-1:0]    write_entry;

    function automatic logic [DEPTH_LOG2:0] gray(input logic [DEPTH_LOG2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // Write side
    assign wbinary_next = wbinary + 1'b1;
    assign full = wgray == {~rgray_w2[DEPTH_LOG2 -: 2], rgray_w2[DEPTH_LOG2-2:0]};

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            request_w1 <= 1'b0;
            wclear     <= 1'b0;
            rgray_w1   <= '0;
            rgray_w2   <= '0;
        end else begin
            request_w1 <= request;
            wclear     <= request_w1;
            rgray_w1   <= rgray;
            rgray_w2   <= rgray_w1;
        end
    end

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            wbinary     <= '0;
            wgray       <= '0;
            write_entry <= '0;
        end else begin
            write_entry <= '0;
            if (wclear) begin
                wbinary <= '0;
                wgray   <= '0;
            end else if (wvalid && !full) begin
                write_entry <= DEPTH'(1) << wbinary[DEPTH_LOG2-1:0];
                wbinary     <= wbinary_next;
                wgray       <= gray(wbinary_next);
            end
        end
    end

    // Write the word a cycle after its pointer moves, from a registered one-hot
    // enable, to keep the full flag out of the memory's 1.4 GHz enable tree.
    // wdata must hold for that cycle (des8to32 holds each word for four), and
    // the synchronised pointer exposes the entry two core cycles later.
    always_ff @(posedge wclk)
        for (int i = 0; i < DEPTH; i++)
            if (write_entry[i])
                memory[i] <= wdata;

    // Read side: pop whenever the synchronised write pointer is ahead
    assign rbinary_next = rbinary + 1'b1;
    assign empty = rgray == wgray_r2;

    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            wgray_r1  <= '0;
            wgray_r2  <= '0;
            wclear_r1 <= 1'b0;
            wclear_r2 <= 1'b0;
        end else begin
            wgray_r1  <= wgray;
            wgray_r2  <= wgray_r1;
            wclear_r1 <= wclear;
            wclear_r2 <= wclear_r1;
        end
    end

    // Pointer reset: hold the read side until the write side has taken the
    // request and let it go again, so no stale write pointer is ever read
    assign rclearing = rclear || request || wclear_r2;

    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            request <= 1'b0;
            rbinary <= '0;
            rgray   <= '0;
            rvalid  <= 1'b0;
        end else if (rclearing) begin
            request <= rclear || (request && !wclear_r2);
            rbinary <= '0;
            rgray   <= '0;
            rvalid  <= 1'b0;
        end else if (!empty) begin
            rbinary <= rbinary_next;
            rgray   <= gray(rbinary_next);
            rvalid  <= 1'b1;
        end else begin
            rvalid  <= 1'b0;
        end
    end

    // Read data, unknown until the first word and used only with rvalid
    always_ff @(posedge rclk)
        if (!rclearing && !empty)
            rdata <= memory[rbinary[DEPTH_LOG2-1:0]];

endmodule
