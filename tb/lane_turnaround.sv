// Lane turnaround with ideal clocks

`timescale 1ps / 1ps

module lane_turnaround;

    localparam int HALF_PERIOD = 357;

    logic        tx_ck1g4 = 1'b0;
    logic [16:0] spice_out;

    always #HALF_PERIOD tx_ck1g4 = !tx_ck1g4;

    lane_slice slice (
        .spice_in ({tx_ck1g4, 1'b0, 16'hffff}),
        .spice_out(spice_out)
    );

    // Stop once the read window opens, or give up after a bounded number of edges
    initial begin
        fork
            @(posedge slice.read_open);
            repeat (400) @(posedge tx_ck1g4);
        join_any
        if (!slice.read_open)
            $fatal(1, "lane_turnaround: no read_open within 400 tx_ck1g4 edges");
        #1 $finish;
    end

endmodule
