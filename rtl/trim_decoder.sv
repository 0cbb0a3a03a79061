// Trim word decoder

module trim_decoder (
    input  logic [6:0]  gain_trim,
    input  logic [6:0]  offset_trim,
    output logic [7:0]  sel_lo,
    output logic [7:0]  sel_lo_b,
    output logic [15:0] sel_hi,
    output logic [15:0] sel_hi_b,
    output logic [6:0]  trim_b
);

    logic [6:0] tap;

    // Map the two's complement gain code to tap index code + 64
    assign tap = {~gain_trim[6], gain_trim[5:0]};

    // Decode the two mux levels
    always_comb begin
        sel_lo = 8'd0;
        sel_hi = 16'd0;
        sel_lo[tap[2:0]] = 1'b1;
        sel_hi[tap[6:3]] = 1'b1;
    end

    assign sel_lo_b = ~sel_lo;
    assign sel_hi_b = ~sel_hi;

    // Complement the offset word
    assign trim_b = ~offset_trim;

endmodule
