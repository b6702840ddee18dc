// Encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    logic [7:1] t;
    logic       cko;
    logic       rst_n;
    logic [2:0] d;

    int passed = 0;
    int failed = 0;

    encoder dut (.t(t), .cko(cko), .rst_n(rst_n), .d(d));

    // Majority-corrected ones count, from the integer rule
    function automatic int reference(input logic [7:1] pattern);
        int level [0:8];
        int count;
        level[0] = 1;
        level[8] = 0;
        for (int k = 1; k <= 7; k++)
            level[k] = pattern[k];
        count = 0;
        for (int k = 1; k <= 7; k++)
            if (level[k-1] + level[k] + level[k+1] >= 2)
                count++;
        return count;
    endfunction

    task automatic check(input string what, input logic [2:0] expected);
        if (d === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s, t %b, expected %0d, read %b", what, t, expected, d);
        end
    endtask

    task automatic clock;
        #2 cko = 1;
        #2 cko = 0;
        #1;
    endtask

    initial begin
        t = 7'b0000000;
        cko = 0;
        rst_n = 1;

        // Hold reset while the clock runs on a full code
        $display("reset with the clock running");
        #1 rst_n = 0;
        #1 check("in reset", 3'd0);
        t = 7'b1111111;
        repeat (3) begin
            clock;
            check("in reset after a clock edge", 3'd0);
        end

        // Release reset between clock edges
        #1 rst_n = 1;
        #1 check("after reset release", 3'd0);

        // Apply every input pattern; its code shows after the second edge
        $display("all 128 input patterns");
        for (int pattern = 0; pattern < 128; pattern++) begin
            t = pattern[6:0];
            clock;
            clock;
            check("pattern", 3'(reference(t)));
            if (pattern % 32 == 31)
                $display("patterns up to %0d applied, %0d failed so far", pattern, failed);
        end

        // Assert reset with no clock edge
        $display("asynchronous reset from code 7");
        t = 7'b1111111;
        clock;
        clock;
        check("before reset", 3'd7);
        #1 rst_n = 0;
        #0.1 check("asynchronous reset", 3'd0);
        #1 rst_n = 1;
        #1 check("after second release", 3'd0);
        clock;
        check("first clock after second release", 3'd0);
        clock;
        check("second clock after second release", 3'd7);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "encoder testbench failed");
        $finish;
    end

endmodule
