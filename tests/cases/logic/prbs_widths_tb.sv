// Two-width PRBS checker on generated words

`timescale 1ps/1ps

module prbs_widths_tb;

    logic        clk = 1'b0, rst_n = 1'b0, clear = 1'b0, narrow = 1'b1, valid = 1'b0;
    logic [1:0]  order = 2'd0;
    logic [54:0] bits = '0;
    logic [31:0] narrow_bits;
    logic [54:0] wide_bits;
    logic        locked, lost;
    logic [15:0] bit_errors;
    int          words;

    prbs_gen #(.WIDTH(32)) narrow_source (
        .clk(clk), .rst_n(rst_n), .enable(1'b1), .order(order), .bits(narrow_bits)
    );

    prbs_gen #(.WIDTH(55)) wide_source (
        .clk(clk), .rst_n(rst_n), .enable(1'b1), .order(order), .bits(wide_bits)
    );

    prbs_check_core #(
        .WIDE(55), .NARROW(32), .LOCK_WIDE(4), .LOCK_NARROW(2), .DROP_CYCLES(4),
        .DROP_WIDE(13), .DROP_NARROW(8)
    ) dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .order(order), .narrow(narrow),
        .valid(valid), .bits(bits), .locked(locked), .bit_errors(bit_errors), .lost(lost)
    );

    always #1428 clk = ~clk;

    // Feed the next word of the chosen width with some bits flipped, from one
    // falling edge to the next, so that the result shows at the return
    task automatic word(input logic [54:0] flips, input logic [22:0] upper = '0);
        bits  = (narrow ? {upper, narrow_bits} : wide_bits) ^ flips;
        valid = 1'b1;
        @(negedge clk);
        valid = 1'b0;
        words++;
    endtask

    // Flip count bits, every third one from bit 0
    function automatic logic [54:0] spread(input int count);
        logic [54:0] flips = '0;
        for (int i = 0; i < count; i++)
            flips[3 * i] = 1'b1;
        return flips;
    endfunction

    initial begin
        #3000 rst_n = 1'b1;
        @(negedge clk);
        for (int select = 0; select < 3; select++) begin
            order  = 2'(select);
            narrow = 1'b1;

            // Narrow words lock; a flipped bit counts, bits above the narrow word do not
            words = 0;
            while (!locked && words < 20)
                word('0);
            $display("order %0d narrow lock_words=%0d", select, words);
            word(55'd1 << 5);
            $display("order %0d narrow one_error=%0d", select, bit_errors);
            for (int k = 0; k < 4; k++)
                word('0, 23'h5a5a5a ^ 23'(k));
            $display("order %0d narrow upper_bits=%0d locked=%0d", select, bit_errors, locked);
            for (int k = 0; k < 4; k++)
                word(spread(8));
            $display("order %0d narrow burst_8x4 locked=%0d lost=%0d", select, locked, lost);

            // A change of width restarts the hunt with the counts at zero
            narrow = 1'b0;
            @(negedge clk);
            $display("order %0d switch locked=%0d errors=%0d lost=%0d", select, locked, bit_errors, lost);
            words = 0;
            while (!locked && words < 20)
                word('0);
            $display("order %0d wide lock_words=%0d", select, words);
            word(55'd1 << 50);
            $display("order %0d wide one_error=%0d", select, bit_errors);
            for (int k = 0; k < 4; k++)
                word(spread(8));
            $display("order %0d wide errors_8x4=%0d locked=%0d", select, bit_errors, locked);
            for (int k = 0; k < 4; k++)
                word(spread(13));
            $display("order %0d wide burst_13x4 locked=%0d lost=%0d", select, locked, lost);
        end
        $finish;
    end

endmodule
