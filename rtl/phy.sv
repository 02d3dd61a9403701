// Eight-pin PAM3 PHY logic

`timescale 1ps/1ps

module phy #(
    parameter int PINS = 8
) (
    input  logic               clk,
    input  logic               rst_n,

    // register bus
    input  logic [7:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    input  logic               reg_we,
    output logic [31:0]        reg_rdata,

    // write side at 1.4 GHz
    input  logic               write_valid,
    input  logic               tx_ck1g4,
    input  logic               tx_strobe,
    output logic [16*PINS-1:0] tx_q,

    // read side, one 1.4 GHz clock a pin
    input  logic [PINS-1:0]    rx_ck1g4,
    input  logic [16*PINS-1:0] rx_q,

    // pad control and bench DRAM pattern
    output logic               term_en_n,
    output logic               read_open,
    output logic [1:0]         pattern,

    // code pins
    output logic [192*PINS-1:0] sel,
    output logic [4*PINS-1:0]  coarse_pins,
    output logic [8*PINS-1:0]  fine_pins,

    // training status
    output logic               done,
    output logic               timeout
);

    logic               train_start, busy, tx_idle;
    logic [1:0]         prbs_select;
    logic [23:0]        train_budget, cycles;
    logic [7:0]         delay_wait, tap_wait, read_latency, drain_cycles, search_span, align_words, retries;
    logic [3:0]         level_words, check_words;
    logic [2:0]         cause, stage;
    logic               stage_go;
    logic [PINS-1:0]    delay_override, tap_override, pin_done, pin_fail;
    logic [PINS-1:0]    step_delay, step_tap, quiet, rx_restart;
    logic [8*PINS-1:0]  delay_reg, ceiling, delay_active;
    logic [30*PINS-1:0] tap_reg, tap_active;
    logic [16*PINS-1:0] bit_errors, word_errors;
    logic [32*PINS-1:0] pin_status;

    regs #(.PINS(PINS)) registers (
        .clk           (clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .train_start   (train_start),
        .prbs_select   (prbs_select),
        .train_budget  (train_budget),
        .delay_wait    (delay_wait),
        .tap_wait      (tap_wait),
        .read_latency  (read_latency),
        .drain_cycles  (drain_cycles),
        .level_words   (level_words),
        .check_words   (check_words),
        .search_span   (search_span),
        .align_words   (align_words),
        .delay_override(delay_override),
        .tap_override  (tap_override),
        .delay_reg     (delay_reg),
        .tap_reg       (tap_reg),
        .ceiling       (ceiling),
        .done          (done),
        .timeout       (timeout),
        .busy          (busy),
        .cause         (cause),
        .stage         (stage),
        .cycles        (cycles),
        .retries       (retries),
        .delay_active  (delay_active),
        .tap_active    (tap_active),
        .bit_errors    (bit_errors),
        .word_errors   (word_errors),
        .pin_status    (pin_status)
    );

    sequencer #(.PINS(PINS)) control (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (train_start),
        .budget      (train_budget),
        .delay_wait  (delay_wait),
        .tap_wait    (tap_wait),
        .drain_cycles(drain_cycles),
        .read_latency(read_latency),
        .write_valid (write_valid),
        .tx_idle     (tx_idle),
        .term_en_n   (term_en_n),
        .read_open   (read_open),
        .stage       (stage),
        .stage_go    (stage_go),
        .pattern     (pattern),
        .pin_done    (pin_done),
        .pin_fail    (pin_fail),
        .step_delay  (step_delay),
        .step_tap    (step_tap),
        .quiet       (quiet),
        .rx_restart  (rx_restart),
        .done        (done),
        .timeout     (timeout),
        .busy        (busy),
        .cause       (cause),
        .cycles      (cycles),
        .retries     (retries)
    );

    for (genvar p = 0; p < PINS; p++) begin : pin
        logic [63:0] des_word, rx_word, tx_word;
        logic        des_valid, rx_valid, tx_valid, wclear, rclearing;

        // Read: des8to32 and the FIFO into the core, both cleared after a delay change
        des8to32 deserializer (
            .ck1g4     (rx_ck1g4[p]),
            .rst_n     (rst_n),
            .clear     (wclear),
            .d         (rx_q[16*p +: 16]),
            .word      (des_word),
            .word_valid(des_valid)
        );

        rx_fifo crossing (
            .wrst_n   (rst_n),
            .wclk     (rx_ck1g4[p]),
            .wdata    (des_word),
            .wvalid   (des_valid),
            .wclear   (wclear),
            .rrst_n   (rst_n),
            .rclk     (clk),
            .rclear   (rx_restart[p]),
            .rdata    (rx_word),
            .rvalid   (rx_valid),
            .rclearing(rclearing)
        );

        pin_slice slice (
            .clk           (clk),
            .rst_n         (rst_n),
            .prbs_select   (prbs_select),
            .level_words   (level_words),
            .check_words   (check_words),
            .search_span   (search_span),
            .align_words   (align_words),
            .ceiling       (ceiling[8*p +: 8]),
            .delay_override(delay_override[p]),
            .tap_override  (tap_override[p]),
            .delay_reg     (delay_reg[8*p +: 8]),
            .tap_reg       (tap_reg[30*p +: 30]),
            .stage         (stage),
            .stage_go      (stage_go),
            .quiet         (quiet[p]),
            .stage_done    (pin_done[p]),
            .stage_fail    (pin_fail[p]),
            .step_delay    (step_delay[p]),
            .step_tap      (step_tap[p]),
            .rx_word       (rx_word),
            .rx_valid      (rx_valid && !rclearing),
            .write_enable  (!tx_idle),
            .tx_word       (tx_word),
            .tx_valid      (tx_valid),
            .delay_active  (delay_active[8*p +: 8]),
            .tap_active    (tap_active[30*p +: 30]),
            .sel           (sel[192*p +: 192]),
            .coarse_pins   (coarse_pins[4*p +: 4]),
            .fine_pins     (fine_pins[8*p +: 8]),
            .bit_errors    (bit_errors[16*p +: 16]),
            .word_errors   (word_errors[16*p +: 16]),
            .pin_status    (pin_status[32*p +: 32])
        );

        // Write: 32 trits a core cycle, four groups at 1.4 GHz
        ser32to8 serializer (
            .ck1g4 (tx_ck1g4),
            .rst_n (rst_n),
            .strobe(tx_strobe),
            .valid (tx_valid),
            .word  (tx_word),
            .q     (tx_q[16*p +: 16])
        );
    end

endmodule
