// Modulator as ngspice's d_cosim sees it: one input vector {rst_n, div_clk}, one output vector, the modulus
// inverted because one inverter stands between each bridge and the divider's program input.
`timescale 1ps/1fs

module modulator_cosim (
    input  logic [1:0] pins_in,
    output logic [4:0] program_n
);

    logic [4:0] modulus;
    logic signed [3:0] step;

    sigma_delta modulator (
        .clk(pins_in[0]),
        .rst_n(pins_in[1]),
        .ratio_integer(5'd12),
        .ratio_fraction(24'd0),
        .dither_en(1'b0),
        .seed1(24'h4b3a21),
        .seed2(24'h9e0c57),
        .seed3(24'h21f6d3),
        .modulus(modulus),
        .step(step)
    );

    assign program_n = ~modulus;

endmodule
