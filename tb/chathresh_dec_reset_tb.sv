// Reset test of the decoder that counts unknown output bits and a wrong reset state.
`timescale 1ns / 1ps

module chathresh_dec_reset_tb;

    localparam real PERIOD = 100.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic [9:0]  code;
    logic [3:0]  fine;
    logic [62:0] t;
    logic [3:0]  b;
    logic [3:0]  f;

    int unknowns = 0;
    int samples = 0;

    chathresh_dec dut (.clk, .rst_n, .pd, .code, .fine, .t, .b, .f);

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample();
        logic [70:0] outputs;
        outputs = {t, b, f};
        samples++;
        for (int i = 0; i < 71; i++)
            if ($isunknown(outputs[i]))
                unknowns++;
    endtask

    // While rst_n is low, a bit away from its reset value counts as well,
    // because the threshold is then as undefined as with an unknown bit.
    localparam logic [70:0] RESET = {63'd0, 4'd0, 4'd8};

    task automatic sample_reset();
        logic [70:0] outputs;
        outputs = {t, b, f};
        samples++;
        for (int i = 0; i < 71; i++)
            if (outputs[i] !== RESET[i])
                unknowns++;
    endtask

    initial begin
        // Reset is asserted with the code and pd still unknown, so no clock
        // edge may let an unknown through while rst_n is low.
        code = 'x;
        fine = 'x;
        pd = 'x;
        rst_n = 1'b0;
        #1;
        sample_reset();
        repeat (3) begin
            @(posedge clk);
            #1;
            sample_reset();
        end

        // Release between edges with a known code, then count every cycle.
        @(negedge clk);
        code = 10'd0;
        fine = 4'd8;
        pd = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        sample_reset();
        for (int value = 0; value < 1024; value += 37) begin
            @(negedge clk);
            code = 10'(value);
            fine = 4'(value);
            @(posedge clk);
            #1;
            sample();
        end

        if (samples != 33) begin
            $display("only %0d samples ran", samples);
            unknowns += 71;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
