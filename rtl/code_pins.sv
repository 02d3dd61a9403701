// Ladder and delay code pins

`timescale 1ps/1ps

module code_pins (
    input  logic [29:0]  tap_codes,
    input  logic [3:0]   coarse,
    input  logic [3:0]   fine,
    output logic [191:0] sel,
    output logic [3:0]   coarse_pins,
    output logic [7:0]   fine_pins
);

    // Decode each selector, sel{r}_{c} at bit 32r + c. The lower group drives
    // NMOS switches (one pin high), the upper group PMOS switches (one pin low).
    for (genvar r = 0; r < 6; r++) begin : selector
        for (genvar c = 0; c < 32; c++) begin : tap
            if (r % 2 == 0)
                assign sel[32*r + c] = tap_codes[5*r +: 5] == 5'(c);
            else
                assign sel[32*r + c] = tap_codes[5*r +: 5] != 5'(c);
        end
    end

    // Delay code, fine as a thermometer of up to eight steps
    always_comb begin
        coarse_pins = coarse;
        for (int i = 0; i < 8; i++)
            fine_pins[i] = 4'(i) < fine;
    end

endmodule
