// Training testbench top: registers, sequencer, trainer and pin slices at the core rate

`timescale 1ps/1ps

module train_top #(
    parameter int PINS = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [7:0]          reg_addr,
    input  logic [31:0]         reg_wdata,
    input  logic                reg_we,
    output logic [31:0]         reg_rdata,
    input  logic [64*PINS-1:0]  rx_words,
    input  logic                rx_valid,
    input  logic                write_valid,
    output logic [1:0]          pattern,
    output logic [38*PINS-1:0]  codes,
    output logic [204*PINS-1:0] code_pins,
    output logic [12*PINS-1:0]  delay_pins,
    output logic [PINS-1:0]     rx_run,
    output logic [PINS-1:0]     rx_restart,
    output logic [2:0]          stage,
    output logic [3:0]          pin,
    output logic                done,
    output logic                timeout,
    output logic                tx_idle,
    output logic                term_en_n,
    output logic                read_open
);

    logic               train_start, busy, stage_go, stage_done, stage_fail;
    logic               step_delay, step_tap, quiet;
    logic [1:0]         prbs_select;
    logic [23:0]        train_budget, cycles;
    logic [7:0]         delay_wait, tap_wait, read_latency, drain_cycles, search_span, align_words, retries;
    logic [3:0]         level_words, check_words;
    logic [2:0]         cause;
    logic [PINS-1:0]    delay_override, tap_override, selected, passed;
    logic [PINS-1:0]    delay_request, code_write, rx_hold;
    logic [8*PINS-1:0]  delay_reg, ceiling, delay_active;
    logic [30*PINS-1:0] tap_reg, tap_active;
    logic [16*PINS-1:0] bit_errors, word_errors;
    logic [32*PINS-1:0] pin_status;
    logic [7:0]         train_delay;
    logic [29:0]        train_taps;
    logic [15:0]        train_bit_errors, train_word_errors;
    logic [31:0]        train_status;

    regs #(.PINS(PINS)) registers (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .train_start(train_start), .prbs_select(prbs_select), .train_budget(train_budget),
        .delay_wait(delay_wait), .tap_wait(tap_wait), .read_latency(read_latency),
        .drain_cycles(drain_cycles), .level_words(level_words), .check_words(check_words),
        .search_span(search_span), .align_words(align_words),
        .delay_override(delay_override), .tap_override(tap_override),
        .delay_reg(delay_reg), .tap_reg(tap_reg), .ceiling(ceiling),
        .done(done), .timeout(timeout), .busy(busy), .cause(cause), .stage(stage),
        .cycles(cycles), .retries(retries), .train_pin(pin), .delay_active(delay_active), .tap_active(tap_active),
        .bit_errors(bit_errors), .word_errors(word_errors), .pin_status(pin_status)
    );

    sequencer #(.PINS(PINS)) control (
        .clk(clk), .rst_n(rst_n), .start(train_start), .budget(train_budget),
        .delay_wait(delay_wait), .tap_wait(tap_wait), .drain_cycles(drain_cycles),
        .read_latency(read_latency), .write_valid(write_valid), .tx_idle(tx_idle),
        .term_en_n(term_en_n), .read_open(read_open), .stage(stage), .stage_go(stage_go),
        .pattern(pattern), .pin(pin), .selected(selected), .passed(passed),
        .stage_done(stage_done), .stage_fail(stage_fail),
        .step_delay(step_delay), .step_tap(step_tap), .quiet(quiet),
        .delay_request(delay_request), .code_write(code_write), .rx_run(rx_run), .rx_hold(rx_hold),
        .rx_restart(rx_restart),
        .done(done), .timeout(timeout), .busy(busy), .cause(cause), .cycles(cycles),
        .retries(retries)
    );

    // The words stand in for des8to32's. The testbench marks a pin's words as
    // garbage from its stop to its restart, and phy's own gate drops them here too.
    trainer #(.PINS(PINS)) engine (
        .clk(clk), .rst_n(rst_n),
        .prbs_select(prbs_select), .level_words(level_words), .check_words(check_words),
        .search_span(search_span), .align_words(align_words), .ceiling(ceiling),
        .delay_override(delay_override), .tap_override(tap_override),
        .delay_reg(delay_reg), .tap_reg(tap_reg),
        .pin(pin), .stage(stage), .stage_go(stage_go), .quiet(quiet),
        .stage_done(stage_done), .stage_fail(stage_fail),
        .step_delay(step_delay), .step_tap(step_tap),
        .rx_words(rx_words), .rx_valid({PINS{rx_valid}} & ~rx_hold),
        .delay_code(train_delay), .tap_codes(train_taps),
        .bit_errors(train_bit_errors), .word_errors(train_word_errors), .pin_status(train_status)
    );

    for (genvar p = 0; p < PINS; p++) begin : lane
        pin_slice slice (
            .clk(clk), .rst_n(rst_n),
            .delay_override(delay_override[p]), .tap_override(tap_override[p]),
            .delay_reg(delay_reg[8*p +: 8]), .tap_reg(tap_reg[30*p +: 30]),
            .selected(selected[p]), .passed(passed[p]),
            .train_delay(train_delay), .train_taps(train_taps),
            .train_bit_errors(train_bit_errors), .train_word_errors(train_word_errors),
            .train_status(train_status),
            .code_write(code_write[p]), .delay_request(delay_request[p]),
            .delay_active(delay_active[8*p +: 8]), .tap_active(tap_active[30*p +: 30]),
            .sel(code_pins[204*p +: 192]), .coarse_pins(code_pins[204*p + 192 +: 4]),
            .fine_pins(code_pins[204*p + 196 +: 8]),
            .bit_errors(bit_errors[16*p +: 16]), .word_errors(word_errors[16*p +: 16]),
            .pin_status(pin_status[32*p +: 32])
        );

        assign codes[38*p +: 38] = {delay_active[8*p +: 8], tap_active[30*p +: 30]};
        assign delay_pins[12*p +: 12] = code_pins[204*p + 192 +: 12];
    end

endmodule
