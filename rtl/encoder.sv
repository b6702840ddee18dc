// Thermometer to binary encoder

module encoder (
    input  logic [7:1] t,
    input  logic       cko,
    input  logic       rst_n,
    output logic [2:0] d
);

    logic [7:1] sampled;
    logic [8:0] extended;
    logic [7:1] corrected;
    logic [2:0] code;

    // Register the thermometer first
    // A decision can settle as late as LE falling, just before CKO rises, so
    // the thermometer is registered as it stands and encoded in the next period.
    always_ff @(posedge cko or negedge rst_n) begin
        if (!rst_n)
            sampled <= '0;
        else
            sampled <= t;
    end

    // Pad the ends with t[0] = 1 and t[8] = 0
    assign extended = {1'b0, sampled, 1'b1};

    // Remove single bubbles by a three-input majority
    always_comb begin
        for (int k = 1; k <= 7; k++)
            corrected[k] = (extended[k-1] & extended[k])
                         | (extended[k] & extended[k+1])
                         | (extended[k-1] & extended[k+1]);
    end

    // Count the ones instead of finding the top one, so that a bubble left
    // after correction moves the code by one step and never flips a high bit.
    always_comb begin
        code = 3'd0;
        for (int k = 1; k <= 7; k++)
            code = code + {2'b00, corrected[k]};
    end

    // Register the code
    always_ff @(posedge cko or negedge rst_n) begin
        if (!rst_n)
            d <= 3'd0;
        else
            d <= code;
    end

endmodule
