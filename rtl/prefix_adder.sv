// Kogge-Stone adder, for the sums that must settle within one div_clk period
`timescale 1ps/1fs

module prefix_adder #(
    parameter int WIDTH = 28
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    localparam int LEVELS = $clog2(WIDTH);
    localparam logic [WIDTH-1:0] ONES = '1;

    // A function, so that the simulator evaluates the tree once for each change of its inputs
    function automatic logic [WIDTH-1:0] add(input logic [WIDTH-1:0] x, input logic [WIDTH-1:0] y,
                                             input logic carry);
        logic [WIDTH-1:0] propagate, group_generate, group_propagate;
        propagate = x ^ y;

        // Bit 0 takes the carry in, so each group generate is the carry out of its bits
        group_generate = x & y;
        group_generate[0] = (x[0] & y[0]) | (propagate[0] & carry);
        group_propagate = propagate;
        for (int level = 0; level < LEVELS; level++) begin
            group_generate = group_generate | (group_propagate & (group_generate << (1 << level)));
            group_propagate = group_propagate & ((group_propagate << (1 << level)) | ~(ONES << (1 << level)));
        end
        return propagate ^ {group_generate[WIDTH-2:0], carry};
    endfunction

    assign sum = add(a, b, carry_in);

endmodule
