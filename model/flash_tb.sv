// Flash converter model bench

`timescale 1ps / 1fs

module flash_tb;

    localparam real PERIOD = 5000.0;
    localparam real STEP = 20.0;
    localparam real VCM = 0.85;
    localparam real PI = 3.14159265358979;

    real vinp, vinn, refp, refn;
    real vdda = 1.2, vddd = 1.2, vss = 0.0;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic [2:0] trim;
    logic [2:0] d;

    string stimulus, record_path;
    int mode;
    int conversions, cycles, settle, trim_code, fd;
    real span, amplitude;
    real sampled [0:1];

    flash_model dut (
        .VINP (vinp), .VINN (vinn), .REFP (refp), .REFN (refn),
        .VDDA (vdda), .VDDD (vddd), .VSS (vss),
        .CLK (clk), .TRIM (trim), .RST_N (rst_n), .D (d)
    );

    // differential input at time t from the start of the record
    function real input_at(input real t);
        real position;
        int segment;
        position = t / (conversions * PERIOD);
        segment = $rtoi($floor(t / PERIOD + 0.5));
        if (mode == 0)
            input_at = -span + 2.0 * span * position;
        else if (mode == 3 && segment % 2 == 1)
            input_at = amplitude;
        else if (mode == 3)
            input_at = -span + 2.0 * span * position;
        else if (mode == 1)
            input_at = -0.175 + 0.05 * $floor(8.0 * position);
        else
            input_at = amplitude * $sin(2.0 * PI * cycles * t / (conversions * PERIOD) + 0.3);
    endfunction

    initial begin
        real start, t;

        // read the run
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "flash_tb: no +stimulus");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "flash_tb: no +record");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "flash_tb: no +conversions");
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
        if (!$value$plusargs("span=%f", span)) span = 0.21;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1;
        if (!$value$plusargs("refp=%f", refp)) refp = 0.95;
        if (!$value$plusargs("refn=%f", refn)) refn = 0.75;
        if (stimulus == "ramp") mode = 0;
        else if (stimulus == "staircase") mode = 1;
        else if (stimulus == "sine") mode = 2;
        else if (stimulus == "interleaved") mode = 3;
        else $fatal(1, "flash_tb: unknown stimulus %s", stimulus);
        trim = trim_code[2:0];
        settle = 8;
        fd = $fopen(record_path, "w");
        if (fd == 0) $fatal(1, "flash_tb: cannot write %s", record_path);
        $fwrite(fd, "# %s, trim code %0d: input at the sampling edge in V, then D\n", stimulus, trim_code);

        // hold the first level while the register leaves reset
        vinp = VCM + input_at(0.0) / 2.0;
        vinn = VCM - input_at(0.0) / 2.0;
        #(3.0 * PERIOD) rst_n = 1'b1;

        // move the input in small steps through the record and a few periods more
        // The steps fall halfway between sampling edges' time grid, so that
        // no input change races an edge.
        start = (settle + 0.5) * PERIOD;
        #(start - PERIOD / 2.0 + STEP / 2.0 - $realtime);
        while ($realtime < start + (conversions + 3) * PERIOD) begin
            t = $realtime - start;
            vinp = VCM + input_at(t < 0.0 ? 0.0 : t) / 2.0;
            vinn = VCM - input_at(t < 0.0 ? 0.0 : t) / 2.0;
            #(STEP);
        end
    end

    // clock: high is track
    always #(PERIOD / 2.0) clk = ~clk;

    // pair each sample with the code that the encoder shows two periods later
    int index = 0;
    initial begin
        #1;
        forever begin
            @(negedge clk);
            if ($realtime < (settle + 0.5) * PERIOD - 1.0) continue;
            if (index > 1)
                $fwrite(fd, "%.6f %b\n", sampled[0], d);
            if (index == conversions + 1) begin
                $fclose(fd);
                $finish;
            end
            sampled[0] = sampled[1];
            sampled[1] = vinp - vinn;
            index++;
        end
    end

endmodule
