// Training sequencer

`timescale 1ps/1ps

module sequencer #(
    parameter int PINS = 8
) (
    input  logic            clk,
    input  logic            rst_n,

    // settings
    input  logic            start,
    input  logic [23:0]     budget,
    input  logic [7:0]      delay_wait,
    input  logic [7:0]      tap_wait,
    input  logic [7:0]      drain_cycles,
    input  logic [7:0]      read_latency,

    // direction
    input  logic            write_valid,
    output logic            tx_idle,
    output logic            term_en_n,
    output logic            read_open,

    // stages of the pin in training
    output logic [2:0]      stage,
    output logic            stage_go,
    output logic [1:0]      pattern,
    output logic [3:0]      pin,
    output logic [PINS-1:0] selected,
    output logic [PINS-1:0] passed,
    input  logic            stage_done,
    input  logic            stage_fail,

    // code changes of the pin in training
    input  logic            step_delay,
    input  logic            step_tap,
    output logic            quiet,
    output logic [PINS-1:0] rx_restart,

    // status
    output logic            done,
    output logic            timeout,
    output logic            busy,
    output logic [2:0]      cause,
    output logic [23:0]     cycles,
    output logic [7:0]      retries
);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] LEVELS   = 3'd1;
    localparam logic [2:0] DELAY    = 3'd2;
    localparam logic [2:0] TAPS     = 3'd3;
    localparam logic [2:0] ALIGN    = 3'd4;
    localparam logic [2:0] FINISHED = 3'd5;
    localparam logic [2:0] TIMEOUT  = 3'd6;

    localparam logic [1:0] PATTERN_IDLE = 2'd0;
    localparam logic [1:0] PATTERN_NRZ  = 2'd1;
    localparam logic [1:0] PATTERN_PAM3 = 2'd2;

    // Cycles after a read restart before words count again. The restart reaches
    // the read side on the strobe edge a write period before the next core edge,
    // which already sees the word flag low. One cycle more keeps out the word that
    // the trainer's mux took on the restart's own edge.
    localparam logic [3:0] RESTART_GUARD = 4'd1;

    logic       armed, restart, restart_pending;
    logic [7:0] tap_part, delay_part, wait_cycles;
    logic [8:0] settle;
    logic [3:0] guard;

    direction turnaround (
        .clk         (clk),
        .rst_n       (rst_n),
        .write_valid (write_valid),
        .drain_cycles(drain_cycles),
        .read_latency(read_latency),
        .tx_idle     (tx_idle),
        .term_en_n   (term_en_n),
        .read_open   (read_open)
    );

    // Ask the bench DRAM for the pattern of the stage
    always_comb
        case (stage)
            LEVELS, DELAY, TAPS: pattern = PATTERN_NRZ;
            ALIGN:               pattern = PATTERN_PAM3;
            default:             pattern = PATTERN_IDLE;
        endcase

    // Pins in turn, stages in order; a failed stage starts its pin again
    // from the level search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage    <= IDLE;
            stage_go <= 1'b0;
            armed    <= 1'b0;
            pin      <= '0;
            passed   <= '0;
            done     <= 1'b0;
            timeout  <= 1'b0;
            busy     <= 1'b0;
            cause    <= '0;
            cycles   <= '0;
            retries  <= '0;
        end else begin
            stage_go <= 1'b0;
            armed    <= stage_go;
            if (start) begin
                stage    <= LEVELS;
                stage_go <= 1'b1;
                pin      <= '0;
                passed   <= '0;
                done     <= 1'b0;
                timeout  <= 1'b0;
                busy     <= 1'b1;
                cause    <= '0;
                cycles   <= '0;
                retries  <= '0;
            end else if (busy) begin
                cycles <= cycles + 24'd1;
                if (cycles >= budget) begin
                    stage   <= TIMEOUT;
                    busy    <= 1'b0;
                    timeout <= 1'b1;
                end else if (!stage_go && !armed && (stage_done || stage_fail)) begin
                    stage_go <= 1'b1;
                    if (stage_fail) begin
                        stage   <= LEVELS;
                        cause   <= stage;
                        retries <= retries == 8'hff ? retries : retries + 8'd1;
                    end else if (stage == ALIGN) begin
                        passed[pin] <= 1'b1;
                        if (pin == 4'(PINS - 1)) begin
                            stage    <= FINISHED;
                            stage_go <= 1'b0;
                            busy     <= 1'b0;
                            done     <= 1'b1;
                        end else begin
                            stage <= LEVELS;
                            pin   <= pin + 4'd1;
                        end
                    end else
                        stage <= stage + 3'd1;
                end
            end
        end
    end

    for (genvar p = 0; p < PINS; p++) begin : pins
        assign selected[p]   = stage != IDLE && pin == 4'(p);
        assign rx_restart[p] = restart && pin == 4'(p);
    end

    // Ignore data for the wait after each code change of the pin in training,
    // then reset its read path after a delay-code change
    assign tap_part    = step_tap ? tap_wait : 8'd0;
    assign delay_part  = step_delay ? delay_wait : 8'd0;
    assign wait_cycles = delay_part > tap_part ? delay_part : tap_part;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle          <= '0;
            guard           <= '0;
            restart_pending <= 1'b0;
            restart         <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (step_tap || step_delay) begin
                // The code pins change one cycle after the step, so the wait starts then
                settle          <= {1'b0, wait_cycles} + 9'd1;
                restart_pending <= restart_pending || step_delay;
                guard           <= '0;
            end else if (settle > 9'd1)
                settle <= settle - 9'd1;
            else if (settle == 9'd1) begin
                settle <= '0;
                if (restart_pending) begin
                    restart         <= 1'b1;
                    restart_pending <= 1'b0;
                    guard           <= RESTART_GUARD;
                end
            end else if (guard != '0)
                guard <= guard - 4'd1;
        end
    end

    assign quiet = settle == '0 && guard == '0 && !step_tap && !step_delay;

endmodule
