// Counts divider edges over a window of reference cycles.
// The Gray-coded edge count from div_clk is synchronised and turned back into binary every cycle (edges), and a
// window snapshots it at its start and again after the requested number of cycles. The synchroniser's delay is
// the same at both ends, so the difference is the number of divider edges in the window, within one.
`timescale 1ps/1fs

module frequency_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    input  logic             start,
    input  logic [8:0]       cycles,
    output logic [WIDTH-1:0] edges,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] first;
    logic [8:0] remaining;
    logic busy;

    bit_sync #(.WIDTH(WIDTH)) gray_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .d(gray),
        .q(gray_sync)
    );

    always_comb begin
        binary[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray_sync[i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            first <= '0;
            remaining <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            edges <= binary;
            done <= 1'b0;
            if (start) begin
                first <= edges;
                remaining <= cycles;
                busy <= 1'b1;
            end else if (busy) begin
                remaining <= remaining - 1'b1;
                if (remaining == 9'd1) begin
                    count <= edges - first;
                    done <= 1'b1;
                    busy <= 1'b0;
                end
            end
        end
    end

endmodule
