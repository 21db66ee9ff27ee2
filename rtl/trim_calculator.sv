// Pump trim and preset code from the counts with the pump's up side and then its down side held on.
// With delta = count_up - count_dn and R the ratio in steps of 1/256, the trim is the number of steps s (0 to 14)
// with 64 target R >= 3 delta F(s), F(s) = round(65536 x 1.1^(s - 7.5)), which aims the count difference at
// target x RATIO / 12. The code is the search's preset code plus the voltage that brings the sum of the counts to
// R / 4 (768 at a ratio of 12), clamped to 20 to 44. Neither needs a logarithm or a divider: one trim step and one
// code are tested a cycle, and either result that had to be clamped is flagged.
`timescale 1ps/1fs

module trim_calculator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count_up,
    input  logic [11:0] count_dn,
    input  logic [5:0]  preset_code,
    input  logic [7:0]  target,
    input  logic [11:0] ratio,
    output logic        done,
    output logic        fail,
    output logic [3:0]  trim,
    output logic [5:0]  code,
    output logic        trim_clamped,
    output logic        preset_clamped
);

    // Nominal (Iup + Idn) Rs at trim 8 in quarter DAC codes
    localparam int HOLD_SPAN = 66;

    localparam logic [4:0] LAST_TRIM_STEP = 5'd16;
    localparam logic [4:0] LAST_CODE_STEP = 5'd25;

    typedef enum logic [1:0] {
        IDLE,
        SETUP,
        TEST
    } phase_t;

    phase_t phase;
    logic [4:0] index;
    logic signed [12:0] delta;
    logic signed [23:0] numerator;
    logic signed [24:0] threshold;
    logic [18:0] factor;
    logic [19:0] scaled_target;
    logic [30:0] scaled_delta;
    logic [3:0] trim_count;
    logic [4:0] code_count;
    logic trim_low, trim_high, code_low, code_high;

    // 3 F(index - 1), three times 1.1^(index - 8.5) with 16 fraction bits
    always_comb begin
        case (index)
            5'd0:    factor = 19'd87450;
            5'd1:    factor = 19'd96195;
            5'd2:    factor = 19'd105816;
            5'd3:    factor = 19'd116397;
            5'd4:    factor = 19'd128037;
            5'd5:    factor = 19'd140841;
            5'd6:    factor = 19'd154923;
            5'd7:    factor = 19'd170418;
            5'd8:    factor = 19'd187458;
            5'd9:    factor = 19'd206205;
            5'd10:   factor = 19'd226824;
            5'd11:   factor = 19'd249507;
            5'd12:   factor = 19'd274458;
            5'd13:   factor = 19'd301905;
            5'd14:   factor = 19'd332094;
            5'd15:   factor = 19'd365304;
            5'd16:   factor = 19'd401835;
            default: factor = 19'h7ffff;
        endcase
    end

    assign scaled_delta = delta[11:0] * factor;

    logic trim_pass;
    logic code_pass;

    assign trim_pass = {5'd0, scaled_target, 6'd0} >= scaled_delta;
    assign code_pass = 25'(numerator) >= threshold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            delta <= '0;
            scaled_target <= '0;
            numerator <= '0;
            threshold <= '0;
            trim_count <= '0;
            code_count <= '0;
            trim_low <= 1'b0;
            trim_high <= 1'b0;
            code_low <= 1'b0;
            code_high <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            trim <= 4'd8;
            code <= 6'd32;
            trim_clamped <= 1'b0;
            preset_clamped <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    delta <= $signed({1'b0, count_up}) - $signed({1'b0, count_dn});
                    scaled_target <= target * ratio;
                    // 2 HOLD_SPAN (R - 4 sum) + 32 delta
                    numerator <= 24'(2 * HOLD_SPAN * ($signed({1'b0, ratio}) - 4 * $signed({2'b0, count_up})
                                                      - 4 * $signed({2'b0, count_dn}))
                                     + 32 * ($signed({1'b0, count_up}) - $signed({1'b0, count_dn})));
                    phase <= SETUP;
                end

                SETUP: begin
                    index <= '0;
                    trim_count <= '0;
                    code_count <= '0;
                    // (20 - P) x 64 delta, the threshold of the lowest code
                    threshold <= 25'((20 - $signed({1'b0, preset_code})) * 64 * delta);
                    fail <= delta <= 0;
                    if (delta <= 0) begin
                        done <= 1'b1;
                        trim_clamped <= 1'b0;
                        preset_clamped <= 1'b0;
                        phase <= IDLE;
                    end else begin
                        phase <= TEST;
                    end
                end

                // Trim steps s = index - 1 from -1 to 15, codes k = index + 20 from 20 to 45. The outer ones
                // only decide the clamps.
                TEST: begin
                    if (index == 5'd0) trim_low <= !trim_pass;
                    else if (index < LAST_TRIM_STEP) trim_count <= trim_count + trim_pass;
                    else if (index == LAST_TRIM_STEP) trim_high <= trim_pass;

                    if (index == 5'd0) code_low <= !code_pass;
                    else if (index < LAST_CODE_STEP) code_count <= code_count + code_pass;

                    threshold <= threshold + 25'(64 * delta);
                    index <= index + 1'b1;
                    if (index == LAST_CODE_STEP) begin
                        trim <= trim_count;
                        code <= 6'd20 + code_count;
                        trim_clamped <= trim_low || trim_high;
                        preset_clamped <= code_low || code_pass;
                        done <= 1'b1;
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
