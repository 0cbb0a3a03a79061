// Trim decoder netlist check
`timescale 1ns / 1ps

module trim_decoder_tb;

    logic [6:0] gain_trim;
    logic [6:0] offset_trim;
    wire [7:0] sel_lo, sel_lo_b;
    wire [15:0] sel_hi, sel_hi_b;
    wire [6:0] trim_b;
    integer code, tap, failures;

    trim_decoder dut (
        .gain_trim(gain_trim), .offset_trim(offset_trim), .sel_lo(sel_lo), .sel_lo_b(sel_lo_b),
        .sel_hi(sel_hi), .sel_hi_b(sel_hi_b), .trim_b(trim_b)
    );

    initial begin
        failures = 0;

        // Walk every gain code, the tap index being the code plus 64
        offset_trim = 7'd0;
        for (code = -64; code < 64; code = code + 1) begin
            gain_trim = code[6:0];
            tap = code + 64;
            #10;
            if (sel_lo !== (8'd1 << (tap % 8)) || sel_hi !== (16'd1 << (tap / 8))
                || sel_lo_b !== ~sel_lo || sel_hi_b !== ~sel_hi) begin
                $display("gain code %0d: sel_lo %b sel_hi %b sel_lo_b %b sel_hi_b %b",
                         code, sel_lo, sel_hi, sel_lo_b, sel_hi_b);
                failures = failures + 1;
            end
        end

        // Walk every offset code
        gain_trim = 7'd0;
        for (code = -64; code < 64; code = code + 1) begin
            offset_trim = code[6:0];
            #10;
            if (trim_b !== ~offset_trim) begin
                $display("offset code %0d: trim_b %b", code, trim_b);
                failures = failures + 1;
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
