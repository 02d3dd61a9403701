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

    // stages of every pin
    output logic [2:0]      stage,
    output logic            stage_go,
    output logic [1:0]      pattern,
    input  logic [PINS-1:0] pin_done,
    input  logic [PINS-1:0] pin_fail,

    // code changes of each pin
    input  logic [PINS-1:0] step_delay,
    input  logic [PINS-1:0] step_tap,
    output logic [PINS-1:0] quiet,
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

    // Cycles after a pointer reset before words count again
    localparam logic [3:0] RESTART_GUARD = 4'd4;

    logic       armed;
    logic [7:0] settle [PINS];
    logic [3:0] guard [PINS];
    logic [PINS-1:0] restart_pending;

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

    // Stage order; a failed stage starts again from the level search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage    <= IDLE;
            stage_go <= 1'b0;
            armed    <= 1'b0;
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
                end else if (!stage_go && !armed && &(pin_done | pin_fail)) begin
                    stage_go <= 1'b1;
                    if (|pin_fail) begin
                        stage   <= LEVELS;
                        cause   <= stage;
                        retries <= retries == 8'hff ? retries : retries + 8'd1;
                    end else if (stage == ALIGN) begin
                        stage    <= FINISHED;
                        stage_go <= 1'b0;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                    end else
                        stage <= stage + 3'd1;
                end
            end
        end
    end

    // Ignore data for the wait after each code change, then reset the
    // read path after a delay-code change
    for (genvar p = 0; p < PINS; p++) begin : pins
        logic [7:0] tap_part, delay_part, wait_cycles;

        assign tap_part    = step_tap[p] ? tap_wait : 8'd0;
        assign delay_part  = step_delay[p] ? delay_wait : 8'd0;
        assign wait_cycles = delay_part > tap_part ? delay_part : tap_part;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                settle[p]          <= '0;
                guard[p]           <= '0;
                restart_pending[p] <= 1'b0;
                rx_restart[p]      <= 1'b0;
            end else begin
                rx_restart[p] <= 1'b0;
                if (step_tap[p] || step_delay[p]) begin
                    settle[p]          <= wait_cycles == '0 ? 8'd1 : wait_cycles;
                    restart_pending[p] <= restart_pending[p] || step_delay[p];
                    guard[p]           <= '0;
                end else if (settle[p] > 8'd1)
                    settle[p] <= settle[p] - 8'd1;
                else if (settle[p] == 8'd1) begin
                    settle[p] <= '0;
                    if (restart_pending[p]) begin
                        rx_restart[p]      <= 1'b1;
                        restart_pending[p] <= 1'b0;
                        guard[p]           <= RESTART_GUARD;
                    end
                end else if (guard[p] != '0)
                    guard[p] <= guard[p] - 4'd1;
            end
        end

        assign quiet[p] = settle[p] == '0 && guard[p] == '0 && !step_tap[p] && !step_delay[p];
    end

endmodule
