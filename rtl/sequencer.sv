// Conversion sequencer

module sequencer (
    input  logic clk,
    input  logic reset,
    input  logic decision,
    output logic rst,
    output logic rst_b,
    output logic bitstream,
    output logic last_period
);

    logic reset_b;
    logic release_1;
    logic running;
    logic [6:0] period;

    assign reset_b = ~reset;

    // Release reset on a rising edge
    always_ff @(posedge clk or negedge reset_b) begin
        if (!reset_b) begin
            release_1 <= 1'b0;
            running <= 1'b0;
        end else begin
            release_1 <= 1'b1;
            running <= release_1;
        end
    end

    // Count periods of one conversion
    always_ff @(posedge clk or negedge running) begin
        if (!running) period <= 7'd0;
        else period <= period + 7'd1;
    end

    // Register the integrator reset so it never glitches
    // It is high in period 0 and while reset is held.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            rst <= 1'b1;
            rst_b <= 1'b0;
            last_period <= 1'b0;
        end else begin
            rst <= (period == 7'd127);
            rst_b <= (period != 7'd127);
            last_period <= (period == 7'd126);
        end
    end

    // Sample the decision mid-period
    // The DAC follows the comparator latch directly; this register feeds only the decimator and the pin.
    always_ff @(negedge clk or negedge running) begin
        if (!running) bitstream <= 1'b0;
        else bitstream <= decision;
    end

endmodule
