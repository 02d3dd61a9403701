// Pin slice: held codes, code pins and status of one pin

`timescale 1ps/1ps

module pin_slice (
    input  logic         clk,
    input  logic         rst_n,

    // settings
    input  logic         delay_override,
    input  logic         tap_override,
    input  logic [7:0]   delay_reg,
    input  logic [29:0]  tap_reg,

    // trainer and sequencer
    input  logic         selected,
    input  logic         passed,
    input  logic [7:0]   train_delay,
    input  logic [29:0]  train_taps,
    input  logic [15:0]  train_bit_errors,
    input  logic [15:0]  train_word_errors,
    input  logic [31:0]  train_status,

    // delay-code change
    input  logic         code_write,
    output logic         delay_request,

    // codes and pins
    output logic [7:0]   delay_active,
    output logic [29:0]  tap_active,
    output logic [191:0] sel,
    output logic [3:0]   coarse_pins,
    output logic [7:0]   fine_pins,

    // status
    output logic [15:0]  bit_errors,
    output logic [15:0]  word_errors,
    output logic [31:0]  pin_status
);

    logic [7:0]  held_delay, wanted_delay, applied_delay;
    logic [29:0] held_taps;
    logic [15:0] held_bit_errors, held_word_errors;
    logic [31:0] held_status;
    logic        live, following, trained;

    // Follow the trainer while this pin is in training. The sequencer marks it
    // passed on the edge of the last copy, so the held values are its result.
    assign live = selected && !passed;

    // Codes without reset: they are shown only after a cycle of following the
    // trainer or once passed, so always after a load. They lag the trainer by
    // one cycle, so the sequencer writes a stepped delay code on the edge after
    // it takes the step.
    always_ff @(posedge clk)
        if (live) begin
            held_delay <= train_delay;
            held_taps  <= train_taps;
        end

    // Status, read through the registers at any time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            following        <= 1'b0;
            held_bit_errors  <= '0;
            held_word_errors <= '0;
            held_status      <= '0;
        end else begin
            following <= live;
            if (live) begin
                held_bit_errors  <= train_bit_errors;
                held_word_errors <= train_word_errors;
                held_status      <= train_status;
            end
        end
    end

    // Wanted codes: override bits first, then the trainer's codes while the pin
    // trains, the trained codes once passed, else the registers. The ladder's
    // code pins follow this mux directly.
    assign trained      = following || passed;
    assign wanted_delay = delay_override || !trained ? delay_reg : held_delay;
    assign tap_active   = tap_override || !trained ? tap_reg : held_taps;

    // Applied delay code, loaded only in the sequencer's stop. A delay pin that
    // changed while the read clock runs would cut a runt pulse into it, so every
    // new code waits here as a request. The reset code is the DELAY register's.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            applied_delay <= '0;
        else if (code_write)
            applied_delay <= wanted_delay;

    assign delay_request = wanted_delay != applied_delay;
    assign delay_active  = applied_delay;

    code_pins pins (
        .tap_codes  (tap_active),
        .coarse     (applied_delay[7:4]),
        .fine       (applied_delay[3:0]),
        .sel        (sel),
        .coarse_pins(coarse_pins),
        .fine_pins  (fine_pins)
    );

    // Status, one cycle behind the trainer while this pin trains
    assign bit_errors  = held_bit_errors;
    assign word_errors = held_word_errors;
    assign pin_status  = held_status;

endmodule
