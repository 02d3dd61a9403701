// Pin direction and read turnaround

`timescale 1ps/1ps

module direction (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write_valid,
    input  logic [7:0] drain_cycles,
    input  logic [7:0] read_latency,
    output logic       tx_idle,
    output logic       term_en_n,
    output logic       read_open
);

    logic [8:0] idle_cycles, idle_next;
    logic [8:0] drain, open_at;

    // Send trit 2 unless a write word is valid. The write path's own registers are held
    // in reset, so the reset net stays out of this term and of the write data's timing.
    assign tx_idle = !write_valid;

    // Count edges since the last write word, saturating
    assign drain   = (drain_cycles == 8'd0) ? 9'd1 : {1'b0, drain_cycles};
    assign open_at = drain + {1'b0, read_latency};
    assign idle_next = write_valid ? 9'd0
                     : (idle_cycles == 9'h1ff) ? idle_cycles : idle_cycles + 9'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idle_cycles <= '0;
            term_en_n   <= 1'b1;
            read_open   <= 1'b0;
        end else begin
            idle_cycles <= idle_next;
            term_en_n   <= write_valid || idle_next < drain;
            read_open   <= !write_valid && idle_next == open_at;
        end
    end

endmodule
