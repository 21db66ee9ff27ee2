// Lock and loss-of-lock detection on ref_clk while the loop is closed.
// up and dn are sampled on the falling reference edge, where a locked detector's pulses are long over, and pass a
// second falling-edge flop. Lock needs 256 clean samples in a row and four 64-cycle windows in a row whose divider
// edge count is within one of 64. Lock is lost on four wide samples in a row, a window two or more edges off, or a
// near-rail flag, which is the comparator's near_low or near_high on four reference edges in a row.
`timescale 1ps/1fs

module lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        up,
    input  logic        dn,
    input  logic [11:0] edges,
    input  logic        near_low,
    input  logic        near_high,
    output logic        lock,
    output logic        near_rail,
    output logic        wide
);

    localparam int CLEAN_SAMPLES = 256;
    localparam int WIDE_SAMPLES = 4;
    localparam int RAIL_SAMPLES = 4;
    localparam int WINDOWS = 4;

    logic up_sample, dn_sample;
    logic up_sync, dn_sync;
    logic [8:0] clean_count;
    logic [2:0] wide_count;
    logic [2:0] rail_count;
    logic [5:0] window_phase;
    logic [11:0] window_start;
    logic [11:0] window_edges;
    logic window_end;
    logic window_good;
    logic [2:0] good_windows;
    logic lose;

    // Falling-edge samples
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sample <= 1'b0;
            dn_sample <= 1'b0;
            up_sync <= 1'b0;
            dn_sync <= 1'b0;
        end else begin
            up_sample <= up;
            dn_sample <= dn;
            up_sync <= up_sample;
            dn_sync <= dn_sample;
        end
    end

    assign wide = up_sync | dn_sync;
    assign near_rail = rail_count == RAIL_SAMPLES;

    // Windows of 64 cycles
    assign window_end = window_phase == 6'd63;
    assign window_edges = edges - window_start;
    assign window_good = window_edges >= 12'd63 && window_edges <= 12'd65;

    assign lose = (wide && wide_count == WIDE_SAMPLES - 1) || (window_end && !window_good) || near_rail;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_count <= '0;
            wide_count <= '0;
            rail_count <= '0;
            window_phase <= '0;
            window_start <= '0;
            good_windows <= '0;
            lock <= 1'b0;
        end else if (!enable) begin
            clean_count <= '0;
            wide_count <= '0;
            rail_count <= '0;
            window_phase <= '0;
            window_start <= edges;
            good_windows <= '0;
            lock <= 1'b0;
        end else begin
            if (wide) begin
                clean_count <= '0;
                if (wide_count != WIDE_SAMPLES) wide_count <= wide_count + 1'b1;
            end else begin
                wide_count <= '0;
                if (clean_count != CLEAN_SAMPLES) clean_count <= clean_count + 1'b1;
            end

            if (!(near_low || near_high)) rail_count <= '0;
            else if (rail_count != RAIL_SAMPLES) rail_count <= rail_count + 1'b1;

            window_phase <= window_phase + 1'b1;
            if (window_end) begin
                window_start <= edges;
                if (!window_good) good_windows <= '0;
                else if (good_windows != WINDOWS) good_windows <= good_windows + 1'b1;
            end

            if (lose)
                lock <= 1'b0;
            else if (clean_count == CLEAN_SAMPLES && good_windows == WINDOWS)
                lock <= 1'b1;
        end
    end

endmodule
