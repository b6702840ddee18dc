// Encoder reset bench

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 5.0;
    localparam int CASES = 4;
    localparam int INTENDED = 3 * CASES;

    // One encoder for each case, so that every case starts with D unknown
    logic [CASES-1:0] cko = '0;
    logic [CASES-1:0] rst_n = '1;
    logic [CASES-1:0] running = '0;
    logic [7*CASES-1:0] t;
    logic [3*CASES-1:0] d;

    int checks = 0;
    int unknown = 0;

    for (genvar i = 0; i < CASES; i++) begin : instance_case
        encoder dut (.t(t[7*i +: 7]), .cko(cko[i]), .rst_n(rst_n[i]), .d(d[3*i +: 3]));

        // Clock this case's encoder while it runs
        always #(PERIOD / 2)
            if (running[i])
                cko[i] = ~cko[i];
    end

    // Count the x and z bits of one case's output
    task automatic count_unknown(input int index, input string when);
        logic [2:0] value;
        int bits = 0;
        value = d[3*index +: 3];
        for (int b = 0; b < 3; b++)
            if ($isunknown(value[b]))
                bits++;
        checks++;
        unknown += bits;
        $display("  %s: d %b, %0d unknown bits", when, value, bits);
    endtask

    // Assert reset with CKO stopped, then release and give one CKO edge
    task automatic stopped(input int index, input logic [7:1] during);
        t[7*index +: 7] = during;
        #1.3 rst_n[index] = 1'b0;
        #1 count_unknown(index, "in reset");
        t[7*index +: 7] = 7'b0001111;
        #1 rst_n[index] = 1'b1;
        #1 cko[index] = 1'b1;
        #1 count_unknown(index, "after release and one edge");
        cko[index] = 1'b0;

        // show the first registered thermometer coming out encoded
        #1 cko[index] = 1'b1;
        #1 count_unknown(index, "after release and two edges");
        cko[index] = 1'b0;
    endtask

    // Assert reset between edges of a running CKO, release between edges
    task automatic clocked(input int index, input logic [7:1] during);
        t[7*index +: 7] = during;
        running[index] = 1'b1;
        repeat (2) @(posedge cko[index]);
        #1.3 rst_n[index] = 1'b0;
        repeat (3) @(posedge cko[index]);
        #1 count_unknown(index, "in reset, three edges on");
        t[7*index +: 7] = 7'b0011111;
        rst_n[index] = 1'b1;
        @(posedge cko[index]);
        #1 count_unknown(index, "after release and one edge");
        @(posedge cko[index]);
        #1 count_unknown(index, "after release and two edges");
        running[index] = 1'b0;
    endtask

    initial begin
        $display("CKO stopped, thermometer known in reset");
        stopped(0, 7'b0000111);
        $display("CKO stopped, thermometer unknown in reset");
        stopped(1, 7'bxxxxxxx);
        $display("CKO running, thermometer known in reset");
        clocked(2, 7'b0111111);
        $display("CKO running, thermometer floating in reset");
        clocked(3, 7'bzzzzzzz);

        $display("check points: %0d of %0d", checks, INTENDED);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #200;
        $fatal(1, "reset bench did not finish in 200 ns");
    end

endmodule
