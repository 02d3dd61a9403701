// Read delay centring

`timescale 1ps/1ps

module delay_centre (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        home,
    input  logic [7:0]  home_code,
    input  logic        measure,
    input  logic        locked,
    input  logic [15:0] bit_errors,
    input  logic [3:0]  check_words,
    input  logic [7:0]  search_span,
    output logic        clear,
    output logic        step,
    output logic [3:0]  coarse,
    output logic [3:0]  fine,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    localparam int LAST_CODE  = 143;
    localparam int HUNT_WORDS = 8;
    localparam int MIN_WIDTH  = 4;

    typedef enum logic [1:0] {CLEAR, HUNT, CHECK} phase_t;

    phase_t     phase;
    logic [7:0] code, start, last, gap_code, centre, edge_code, opened;
    logic [7:0] earlier, fallback;
    logic [3:0] words;
    logic [1:0] fail_run;
    logic       gap_seen, in_window, have_edge, pass, judged, end_of_search, cut_window;
    logic [8:0] centre_sum, later;

    // Judge a code: locked within the hunt, then no error over the check
    assign judged = measure && ((phase == HUNT && !locked && words + 4'd1 >= 4'(HUNT_WORDS))
                             || (phase == CHECK && words >= check_words));
    assign pass   = phase == CHECK && bit_errors == '0 && locked;

    assign centre_sum    = {1'b0, start} + {1'b0, last} + 9'd1;
    assign centre        = centre_sum[8:1];

    // Give up at the end of the table, or when no window has opened within
    // the search span after the first gap
    assign end_of_search = code == 8'(LAST_CODE)
                        || (gap_seen && !in_window && {1'b0, code} >= {1'b0, gap_code} + {1'b0, search_span});

    // The table can end inside the first window after the gap when it spans
    // less than one UI and a window. Both partial windows are the same eye a
    // UI apart, and the one seen longer lacks at most (window + UI - table) / 2
    // codes, so its own centre is taken
    assign opened     = in_window ? start : code;
    assign cut_window = code == 8'(LAST_CODE) && gap_seen && have_edge && (in_window || pass);
    assign later      = ({1'b0, opened} + 9'(LAST_CODE + 1)) >> 1;
    assign earlier    = 8'(({1'b0, edge_code} + 9'd1) >> 1);
    assign fallback   = 8'(LAST_CODE) - opened >= edge_code ? later[7:0] : earlier;

    // Split the delay order into coarse and fine, n = 9 coarse + fine
    function automatic logic [7:0] split(input logic [7:0] n);
        logic [3:0] c;
        c = 4'((16'(n) * 16'd57) >> 9);
        return {c, 4'(n - 8'(9 * c))};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= CLEAR;
            code      <= '0;
            coarse    <= '0;
            fine      <= '0;
            start     <= '0;
            last      <= '0;
            gap_code  <= '0;
            words     <= '0;
            fail_run  <= '0;
            gap_seen  <= 1'b0;
            in_window <= 1'b0;
            have_edge <= 1'b0;
            edge_code <= '0;
            clear     <= 1'b0;
            step      <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            step  <= 1'b0;
            clear <= 1'b0;
            if (home) begin
                {coarse, fine} <= home_code;
                step <= 1'b1;
                busy <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
            end else if (go) begin
                code      <= '0;
                {coarse, fine} <= '0;
                phase     <= CLEAR;
                words     <= '0;
                fail_run  <= '0;
                gap_seen  <= 1'b0;
                in_window <= 1'b0;
                have_edge <= 1'b0;
                step      <= 1'b1;
                busy      <= 1'b1;
                done      <= 1'b0;
                fail      <= 1'b0;
            end else if (busy && measure) begin
                words <= words + 4'd1;
                case (phase)
                    CLEAR: begin
                        clear <= 1'b1;
                        phase <= HUNT;
                        words <= '0;
                    end
                    HUNT:
                        if (locked) begin
                            phase <= CHECK;
                            words <= '0;
                        end
                    default: ;
                endcase

                if (judged) begin
                    // Track windows: two failing codes in a row close one,
                    // so a single-code dip is bridged
                    if (pass) begin
                        fail_run <= '0;
                        if (!gap_seen) begin
                            have_edge <= 1'b1;
                            edge_code <= code;
                        end
                        if (gap_seen && !in_window) begin
                            in_window <= 1'b1;
                            start     <= code;
                        end
                        if (gap_seen)
                            last <= code;
                    end else begin
                        fail_run <= fail_run == 2'd2 ? 2'd2 : fail_run + 2'd1;
                        if (fail_run != '0) begin
                            if (!gap_seen) begin
                                gap_seen <= 1'b1;
                                gap_code <= code;
                            end
                            in_window <= 1'b0;
                        end
                    end

                    if (!pass && fail_run != '0 && in_window && last - start + 8'd1 >= 8'(MIN_WIDTH)) begin
                        // First complete window: take its centre
                        busy <= 1'b0;
                        done <= 1'b1;
                        step <= 1'b1;
                        {coarse, fine} <= split(centre);
                    end else if (cut_window) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        step <= 1'b1;
                        {coarse, fine} <= split(fallback);
                    end else if (end_of_search) begin
                        busy <= 1'b0;
                        fail <= 1'b1;
                    end else begin
                        code  <= code + 8'd1;
                        {coarse, fine} <= split(code + 8'd1);
                        step  <= 1'b1;
                        phase <= CLEAR;
                        words <= '0;
                    end
                end
            end
        end
    end

endmodule
