// Encoder with vector ports for d_cosim
`timescale 1ns / 1ps

module encoder_cosim (
    input  logic [8:0] pins,
    output logic [3:0] outs
);

    encoder core (
        .clk       (pins[8]),
        .rst_n     (pins[7]),
        .range_q   (pins[6]),
        .therm     (pins[5:0]),
        .code      (outs[2:0]),
        .range_flag(outs[3])
    );

endmodule
