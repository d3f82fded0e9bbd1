// Threshold decoder, binary to thermometer, whose retiming register also holds the fine code.
`timescale 1ns / 1ps

module chathresh_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,    // power-down, high asserted
    input  logic [9:0]  code,
    input  logic [3:0]  fine,  // comparator trim, offset binary
    output logic [62:0] t,     // unary MSB segments
    output logic [3:0]  b,     // binary LSB segments
    output logic [3:0]  f      // comparator trim to the level shifters
);

    // DECODE
    logic [5:0]  msb;
    logic [62:0] thermometer;

    assign msb = code[9:4];

    for (genvar i = 0; i < 63; i++) begin : g_thermometer
        assign thermometer[i] = (msb > 6'(i));
    end

    // CLOCK GATE
    // The kit's latch-based gate stops the register clock in power-down, so
    // the code is kept and the flip-flops draw no clock power.
    logic gated_clk;

    sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(~pd));

    // RETIMING REGISTER
    // Reset puts the trim at mid-scale (fine 8), which leaves the threshold
    // where the coarse code sets it.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= '0;
            b <= '0;
            f <= 4'b1000;
        end else begin
            t <= thermometer;
            b <= code[3:0];
            f <= fine;
        end
    end

endmodule
