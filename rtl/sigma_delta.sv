// Third-order single-loop delta-sigma modulator for the divider ratio.
// The quantiser is a floor of the 24-bit fraction plus the filtered error, and the error is fed back through
// 3z^-1 - 3z^-2 + z^-3, so the noise transfer is (1 - z^-1)^3 and the output step lies between -3 and +4.
// The step is added to the integer part to give the divider's modulus for the next cycle. Error states start
// from a seed at reset or clear, so a fraction of exactly zero still moves the divider, and an LSB dither is
// available. The clear is synchronous, so that the flow times it as ordinary logic.
`timescale 1ps/1fs

module sigma_delta #(
    parameter int FRACTION_BITS = 24,
    parameter int INTEGER_BITS = 5
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      clear,
    input  logic [INTEGER_BITS-1:0]   ratio_integer,
    input  logic [FRACTION_BITS-1:0]  ratio_fraction,
    input  logic                      dither_en,
    input  logic [FRACTION_BITS-1:0]  seed1,
    input  logic [FRACTION_BITS-1:0]  seed2,
    input  logic [FRACTION_BITS-1:0]  seed3,
    output logic [INTEGER_BITS-1:0]   modulus,
    output logic signed [3:0]         step
);

    localparam int W = FRACTION_BITS + 4;

    logic [FRACTION_BITS-1:0] error1, error2, error3;
    logic [FRACTION_BITS-1:0] stored1, stored2, stored3;
    logic [INTEGER_BITS-1:0] integer_q;
    logic started;
    logic [15:0] lfsr;
    logic signed [W-1:0] sum;
    logic signed [3:0] step_next;
    logic [INTEGER_BITS:0] modulus_next;

    // The states are kept XORed with their seeds, so that every flop resets to a constant and a reset still
    // yields the seed. The kit has no flop that loads a variable value asynchronously. The seeds must be
    // static while the modulator runs.
    assign error1 = stored1 ^ seed1;
    assign error2 = stored2 ^ seed2;
    assign error3 = stored3 ^ seed3;

    // The step is added to the integer part after the flops, to keep that add out of the feedback path. Until
    // the first clock the modulus follows the integer part, as a load at reset would.
    assign modulus = started ? integer_q + {{(INTEGER_BITS - 4){step[3]}}, step} : ratio_integer;

    // Quantiser input: x + 3e1 - 3e2 + e3
    // The six terms are x, e3, e1, 2e1, ~e2 and ~2e2, whose two missing ones enter as the free low bits of two
    // carry vectors, and the dither as the carry in. Three carry-save levels and a prefix adder keep the path
    // from the error states back to them within one divider cycle.
    function automatic logic [2*W-1:0] full_add(input logic [W-1:0] x, input logic [W-1:0] y,
                                                input logic [W-1:0] z, input logic carry_low);
        logic [W-1:0] majority;
        majority = (x & y) | (x & z) | (y & z);
        return {majority[W-2:0], carry_low, x ^ y ^ z};
    endfunction

    function automatic logic [2*W-1:0] carry_save(input logic [FRACTION_BITS-1:0] x,
                                                  input logic [FRACTION_BITS-1:0] e1,
                                                  input logic [FRACTION_BITS-1:0] e2,
                                                  input logic [FRACTION_BITS-1:0] e3);
        logic [W-1:0] save1, carry1, save2, carry2, save3, carry3;
        {carry1, save1} = full_add(W'(x), W'(e3), W'(e1), 1'b1);
        {carry2, save2} = full_add(W'(e1) << 1, ~W'(e2), ~(W'(e2) << 1), 1'b1);
        {carry3, save3} = full_add(save1, carry1, save2, 1'b0);
        return full_add(save3, carry3, carry2, 1'b0);
    endfunction

    // Kogge-Stone sum of the two carry-save vectors. It is a function here, and not prefix_adder, so that the
    // d_cosim wrappers and the model's benches can build the modulator from this one file.
    function automatic logic [W-1:0] prefix_sum(input logic [W-1:0] x, input logic [W-1:0] y, input logic carry);
        logic [W-1:0] propagate, group_generate, group_propagate;
        propagate = x ^ y;
        group_generate = x & y;
        group_generate[0] = (x[0] & y[0]) | (propagate[0] & carry);
        group_propagate = propagate;
        for (int level = 0; level < $clog2(W); level++) begin
            group_generate = group_generate | (group_propagate & (group_generate << (1 << level)));
            group_propagate = group_propagate & ((group_propagate << (1 << level)) | ~({W{1'b1}} << (1 << level)));
        end
        return propagate ^ {group_generate[W-2:0], carry};
    endfunction

    logic [W-1:0] save, carry;

    assign {carry, save} = carry_save(ratio_fraction, error1, error2, error3);

    assign sum = $signed(prefix_sum(save, carry, dither_en & lfsr[0]));
    assign step_next = sum[W-1:FRACTION_BITS];
    assign modulus_next = {1'b0, ratio_integer} + {{(INTEGER_BITS - 3){step_next[3]}}, step_next};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored1 <= '0;
            stored2 <= '0;
            stored3 <= '0;
            lfsr <= 16'hace1;
            step <= '0;
            integer_q <= '0;
            started <= 1'b0;
        end else if (clear) begin
            stored1 <= '0;
            stored2 <= '0;
            stored3 <= '0;
            lfsr <= 16'hace1;
            step <= '0;
            integer_q <= '0;
            started <= 1'b0;
        end else begin
            stored1 <= sum[FRACTION_BITS-1:0] ^ seed1;
            stored2 <= error1 ^ seed2;
            stored3 <= error2 ^ seed3;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            step <= step_next;
            integer_q <= ratio_integer;
            started <= 1'b1;
        end
    end

`ifndef SYNTHESIS
    // Range checks
    always @(posedge clk) begin
        if (rst_n && !clear) begin
            assert (ratio_integer >= 10 && ratio_integer <= 14)
                else $error("ratio integer %0d outside 10 to 14", ratio_integer);
            assert (step_next >= -3 && step_next <= 4)
                else $error("modulator step %0d outside -3 to +4", step_next);
            assert (modulus_next >= 6 && modulus_next <= 31)
                else $error("modulus %0d outside 6 to 31", modulus_next);
        end
    end
`endif

endmodule
