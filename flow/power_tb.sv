// Mission-mode activity of the routed PHY logic

`timescale 1ps/1ps

module power_tb;

    localparam int PINS = 8;
    localparam int FAST_HALF_PS = 357;

    logic                clk = 1'b0, tx_ck1g4 = 1'b0, rst_n = 1'b0;
    logic [PINS-1:0]     rx_ck1g4 = '0;
    logic [16*PINS-1:0]  rx_q = '1;
    logic                write_valid = 1'b0, tx_strobe;
    logic [1:0]          strobe_count = '0;
    logic [16*PINS-1:0]  tx_q;
    logic [192*PINS-1:0] sel;
    logic [4*PINS-1:0]   coarse_pins;
    logic [8*PINS-1:0]   fine_pins;
    logic [31:0]         reg_rdata;
    logic [1:0]          pattern;
    logic                term_en_n, read_open, done, timeout;
    int                  tx_changes = 0;

    phy dut (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(8'd0), .reg_wdata(32'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .write_valid(write_valid), .tx_ck1g4(tx_ck1g4), .tx_strobe(tx_strobe), .tx_q(tx_q),
        .rx_ck1g4(rx_ck1g4), .rx_q(rx_q),
        .term_en_n(term_en_n), .read_open(read_open), .pattern(pattern),
        .sel(sel), .coarse_pins(coarse_pins), .fine_pins(fine_pins),
        .done(done), .timeout(timeout)
    );

    // Write clock, the core clock a quarter of it with rising edges aligned, and the
    // load strobe in the third write period after each core edge, as the SDC assumes
    always #FAST_HALF_PS tx_ck1g4 = !tx_ck1g4;
    always @(posedge tx_ck1g4) begin
        strobe_count <= strobe_count + 2'd1;
        if (strobe_count == 2'd3)
            clk <= 1'b1;
        else if (strobe_count == 2'd1)
            clk <= 1'b0;
    end
    assign tx_strobe = strobe_count == 2'd2;

    // Read clocks, one phase a pin
    for (genvar p = 0; p < PINS; p++) begin : read
        initial begin
            #(53 * p + 11);
            forever #FAST_HALF_PS rx_ck1g4[p] = !rx_ck1g4[p];
        end

        // Random trits on the falling edge, as rx_demux launches them
        int seed = 17 + p;
        always @(negedge rx_ck1g4[p])
            if (!write_valid && rst_n)
                for (int t = 0; t < 8; t++)
                    case ($urandom(seed) % 3)
                        0: rx_q[16*p + 2*t +: 2] <= 2'b00;
                        1: rx_q[16*p + 2*t +: 2] <= 2'b01;
                        default: rx_q[16*p + 2*t +: 2] <= 2'b11;
                    endcase
    end

    // Count and fold the written groups, sampled away from the launching edge.
    // The upper four pins go in rotated by one bit, so pin p + 4, which sends
    // the groups of pin p, cannot cancel it, and bit 127 still counts.
    logic [63:0] tx_hash = '0;
    always @(tx_q)
        tx_changes++;
    always @(negedge tx_ck1g4)
        if (rst_n)
            tx_hash <= {tx_hash[62:0], tx_hash[63]} ^ tx_q[63:0] ^ {tx_q[126:64], tx_q[127]};

    // Reset, a PRBS write burst and a read burst
    string vcd;
    int    cycles;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "power.vcd";
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 64;
        repeat (8) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        $display("power_tb: write burst of %0d core cycles", cycles);
        write_valid = 1'b1;
        repeat (cycles) @(posedge clk);
        // Print the count on a line of its own, because gates switch tx_q in more
        // steps than the RTL and the flow script compares the hash lines
        $display("power_tb: tx_q changed %0d times", tx_changes);
        $display("power_tb: write hash %h", tx_hash);
        $display("power_tb: read burst of %0d core cycles", cycles);
        write_valid = 1'b0;
        repeat (cycles) @(posedge clk);
        $dumpoff;
        $display("power_tb: done at %0t ps", $time);
        $finish;
    end

endmodule
