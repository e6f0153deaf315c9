// beam_state for ngspice d_cosim, with one input and one output vector
`timescale 1ps / 1ps

// We keep one vector each way because vlnggen reorders separate ports. The first
// net of each d_cosim port list lands on index 0.
module beam_state_cosim (
    input  wire [0:9]  inputs,
    output wire [0:10] outputs
);

    beam_state state_register (
        .rst_n     (inputs[0]),
        .sclk      (inputs[1]),
        .sdi       (inputs[2]),
        .load      (inputs[3]),
        .strobe    (inputs[4]),
        .sel_state (inputs[5:8]),
        .sel_band  (inputs[9]),
        .code_a    (outputs[0:4]),
        .code_b    (outputs[5:9]),
        .band      (outputs[10])
    );

endmodule
