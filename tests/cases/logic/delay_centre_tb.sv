// delay_centre on a pass map given as a plusarg

`timescale 1ps/1ps

module delay_centre_tb;

    logic       clk = 1'b0, rst_n = 1'b0, go = 1'b0;
    logic       clear, step, busy, done, fail;
    logic [3:0] coarse, fine;
    logic       locked;
    logic       passes [144];
    string      map;
    int         code, cycles;

    delay_centre dut (
        .clk(clk), .rst_n(rst_n), .go(go), .home(1'b0), .home_code(8'd0),
        .measure(!step), .locked(locked), .bit_errors(16'd0),
        .check_words(4'd2), .search_span(8'd96),
        .clear(clear), .step(step), .coarse(coarse), .fine(fine),
        .busy(busy), .done(done), .fail(fail)
    );

    always #1428 clk = ~clk;

    // A passing code locks at once; a failing code never locks
    assign code   = 9 * coarse + fine;
    assign locked = code < 144 && passes[code];

    initial begin
        if (!$value$plusargs("map=%s", map) || map.len() != 144)
            $fatal(1, "delay_centre_tb: a map of 144 characters is needed");
        for (int n = 0; n < 144; n++)
            passes[n] = map[n] == "#";
        #3000 rst_n = 1'b1;
        @(negedge clk) go = 1'b1;
        @(negedge clk) go = 1'b0;
        cycles = 0;
        while (!done && !fail && cycles < 20000) begin
            @(negedge clk);
            cycles++;
        end
        $display("result done=%0d fail=%0d code=%0d", done, fail, 9 * coarse + fine);
        $finish;
    end

endmodule
