// Encoder bench around the converter model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 1.5;
    localparam real COMMON = 0.85;
    localparam real LSB = 0.05;
    localparam int CODES = 8;
    localparam int FLIPS = 8;
    localparam int HOLD = 3;
    localparam int INTENDED = 1 + CODES * FLIPS;

    real vinp = COMMON;
    real vinn = COMMON;
    real refp = 0.95;
    real refn = 0.75;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] trim = 3'd0;
    logic [7:1] mask = 7'd0;
    logic [7:1] thermometer;
    logic [7:1] word;
    logic cko;
    logic [2:0] d;

    int checks = 0;
    int failures = 0;

    // Sampling clock, 200 MS/s
    always #(PERIOD / 2) clk = ~clk;

    flash_analog analog (
        .VINP(vinp), .VINN(vinn), .REFP(refp), .REFN(refn),
        .CLK(clk), .TRIM(trim), .T(thermometer), .CKO(cko)
    );

    // Inject a bubble
    assign word = thermometer ^ mask;

    encoder dut (.t(word), .cko(cko), .rst_n(rst_n), .d(d));

    // Ideal quantizer, thresholds at (k - 4) LSB
    function automatic int quantize(input real difference);
        int code = 0;
        for (int k = 1; k <= 7; k++)
            if (difference > (k - 4) * LSB)
                code++;
        return code;
    endfunction

    // Expected codes for the word of a code with bit flip inverted (0 for
    // none). Inverting bit code or code + 1 gives the neighbouring valid word,
    // whose code is exact. Inverting bit code - 1 or code + 2 leaves 101 at the
    // top of the ones, a word that code and code - 2 (or code + 2) could both
    // have made, so one code either way is accepted. The majority removes any
    // other lone bubble, so its code is exact.
    task automatic expected_range(input int code, input int flip, output int low, output int high);
        low = code;
        high = code;
        if (flip == 0)
            return;
        if (flip == code) begin
            low = code - 1;
            high = code - 1;
        end else if (flip == code + 1) begin
            low = code + 1;
            high = code + 1;
        end else if (flip == code - 1 || flip == code + 2) begin
            low = (code > 0) ? code - 1 : 0;
            high = (code < 7) ? code + 1 : 7;
        end
    endtask

    // Compare the registered code with the reference
    task automatic check_code(input int flip);
        int code, low, high;
        code = quantize(vinp - vinn);
        expected_range(code, flip, low, high);
        checks++;
        if ($isunknown(d) || int'(d) < low || int'(d) > high) begin
            failures++;
            if (low == high)
                $display("FAIL input %+.3f V, flip %0d, word %b, expected %0d, read %b",
                         vinp - vinn, flip, word, low, d);
            else
                $display("FAIL input %+.3f V, flip %0d, word %b, expected %0d to %0d, read %b",
                         vinp - vinn, flip, word, low, high, d);
        end
    endtask

    initial begin
        // Reset over two conversions
        $display("reset");
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #SETTLE;
        checks++;
        if (d !== 3'd0) begin
            failures++;
            $display("FAIL in reset, expected 000, read %b", d);
        end
        rst_n = 1'b1;

        // Every code centre with every single flip
        // Hold each input and mask for three conversions and check only the
        // last, so that a model latency of one or two conversions passes.
        for (int centre = 0; centre < CODES; centre++) begin
            for (int flip = 0; flip < FLIPS; flip++) begin
                vinp = COMMON + (centre - 3.5) * LSB / 2;
                vinn = COMMON - (centre - 3.5) * LSB / 2;
                mask = (flip == 0) ? 7'd0 : 7'd1 << (flip - 1);
                repeat (HOLD) @(posedge clk);
                #SETTLE;
                check_code(flip);
            end
            $display("code centre %+.3f V done, %0d failures so far", (centre - 3.5) * LSB, failures);
        end

        $display("checks made: %0d of %0d", checks, INTENDED);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(PERIOD * (HOLD * INTENDED + 20));
        $fatal(1, "logic bench did not finish in %0d conversions", HOLD * INTENDED + 20);
    end

endmodule
