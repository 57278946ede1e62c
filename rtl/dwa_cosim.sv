// d_cosim wrapper: one input and one output vector
`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [8:0] inputs,
    output logic [9:0] outputs
);

    dwa core (
        .clk         (inputs[0]),
        .rst_n       (inputs[1]),
        .thermometer (inputs[8:2]),
        .select      (outputs[6:0]),
        .code        (outputs[9:7])
    );

endmodule
