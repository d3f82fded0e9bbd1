// Self-checking testbench of the decoder against a shift-based model.
`timescale 1ns / 1ps

module chathresh_dec_tb;

    localparam real PERIOD = 100.0;  // 10 MHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [9:0]  code = '0;
    logic [62:0] t;
    logic [3:0]  b;

    int failures = 0;
    int checks = 0;

    chathresh_dec dut (.clk, .rst_n, .pd, .code, .t, .b);

    always #(PERIOD / 2) clk = ~clk;

    // MODEL
    function automatic logic [66:0] model(input logic [9:0] value);
        logic [63:0] ones;
        ones = (64'd1 << value[9:4]) - 64'd1;
        return {ones[62:0], value[3:0]};
    endfunction

    task automatic expect_outputs(input logic [66:0] expected, input string what);
        checks++;
        if ({t, b} !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch %s at %0t ns: got %h, expected %h", what, $time, {t, b}, expected);
        end
    endtask

    // Set code after the falling edge, check that the outputs hold until the
    // rising edge and follow the model after it.
    task automatic load(input logic [9:0] value);
        logic [66:0] previous;
        @(negedge clk);
        previous = {t, b};
        code = value;
        #(PERIOD / 4);
        expect_outputs(previous, "hold");
        @(posedge clk);
        #1;
        expect_outputs(model(value), $sformatf("code %0d", value));
    endtask

    // With pd high the register must keep its code over every edge, and the
    // first edge after pd falls must take the code.
    task automatic power_down(input logic [9:0] kept, input logic [9:0] value);
        load(kept);
        @(negedge clk);
        pd = 1'b1;
        code = value;
        repeat (3) begin
            @(posedge clk);
            #1;
            expect_outputs(model(kept), $sformatf("code %0d kept in power-down", kept));
        end
        @(negedge clk);
        pd = 1'b0;
        @(posedge clk);
        #1;
        expect_outputs(model(value), $sformatf("code %0d after power-down", value));
    endtask

    initial begin
        // RESET
        #(PERIOD * 1.25);
        expect_outputs('0, "reset");
        rst_n = 1'b1;

        // EVERY CODE, FROM BELOW AND FROM ABOVE
        for (int value = 0; value < 1024; value++) begin
            load(10'd0);
            load(10'(value));
            load(10'd1023);
            load(10'(value));
        end

        // POWER-DOWN
        for (int value = 0; value < 1024; value += 73)
            power_down(10'(1023 - value), 10'(value));

        // pd rising and falling while the clock is high
        load(10'd184);
        @(posedge clk);
        #(PERIOD / 8);
        pd = 1'b1;
        code = 10'd700;
        @(negedge clk);
        #(PERIOD / 8);
        pd = 1'b0;
        @(posedge clk);
        #1;
        expect_outputs(model(10'd700), "pd pulse while the clock was high");

        // ASYNCHRONOUS RESET WITH THE CLOCK LOW
        @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        expect_outputs('0, "asynchronous reset");
        @(posedge clk);
        #1;
        expect_outputs('0, "reset held over an edge");

        // reset while powered down
        rst_n = 1'b1;
        load(10'd1023);
        @(negedge clk);
        pd = 1'b1;
        rst_n = 1'b0;
        #1;
        expect_outputs('0, "reset in power-down");
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        expect_outputs('0, "reset kept in power-down");

        if (checks != 4 * 1024 * 2 + 3 + 15 * 6 + 3 + 2 + 2) begin
            $display("only %0d checks ran", checks);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
