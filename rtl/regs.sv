// Training and code registers

`timescale 1ps/1ps

module regs #(
    parameter int PINS = 8
) (
    input  logic               clk,
    input  logic               rst_n,

    // register bus
    input  logic [7:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    input  logic               reg_we,
    output logic [31:0]        reg_rdata,

    // global settings
    output logic               train_start,
    output logic [1:0]         prbs_select,
    output logic [23:0]        train_budget,
    output logic [7:0]         delay_wait,
    output logic [7:0]         tap_wait,
    output logic [7:0]         read_latency,
    output logic [7:0]         drain_cycles,
    output logic [3:0]         level_words,
    output logic [3:0]         check_words,
    output logic [7:0]         search_span,
    output logic [7:0]         align_words,

    // per pin settings
    output logic [PINS-1:0]    delay_override,
    output logic [PINS-1:0]    tap_override,
    output logic [8*PINS-1:0]  delay_reg,
    output logic [30*PINS-1:0] tap_reg,
    output logic [8*PINS-1:0]  ceiling,

    // status
    input  logic               done,
    input  logic               timeout,
    input  logic               busy,
    input  logic [2:0]         cause,
    input  logic [2:0]         stage,
    input  logic [23:0]        cycles,
    input  logic [7:0]         retries,
    input  logic [3:0]         train_pin,
    input  logic [8*PINS-1:0]  delay_active,
    input  logic [30*PINS-1:0] tap_active,
    input  logic [16*PINS-1:0] bit_errors,
    input  logic [16*PINS-1:0] word_errors,
    input  logic [32*PINS-1:0] pin_status
);

    localparam logic [7:0] CONTROL      = 8'h00;
    localparam logic [7:0] PRBS_SELECT  = 8'h01;
    localparam logic [7:0] TRAIN_BUDGET = 8'h02;
    localparam logic [7:0] DELAY_WAIT   = 8'h03;
    localparam logic [7:0] TAP_WAIT     = 8'h04;
    localparam logic [7:0] READ_LATENCY = 8'h05;
    localparam logic [7:0] DRAIN_CYCLES = 8'h06;
    localparam logic [7:0] LEVEL_WORDS  = 8'h07;
    localparam logic [7:0] CHECK_WORDS  = 8'h08;
    localparam logic [7:0] SEARCH_SPAN  = 8'h09;
    localparam logic [7:0] ALIGN_WORDS  = 8'h0a;
    localparam logic [7:0] STATUS       = 8'h10;
    localparam logic [7:0] CYCLES       = 8'h11;
    localparam logic [7:0] RETRIES      = 8'h12;
    localparam logic [7:0] PIN_BASE     = 8'h40;

    // Reset codes: mid thresholds of the typical ladder, shortest delay
    localparam logic [4:0] LOWER_RESET   = 5'd19;
    localparam logic [4:0] UPPER_RESET   = 5'd16;
    localparam logic [7:0] CEILING_RESET = 8'd102;

    // Twelve pins at most fit the 8-bit address
    logic        pin_hit;
    logic [3:0]  pin;
    logic [3:0]  field;
    logic [31:0] read_value;
    logic [31:0] pin_value [PINS];

    assign pin_hit = reg_addr >= PIN_BASE && {1'b0, reg_addr} < {1'b0, PIN_BASE} + 9'(16 * PINS);
    assign pin     = 4'((reg_addr - PIN_BASE) >> 4);
    assign field   = reg_addr[3:0];

    // Take the bus into registers first, so a write reaches its register one core
    // cycle later and the decode to every pin starts at a flop
    logic        write_enable, write_hit;
    logic [7:0]  write_address;
    logic [31:0] write_data;
    logic [3:0]  write_pin, write_field;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            write_enable <= 1'b0;
        else
            write_enable <= reg_we;

    always_ff @(posedge clk) begin
        write_address <= reg_addr;
        write_data    <= reg_wdata;
    end

    assign write_hit   = write_address >= PIN_BASE
                      && {1'b0, write_address} < {1'b0, PIN_BASE} + 9'(16 * PINS);
    assign write_pin   = 4'((write_address - PIN_BASE) >> 4);
    assign write_field = write_address[3:0];

    // Write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_start    <= 1'b0;
            prbs_select    <= 2'd1;
            train_budget   <= 24'(100000 * PINS);
            delay_wait     <= 8'd16;
            tap_wait       <= 8'd40;
            read_latency   <= 8'd4;
            drain_cycles   <= 8'd2;
            level_words    <= 4'd4;
            check_words    <= 4'd4;
            search_span    <= 8'd96;
            align_words    <= 8'd64;
            delay_override <= '0;
            tap_override   <= '0;
            delay_reg      <= '0;
            for (int p = 0; p < PINS; p++) begin
                tap_reg[30*p +: 30] <= {UPPER_RESET, LOWER_RESET, UPPER_RESET,
                                        LOWER_RESET, UPPER_RESET, LOWER_RESET};
                ceiling[8*p +: 8]   <= CEILING_RESET;
            end
        end else begin
            train_start <= write_enable && write_address == CONTROL && write_data[0];
            if (write_enable && !write_hit)
                case (write_address)
                    PRBS_SELECT:  prbs_select  <= write_data[1:0];
                    TRAIN_BUDGET: train_budget <= write_data[23:0];
                    DELAY_WAIT:   delay_wait   <= write_data[7:0];
                    TAP_WAIT:     tap_wait     <= write_data[7:0];
                    READ_LATENCY: read_latency <= write_data[7:0];
                    DRAIN_CYCLES: drain_cycles <= write_data[7:0];
                    LEVEL_WORDS:  level_words  <= write_data[3:0];
                    CHECK_WORDS:  check_words  <= write_data[3:0];
                    SEARCH_SPAN:  search_span  <= write_data[7:0];
                    ALIGN_WORDS:  align_words  <= write_data[7:0];
                    default: ;
                endcase
            if (write_enable && write_hit)
                case (write_field)
                    4'd0: begin
                        delay_override[write_pin] <= write_data[0];
                        tap_override[write_pin]   <= write_data[1];
                    end
                    4'd1: delay_reg[8*write_pin +: 8] <= write_data[7:0];
                    4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7:
                        tap_reg[30*write_pin + 5*(write_field - 4'd2) +: 5] <= write_data[4:0];
                    4'd8: ceiling[8*write_pin +: 8] <= write_data[7:0];
                    default: ;
                endcase
        end
    end

    // Select each pin's field with constant bit offsets, then the pin, to keep
    // address arithmetic out of the read path
    always_comb
        for (int p = 0; p < PINS; p++) begin
            case (field)
                4'd0:    pin_value[p] = {30'd0, tap_override[p], delay_override[p]};
                4'd1:    pin_value[p] = {24'd0, delay_active[8*p +: 8]};
                4'd8:    pin_value[p] = {24'd0, ceiling[8*p +: 8]};
                4'd9:    pin_value[p] = {16'd0, bit_errors[16*p +: 16]};
                4'd10:   pin_value[p] = {16'd0, word_errors[16*p +: 16]};
                4'd11:   pin_value[p] = pin_status[32*p +: 32];
                default: pin_value[p] = '0;
            endcase
            for (int r = 0; r < 6; r++)
                if (field == 4'(2 + r))
                    pin_value[p] = {27'd0, tap_active[30*p + 5*r +: 5]};
        end

    // Select the read value
    always_comb begin
        read_value = '0;
        if (pin_hit)
            read_value = pin_value[pin];
        else
            case (reg_addr)
                PRBS_SELECT:  read_value = {30'd0, prbs_select};
                TRAIN_BUDGET: read_value = {8'd0, train_budget};
                DELAY_WAIT:   read_value = {24'd0, delay_wait};
                TAP_WAIT:     read_value = {24'd0, tap_wait};
                READ_LATENCY: read_value = {24'd0, read_latency};
                DRAIN_CYCLES: read_value = {24'd0, drain_cycles};
                LEVEL_WORDS:  read_value = {28'd0, level_words};
                CHECK_WORDS:  read_value = {28'd0, check_words};
                SEARCH_SPAN:  read_value = {24'd0, search_span};
                ALIGN_WORDS:  read_value = {24'd0, align_words};
                STATUS:       read_value = {16'd0, train_pin, 1'b0, stage, 1'b0, cause, 1'b0, busy, timeout, done};
                CYCLES:       read_value = {8'd0, cycles};
                RETRIES:      read_value = {24'd0, retries};
                default: ;
            endcase
    end

    // Register it, so the value comes one core cycle after the address
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;

endmodule
