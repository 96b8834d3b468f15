// pavpierce_seq for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one vector each way, most significant bit first on the d_cosim line.
module seq_cosim (
    input  logic [2:0] pins_in,
    output logic [2:0] pins_out
);

    pavpierce_seq sequencer (
        .clk(pins_in[2]),
        .rst_n(pins_in[1]),
        .run(pins_in[0]),
        .bias_en(pins_out[2]),
        .osc_en(pins_out[1]),
        .ready(pins_out[0])
    );

endmodule
