// Flash converter real-number model

`timescale 1ps / 1fs

module flash_analog (
    input  real        VINP,
    input  real        VINN,
    input  real        REFP,
    input  real        REFN,
    input  logic       CLK,
    input  logic [2:0] TRIM,
    output logic [7:1] T,
    output logic       CKO
);

    localparam int SLICES = 7;
    localparam real OVERDRIVE_REF = 5e-3;

    // parameters from the block simulations, per trim code where the trim moves them
    real tau, hold_gain_error, hold_pedestal, latch_delay, cko_delay, references, memory_level;
    real offset [0:7][1:SLICES];
    real after_high [0:7][1:SLICES];
    real after_low [0:7][1:SLICES];
    real resolve [0:7];
    real regeneration [0:7];
    bit  measured [0:7];

    // track-and-hold state
    real held, vin_last, time_last;
    bit  tracking;

    // comparator state
    real previous;
    bit  converted;
    real low_time, fall_time;

    initial begin
        string path;
        T = '0;
        CKO = 1'b0;
        low_time = 0.0;
        fall_time = -1.0;
        converted = 1'b0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "flash_model: no +model_params=FILE");
        read_parameters(path);
        held = 0.0;
        vin_last = 0.0;
        time_last = 0.0;
        tracking = 1'b0;
    end

    task automatic read_parameters(input string path);
        int fd, code, k, fields;
        string line, name, rest;
        real value;
        bit seen_tau = 0, seen_gain = 0, seen_pedestal = 0, seen_latch = 0, seen_cko = 0;
        bit seen_references = 0, seen_level = 0;
        bit seen_threshold [0:7][1:SLICES];
        bit seen_high [0:7][1:SLICES];
        bit seen_low [0:7][1:SLICES];
        bit seen_resolve [0:7], seen_regeneration [0:7];

        for (int c = 0; c < 8; c++) begin
            measured[c] = 0;
            seen_resolve[c] = 0;
            seen_regeneration[c] = 0;
            for (int j = 1; j <= SLICES; j++) begin
                seen_threshold[c][j] = 0;
                seen_high[c][j] = 0;
                seen_low[c][j] = 0;
            end
        end

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "flash_model: cannot open %s", path);

        // read name = value lines
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s = %f %s", name, value, rest);
            if (fields != 2) $fatal(1, "flash_model: %s: cannot read '%s'", path, line);
            if (name == "tau_ns") begin
                tau = value * 1e3; seen_tau = 1;
            end else if (name == "hold_gain_error") begin
                hold_gain_error = value; seen_gain = 1;
            end else if (name == "hold_pedestal_mv") begin
                hold_pedestal = value * 1e-3; seen_pedestal = 1;
            end else if (name == "latch_delay_ns") begin
                latch_delay = value * 1e3; seen_latch = 1;
            end else if (name == "cko_delay_ns") begin
                cko_delay = value * 1e3; seen_cko = 1;
            end else if (name == "references_mv") begin
                references = value * 1e-3; seen_references = 1;
            end else if (name == "memory_level_mv") begin
                memory_level = value * 1e-3; seen_level = 1;
            end else if ($sscanf(name, "code%d.threshold%d_mv", code, k) == 2
                         && name == $sformatf("code%0d.threshold%0d_mv", code, k)) begin
                check_index(path, name, code, k);
                if (seen_threshold[code][k]) $fatal(1, "flash_model: %s: %s given twice", path, name);
                offset[code][k] = value * 1e-3;
                seen_threshold[code][k] = 1;
            end else if ($sscanf(name, "code%d.after_high%d_mv", code, k) == 2
                         && name == $sformatf("code%0d.after_high%0d_mv", code, k)) begin
                check_index(path, name, code, k);
                if (seen_high[code][k]) $fatal(1, "flash_model: %s: %s given twice", path, name);
                after_high[code][k] = value * 1e-3;
                seen_high[code][k] = 1;
            end else if ($sscanf(name, "code%d.after_low%d_mv", code, k) == 2
                         && name == $sformatf("code%0d.after_low%0d_mv", code, k)) begin
                check_index(path, name, code, k);
                if (seen_low[code][k]) $fatal(1, "flash_model: %s: %s given twice", path, name);
                after_low[code][k] = value * 1e-3;
                seen_low[code][k] = 1;
            end else if ($sscanf(name, "code%d.resolve_ns", code) == 1 && name == $sformatf("code%0d.resolve_ns", code)) begin
                check_index(path, name, code, 1);
                resolve[code] = value * 1e3;
                seen_resolve[code] = 1;
            end else if ($sscanf(name, "code%d.regeneration_ns", code) == 1 && name == $sformatf("code%0d.regeneration_ns", code)) begin
                check_index(path, name, code, 1);
                regeneration[code] = value * 1e3;
                seen_regeneration[code] = 1;
            end else begin
                $fatal(1, "flash_model: %s: unknown parameter %s", path, name);
            end
        end
        $fclose(fd);

        if (!(seen_tau && seen_gain && seen_pedestal && seen_latch && seen_cko && seen_references && seen_level))
            $fatal(1, "flash_model: %s lacks a track-and-hold, clock or reference figure", path);
        if (tau <= 0.0) $fatal(1, "flash_model: tau_ns must be positive");
        if (memory_level <= 0.0) $fatal(1, "flash_model: memory_level_mv must be positive");

        // a code is usable when every figure of it is there
        for (int c = 0; c < 8; c++) begin
            int count = 0;
            for (int j = 1; j <= SLICES; j++) count += seen_threshold[c][j] + seen_high[c][j] + seen_low[c][j];
            count += seen_resolve[c] + seen_regeneration[c];
            if (count == 3 * SLICES + 2) begin
                measured[c] = 1;
                // keep each comparator's offset from its ladder tap
                for (int j = 1; j <= SLICES; j++)
                    offset[c][j] = offset[c][j] - (j - 4) * references / 4.0;
            end else if (count != 0) begin
                $fatal(1, "flash_model: %s holds only part of trim code %0d", path, c);
            end
        end
    endtask

    task automatic check_index(input string path, input string name, input int code, input int k);
        if (code < 0 || code > 7 || k < 1 || k > SLICES)
            $fatal(1, "flash_model: %s: %s is out of range", path, name);
    endtask

    // part of a full-scale level, limited to one
    function real fraction(input real distance, input real full);
        if (full <= 0.0 || distance >= full)
            fraction = 1.0;
        else
            fraction = distance / full;
    endfunction

    // track the input with one time constant while CLK is high
    task advance;
        real now;
        now = $realtime;
        if (tracking)
            held = vin_last + (held - vin_last) * $exp(-(now - time_last) / tau);
        vin_last = VINP - VINN;
        time_last = now;
    endtask

    always @(VINP, VINN) advance();

    always @(posedge CLK) begin
        advance();
        tracking = 1'b1;
        if (fall_time >= 0.0) low_time = $realtime - fall_time;
        CKO <= #(cko_delay) 1'b1;
    end

    // sample, then resolve each comparator on its own threshold
    always @(negedge CLK) begin
        int code;
        real sampled;
        advance();
        tracking = 1'b0;
        fall_time = $realtime;
        CKO <= #(latch_delay) 1'b0;

        code = TRIM;
        if ($isunknown(TRIM)) $fatal(1, "flash_model: TRIM is unknown at %0t", $time);
        if (!measured[code]) $fatal(1, "flash_model: no parameters for trim code %0d", code);

        // the switches take a share of the signal as they open
        sampled = (1.0 + hold_gain_error) * held + hold_pedestal;

        for (int k = 1; k <= SLICES; k++) begin
            real threshold, shift, overdrive, resolve_time;
            bit decision;
            threshold = (k - 4) * (REFP - REFN) / 4.0 + offset[code][k];

            // the last sample moves the threshold, as far as a full-scale
            // level of its sign did in the block simulation
            shift = 0.0;
            if (converted && previous >= threshold)
                shift = after_high[code][k] * fraction(previous - threshold, memory_level - threshold);
            else if (converted)
                shift = after_low[code][k] * fraction(threshold - previous, memory_level + threshold);
            threshold = threshold + shift;
            overdrive = sampled - threshold;
            decision = overdrive > 0.0;

            // LE stays high for as long as CLK was low; a decision later than
            // that is lost, and the capture stage keeps the one before it
            if (overdrive == 0.0)
                resolve_time = 1e9;
            else
                resolve_time = resolve[code]
                             - regeneration[code] * $ln((overdrive < 0.0 ? -overdrive : overdrive) / OVERDRIVE_REF);
            if (resolve_time < 0.0) resolve_time = 0.0;
            if (low_time == 0.0 || resolve_time < low_time) begin
                T[k] <= #(latch_delay + resolve_time) decision;
            end
        end
        previous = sampled;
        converted = 1'b1;
    end

endmodule


module flash_model (
    input  real        VINP,
    input  real        VINN,
    input  real        REFP,
    input  real        REFN,
    input  real        VDDA,
    input  real        VDDD,
    input  real        VSS,
    input  logic       CLK,
    input  logic [2:0] TRIM,
    input  logic       RST_N,
    output logic [2:0] D
);

    logic [7:1] t;
    logic       cko;

    flash_analog analog (
        .VINP (VINP),
        .VINN (VINN),
        .REFP (REFP),
        .REFN (REFN),
        .CLK  (CLK),
        .TRIM (TRIM),
        .T    (t),
        .CKO  (cko)
    );

    encoder digital (
        .t     (t),
        .cko   (cko),
        .rst_n (RST_N),
        .d     (D)
    );

endmodule
