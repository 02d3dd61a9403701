// Reset test of the eight-pin PHY: count unknown output bits

`timescale 1ps/1ps

module reset_tb;

    localparam int PINS = 8;

    logic                 clk = 1'b0, tx_ck1g4 = 1'b0, rst_n = 1'b0;
    logic [PINS-1:0]      rx_ck1g4 = '0;
    logic [16*PINS-1:0]   rx_q = '1;
    logic [31:0]          reg_rdata;
    logic [16*PINS-1:0]   tx_q;
    logic                 term_en_n, read_open, done, timeout;
    logic [1:0]           pattern;
    logic [192*PINS-1:0]  sel;
    logic [4*PINS-1:0]    coarse_pins;
    logic [8*PINS-1:0]    fine_pins;
    logic [PINS-1:0]      rx_run;
    logic [1:0]           strobe_count = '0;

    phy #(.PINS(PINS)) dut (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(8'h10), .reg_wdata(32'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .write_valid(1'b0), .tx_ck1g4(tx_ck1g4), .tx_strobe(strobe_count == 2'd0), .tx_q(tx_q),
        .rx_ck1g4(rx_ck1g4), .rx_q(rx_q),
        .term_en_n(term_en_n), .read_open(read_open), .pattern(pattern),
        .sel(sel), .coarse_pins(coarse_pins), .fine_pins(fine_pins), .rx_run(rx_run),
        .done(done), .timeout(timeout)
    );

    // Clocks: core 350 MHz, write and read 1.4 GHz
    always #1428 clk = ~clk;
    always #357 tx_ck1g4 = ~tx_ck1g4;
    always #357 rx_ck1g4 = ~rx_ck1g4;
    always @(posedge tx_ck1g4) strobe_count <= strobe_count + 2'd1;

    function automatic int unknown_bits();
        logic [32+16*PINS+1+1+1+1+2+192*PINS+4*PINS+8*PINS+PINS-1:0] outputs;
        int count;
        outputs = {reg_rdata, tx_q, term_en_n, read_open, done, timeout, pattern, sel,
                   coarse_pins, fine_pins, rx_run};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    int worst = 0, checks = 0, now;

    // Check during reset and on every core edge for 64 cycles after it
    initial begin
        #10000;
        now = unknown_bits();
        worst = now > worst ? now : worst;
        checks++;
        $display("reset_tb: %0d unknown output bits of %0d in reset", now, 32 + 16*PINS + 6 + 205*PINS);
        rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk);
            now = unknown_bits();
            worst = now > worst ? now : worst;
            checks++;
        end
        $display("reset_tb: %0d checks, worst %0d unknown output bits", checks, worst);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
