// Reset test of the decoder that counts unknown output bits.
`timescale 1ns / 1ps

module chathresh_dec_reset_tb;

    localparam real PERIOD = 100.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic [9:0]  code;
    logic [62:0] t;
    logic [3:0]  b;

    int unknowns = 0;
    int samples = 0;

    chathresh_dec dut (.clk, .rst_n, .pd, .code, .t, .b);

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample();
        logic [66:0] outputs;
        outputs = {t, b};
        samples++;
        for (int i = 0; i < 67; i++)
            if ($isunknown(outputs[i]))
                unknowns++;
    endtask

    initial begin
        // Reset is asserted with the code and pd still unknown, so no clock
        // edge may let an unknown through while rst_n is low.
        code = 'x;
        pd = 'x;
        rst_n = 1'b0;
        #1;
        sample();
        repeat (3) begin
            @(posedge clk);
            #1;
            sample();
        end

        // Release between edges with a known code, then count every cycle.
        @(negedge clk);
        code = 10'd0;
        pd = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        sample();
        for (int value = 0; value < 1024; value += 37) begin
            @(negedge clk);
            code = 10'(value);
            @(posedge clk);
            #1;
            sample();
        end

        if (samples != 33) begin
            $display("only %0d samples ran", samples);
            unknowns += 67;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
