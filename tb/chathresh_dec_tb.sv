// Self-checking testbench of the decoder against a shift-based model.
`timescale 1ns / 1ps

module chathresh_dec_tb;

    localparam real PERIOD = 100.0;  // 10 MHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [9:0]  code = '0;
    logic [3:0]  fine = 4'd8;
    logic [62:0] t;
    logic [3:0]  b;
    logic [3:0]  f;

    int failures = 0;
    int checks = 0;

    chathresh_dec dut (.clk, .rst_n, .pd, .code, .fine, .t, .b, .f);

    always #(PERIOD / 2) clk = ~clk;

    // MODEL
    localparam logic [70:0] RESET = {63'd0, 4'd0, 4'd8};

    function automatic logic [70:0] model(input logic [9:0] value, input logic [3:0] trim);
        logic [63:0] ones;
        ones = (64'd1 << value[9:4]) - 64'd1;
        return {ones[62:0], value[3:0], trim};
    endfunction

    task automatic expect_outputs(input logic [70:0] expected, input string what);
        checks++;
        if ({t, b, f} !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch %s at %0t ns: got %h, expected %h", what, $time, {t, b, f}, expected);
        end
    endtask

    // Set code and fine after the falling edge, check that the outputs hold
    // until the rising edge and follow the model after it.
    task automatic load(input logic [9:0] value, input logic [3:0] trim);
        logic [70:0] previous;
        @(negedge clk);
        previous = {t, b, f};
        code = value;
        fine = trim;
        #(PERIOD / 4);
        expect_outputs(previous, "hold");
        @(posedge clk);
        #1;
        expect_outputs(model(value, trim), $sformatf("code %0d fine %0d", value, trim));
    endtask

    // With pd high the register must keep both codes over every edge, and the
    // first edge after pd falls must take them.
    task automatic power_down(input logic [9:0] kept, input logic [3:0] kept_trim,
                              input logic [9:0] value, input logic [3:0] trim);
        load(kept, kept_trim);
        @(negedge clk);
        pd = 1'b1;
        code = value;
        fine = trim;
        repeat (3) begin
            @(posedge clk);
            #1;
            expect_outputs(model(kept, kept_trim),
                           $sformatf("code %0d fine %0d kept in power-down", kept, kept_trim));
        end
        @(negedge clk);
        pd = 1'b0;
        @(posedge clk);
        #1;
        expect_outputs(model(value, trim), $sformatf("code %0d fine %0d after power-down", value, trim));
    endtask

    initial begin
        // RESET
        #(PERIOD * 1.25);
        expect_outputs(RESET, "reset");
        rst_n = 1'b1;

        // EVERY CODE, FROM BELOW AND FROM ABOVE
        // The fine code steps once every 64 codes, so it differs from the
        // code's low bits and both registers are seen apart.
        for (int value = 0; value < 1024; value++) begin
            load(10'd0, 4'd15);
            load(10'(value), 4'(value >> 6));
            load(10'd1023, 4'd0);
            load(10'(value), 4'(value >> 6));
        end

        // EVERY FINE CODE, FROM BELOW AND FROM ABOVE
        for (int trim = 0; trim < 16; trim++) begin
            load(10'd184, 4'd0);
            load(10'd184, 4'(trim));
            load(10'd184, 4'd15);
            load(10'd184, 4'(trim));
        end

        // POWER-DOWN
        for (int value = 0; value < 1024; value += 73)
            power_down(10'(1023 - value), 4'(value), 10'(value), ~4'(value));

        // pd rising and falling while the clock is high
        load(10'd184, 4'd3);
        @(posedge clk);
        #(PERIOD / 8);
        pd = 1'b1;
        code = 10'd700;
        fine = 4'd12;
        @(negedge clk);
        #(PERIOD / 8);
        pd = 1'b0;
        @(posedge clk);
        #1;
        expect_outputs(model(10'd700, 4'd12), "pd pulse while the clock was high");

        // ASYNCHRONOUS RESET WITH THE CLOCK LOW
        @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        expect_outputs(RESET, "asynchronous reset");
        @(posedge clk);
        #1;
        expect_outputs(RESET, "reset held over an edge");

        // reset while powered down
        rst_n = 1'b1;
        load(10'd1023, 4'd7);
        @(negedge clk);
        pd = 1'b1;
        rst_n = 1'b0;
        #1;
        expect_outputs(RESET, "reset in power-down");
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        expect_outputs(RESET, "reset kept in power-down");

        if (checks != 4 * 1024 * 2 + 16 * 4 * 2 + 3 + 15 * 6 + 3 + 2 + 2) begin
            $display("only %0d checks ran", checks);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
