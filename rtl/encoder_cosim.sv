// Encoder co-simulation wrapper

`timescale 1ps / 1ps

// Pack the pins into one input and one output vector, because d_cosim orders
// separate ports by direction and reads each vector top bit first.
module encoder_cosim (
    input  logic [8:0] pins,
    output logic [2:0] code
);

    encoder core (
        .t     (pins[6:0]),
        .cko   (pins[7]),
        .rst_n (pins[8]),
        .d     (code)
    );

endmodule
