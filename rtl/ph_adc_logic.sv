// ph_adc logic

module ph_adc_logic (
    input  logic        clk,
    input  logic        reset,
    input  logic        decision,
    input  logic [6:0]  gain_trim,
    input  logic [6:0]  offset_trim,
    output logic        rst,
    output logic        rst_b,
    output logic        bitstream,
    output logic        last_period,
    output logic [7:0]  sel_lo,
    output logic [7:0]  sel_lo_b,
    output logic [15:0] sel_hi,
    output logic [15:0] sel_hi_b,
    output logic [6:0]  trim_b
);

    sequencer sequencer (
        .clk, .reset, .decision, .rst, .rst_b, .bitstream, .last_period
    );

    trim_decoder trim_decoder (
        .gain_trim, .offset_trim, .sel_lo, .sel_lo_b, .sel_hi, .sel_hi_b, .trim_b
    );

endmodule
