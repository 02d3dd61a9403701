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

    logic [7:0]  held_delay;
    logic [29:0] held_taps;
    logic [15:0] held_bit_errors, held_word_errors;
    logic [31:0] held_status;
    logic        live;

    // Follow the trainer while this pin is in training. The sequencer marks it
    // passed on the edge of the last copy, so the held values are its result.
    assign live = selected && !passed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_delay       <= '0;
            held_taps        <= '0;
            held_bit_errors  <= '0;
            held_word_errors <= '0;
            held_status      <= '0;
        end else if (live) begin
            held_delay       <= train_delay;
            held_taps        <= train_taps;
            held_bit_errors  <= train_bit_errors;
            held_word_errors <= train_word_errors;
            held_status      <= train_status;
        end
    end

    // Codes: override bits first, then the trainer, the trained codes, the registers.
    // They are registered, so the code pins leave flops and change one cycle after
    // the trainer's step, which the sequencer's wait counts from.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay_active <= '0;
            tap_active   <= '0;
        end else begin
            if (delay_override)
                delay_active <= delay_reg;
            else if (live)
                delay_active <= train_delay;
            else if (passed)
                delay_active <= held_delay;
            else
                delay_active <= delay_reg;

            if (tap_override)
                tap_active <= tap_reg;
            else if (live)
                tap_active <= train_taps;
            else if (passed)
                tap_active <= held_taps;
            else
                tap_active <= tap_reg;
        end
    end

    code_pins pins (
        .tap_codes  (tap_active),
        .coarse     (delay_active[7:4]),
        .fine       (delay_active[3:0]),
        .sel        (sel),
        .coarse_pins(coarse_pins),
        .fine_pins  (fine_pins)
    );

    // Status, one cycle behind the trainer while this pin trains
    assign bit_errors  = held_bit_errors;
    assign word_errors = held_word_errors;
    assign pin_status  = held_status;

endmodule
