// Third-order single-loop delta-sigma modulator for the divider ratio.
// The quantiser is a floor of the 24-bit fraction plus the filtered error, and the error is fed back through
// 3z^-1 - 3z^-2 + z^-3, so the noise transfer is (1 - z^-1)^3 and the output step lies between -3 and +4.
// The step is added to the integer part to give the divider's modulus for the next cycle. Error states load
// from a seed at reset, so a fraction of exactly zero still moves the divider, and an LSB dither is available.
`timescale 1ps/1fs

module sigma_delta #(
    parameter int FRACTION_BITS = 24,
    parameter int INTEGER_BITS = 5
) (
    input  logic                      clk,
    input  logic                      rst_n,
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
    logic [15:0] lfsr;
    logic signed [W-1:0] sum;
    logic signed [3:0] step_next;
    logic [INTEGER_BITS:0] modulus_next;

    // Quantiser input: x + 3e1 - 3e2 + e3
    always_comb begin
        sum = $signed({4'b0, ratio_fraction})
            + $signed({4'b0, FRACTION_BITS'(dither_en & lfsr[0])})
            + 3 * $signed({4'b0, error1})
            - 3 * $signed({4'b0, error2})
            + $signed({4'b0, error3});
        step_next = sum[W-1:FRACTION_BITS];
        modulus_next = {1'b0, ratio_integer} + {{(INTEGER_BITS - 3){step_next[3]}}, step_next};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error1 <= seed1;
            error2 <= seed2;
            error3 <= seed3;
            lfsr <= 16'hace1;
            step <= '0;
            modulus <= ratio_integer;
        end else begin
            error1 <= sum[FRACTION_BITS-1:0];
            error2 <= error1;
            error3 <= error2;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            step <= step_next;
            modulus <= modulus_next[INTEGER_BITS-1:0];
        end
    end

`ifndef SYNTHESIS
    // Range checks
    always @(posedge clk) begin
        if (rst_n) begin
            assert (ratio_integer >= 11 && ratio_integer <= 12)
                else $error("ratio integer %0d outside 11 to 12", ratio_integer);
            assert (step_next >= -3 && step_next <= 4)
                else $error("modulator step %0d outside -3 to +4", step_next);
            assert (modulus_next >= 8 && modulus_next <= 16)
                else $error("modulus %0d outside 8 to 16", modulus_next);
        end
    end
`endif

endmodule
