// Lane slice for ngspice cosimulation

`timescale 1ps / 1ps

module lane_slice #(
    parameter int MAX_TRITS    = 1024,
    parameter int DRAIN_CYCLES = 2,
    parameter int READ_LATENCY = 1
) (
    input  logic [17:0] spice_in,
    output logic [16:0] spice_out
);

    logic        tx_ck1g4, rx_ck1g4, term_en_n;
    logic [15:0] rx_q, tx_d;

    assign {tx_ck1g4, rx_ck1g4, rx_q} = spice_in;
    assign spice_out = {term_en_n, tx_d};

    // Settings from plusargs
    string tx_path = "tx_trits.txt";
    string rx_path = "rx_log.txt";
    int    drain_cycles = DRAIN_CYCLES;
    int    read_latency = READ_LATENCY;
    int    start_edge = 0;
    int    rx_log;

    logic [1:0] trits [MAX_TRITS];
    int         trit_count;

    // Read the trits to write
    task automatic read_trits();
        int file, code;
        bit comment;
        file = $fopen(tx_path, "r");
        if (file == 0)
            $fatal(1, "lane_slice: cannot open write trits %s", tx_path);
        trit_count = 0;
        comment = 0;
        for (code = $fgetc(file); code != -1; code = $fgetc(file)) begin
            if (code == "\n")
                comment = 0;
            else if (comment || code == " " || code == "\t" || code == "\r")
                ;
            else if (code == "#")
                comment = 1;
            else if (code >= "0" && code <= "2") begin
                if (trit_count == MAX_TRITS)
                    $fatal(1, "lane_slice: more than %0d trits in %s", MAX_TRITS, tx_path);
                trits[trit_count] = 2'(code - "0");
                trit_count++;
            end else
                $fatal(1, "lane_slice: character '%c' in %s is not a trit", code, tx_path);
        end
        $fclose(file);
    endtask

    function automatic logic [1:0] thermometer(int index);
        if (index >= trit_count)
            return 2'b11;
        case (trits[index])
            2'd0:    return 2'b00;
            2'd1:    return 2'b01;
            default: return 2'b11;
        endcase
    endfunction

    function automatic string digits(logic [15:0] group);
        string text = "";
        for (int k = 0; k < 8; k++)
            case (group[2*k +: 2])
                2'b00:   text = {text, "0"};
                2'b01:   text = {text, "1"};
                2'b11:   text = {text, "2"};
                2'b10:   text = {text, "e"};
                default: text = {text, "x"};
            endcase
        return text;
    endfunction

    // Reset for 1 ps at time zero. The #0 lets every flop wait on rst_n
    // before it falls, so the reset edge is never missed.
    logic rst_n = 1'b1;

    initial begin
        void'($value$plusargs("tx_trits+%s", tx_path));
        void'($value$plusargs("rx_log+%s", rx_path));
        void'($value$plusargs("drain_cycles+%d", drain_cycles));
        void'($value$plusargs("read_latency+%d", read_latency));
        void'($value$plusargs("start_edge+%d", start_edge));
        read_trits();
        rx_log = $fopen(rx_path, "w");
        if (rx_log == 0)
            $fatal(1, "lane_slice: cannot write read log %s", rx_path);
        $display("lane_slice: %0d trits from %s, read log %s, drain %0d, read latency %0d, start_edge %0d",
                 trit_count, tx_path, rx_path, drain_cycles, read_latency, start_edge);
        #0 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    // Write side
    logic [1:0]  phase;
    int          word_index, edges;
    logic [63:0] word;
    logic        word_valid, started;
    logic        core_ck, tx_idle, read_open, strobe;

    // Hold the first word for start_edge edges, while the transistor clocks settle
    assign started = edges >= start_edge;
    assign strobe  = started && phase == 2'd0;

    always_comb begin
        for (int k = 0; k < 32; k++)
            word[2*k +: 2] = thermometer(32*word_index + k);
        word_valid = 32*word_index < trit_count;
    end

    always_ff @(posedge tx_ck1g4 or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            word_index <= 0;
            edges      <= 0;
        end else begin
            edges <= edges + 1;
            if (started) begin
                phase <= phase + 2'd1;
                if (phase == 2'd0)
                    word_index <= word_index + 1;
            end
        end
    end

    ser32to8 serializer (
        .ck1g4 (tx_ck1g4),
        .rst_n (rst_n),
        .strobe(strobe),
        .valid (word_valid && !tx_idle),
        .word  (word),
        .q     (tx_d)
    );

    // Turn the pin round on the core clock, a quarter of tx_ck1g4
    assign core_ck = phase[1];

    direction turnaround (
        .clk         (core_ck),
        .rst_n       (rst_n),
        .write_valid (started && word_valid),
        .drain_cycles(8'(drain_cycles)),
        .read_latency(8'(read_latency)),
        .tx_idle     (tx_idle),
        .term_en_n   (term_en_n),
        .read_open   (read_open)
    );

    // Report the turnaround in tx_ck1g4 edges, which place the read burst
    always @(negedge term_en_n)
        if (rst_n)
            $display("lane_slice: termination on at tx_ck1g4 edge %0d", edges);

    always @(posedge read_open)
        $display("lane_slice: read open at tx_ck1g4 edge %0d", edges);

    // Read side: the pin's ring into the tx_ck1g4 domain, then des8to32 on the write strobe.
    // Neither gets a restart, because the ring sets itself once its pointer first moves.
    logic        tx_rst_n, rx_rst_n;
    logic [15:0] ring_q;
    logic        ring_valid;
    logic [63:0] rx_word;
    logic        rx_word_valid;
    longint      rx_stamp;

    // Release the read side's resets on the second edge of each clock, as the PHY does.
    // The read clock starts long after the reset pulse, and ck1g4_rx rises once as the
    // deck starts; released at once, the ring would set itself on that edge, and its read
    // pointer would run on alone until the bench read clock starts.
    reset_sync write_reset (
        .clk       (tx_ck1g4),
        .rst_n     (rst_n),
        .sync_rst_n(tx_rst_n)
    );

    reset_sync read_reset (
        .clk       (rx_ck1g4),
        .rst_n     (rst_n),
        .sync_rst_n(rx_rst_n)
    );

    rx_ring ring (
        .wclk   (rx_ck1g4),
        .wrst_n (rx_rst_n),
        .d      (rx_q),
        .rclk   (tx_ck1g4),
        .rrst_n (tx_rst_n),
        .restart(1'b0),
        .q      (ring_q),
        .q_valid(ring_valid)
    );

    des8to32 deserializer (
        .ck1g4     (tx_ck1g4),
        .rst_n     (tx_rst_n),
        .restart   (1'b0),
        .strobe    (strobe),
        .d         (ring_q),
        .d_valid   (ring_valid),
        .word      (rx_word),
        .word_valid(rx_word_valid)
    );

    // Log each valid word as four groups, stamped with the strobe edge. The lines are
    // written 1 ps after the edge, once des8to32's flops have taken it.
    always @(posedge tx_ck1g4)
        if (rst_n && strobe && rx_log != 0) begin
            rx_stamp = $time;
            #1;
            if (rx_word_valid) begin
                for (int k = 0; k < 4; k++)
                    $fdisplay(rx_log, "%0d %s", rx_stamp, digits(rx_word[16*k +: 16]));
                $fflush(rx_log);
            end
        end

endmodule
