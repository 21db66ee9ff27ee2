// Triangular down-spread offset on div_clk.
// A 13-bit phase runs through 8192 divider cycles, and the offset rises by 246 LSB of the 24-bit fraction a cycle
// over the first half and falls back over the second, so it peaks at 4096 x 246 LSB (0.0601 of the ratio). When
// the spread is stopped in lock, the offset falls back to zero at the same rate, to avoid a step in the ratio.
`timescale 1ps/1fs

module spread_profile (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    output logic [19:0] offset
);

    localparam logic [19:0] STEP = 20'd246;

    logic [12:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            offset <= '0;
        end else if (clear) begin
            phase <= '0;
            offset <= '0;
        end else if (run) begin
            phase <= phase + 1'b1;
            offset <= phase[12] ? offset - STEP : offset + STEP;
        end else if (phase != '0) begin
            // Return to zero: a phase on the rising half is mirrored onto the falling half (8192 - phase, the
            // same offset) and steps on from there.
            phase <= phase[12] ? phase + 1'b1 : 13'd1 - phase;
            offset <= offset - STEP;
        end
    end

endmodule
