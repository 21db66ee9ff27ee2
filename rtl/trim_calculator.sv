// Pump trim and preset code from the two trim counts.
// With delta = count_high - count_low, the trim is clamp(8 + round(ln(target / delta) / ln 1.1), 0, 15) and the
// code is clamp(round(24 + 16 (384 - count_low) / delta), 20, 44). Neither needs a logarithm or a divider: the
// trim is the number of steps t (0 to 14) with target >= delta x 1.1^(t - 7.5), and the code is 20 plus the number
// of codes k (20 to 43) with 32 (384 - count_low) >= (2k - 47) delta. One step of each is tested a cycle.
`timescale 1ps/1fs

module trim_calculator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [7:0]  target,
    output logic        done,
    output logic        fail,
    output logic [3:0]  trim,
    output logic [5:0]  code
);

    localparam int STEPS = 24;

    typedef enum logic [1:0] {
        IDLE,
        SETUP,
        TEST
    } phase_t;

    phase_t phase;
    logic [4:0] index;
    logic signed [12:0] delta;
    logic signed [18:0] numerator;
    logic signed [18:0] threshold;
    logic [16:0] factor;
    logic [28:0] scaled_delta;
    logic [3:0] trim_count;
    logic [4:0] code_count;

    // 1.1^(t - 7.5) with 16 fraction bits
    always_comb begin
        case (index)
            5'd0:    factor = 17'd32065;
            5'd1:    factor = 17'd35272;
            5'd2:    factor = 17'd38799;
            5'd3:    factor = 17'd42679;
            5'd4:    factor = 17'd46947;
            5'd5:    factor = 17'd51641;
            5'd6:    factor = 17'd56806;
            5'd7:    factor = 17'd62486;
            5'd8:    factor = 17'd68735;
            5'd9:    factor = 17'd75608;
            5'd10:   factor = 17'd83169;
            5'd11:   factor = 17'd91486;
            5'd12:   factor = 17'd100635;
            5'd13:   factor = 17'd110698;
            5'd14:   factor = 17'd121768;
            default: factor = 17'h1ffff;
        endcase
    end

    assign scaled_delta = delta[11:0] * factor;

    logic trim_step;
    logic code_step;

    assign trim_step = index < 5'd15 && {5'd0, target, 16'd0} >= scaled_delta;
    assign code_step = numerator >= threshold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            delta <= '0;
            numerator <= '0;
            threshold <= '0;
            trim_count <= '0;
            code_count <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            trim <= 4'd8;
            code <= 6'd32;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    delta <= $signed({1'b0, count_high}) - $signed({1'b0, count_low});
                    numerator <= 19'(32 * (384 - $signed({1'b0, count_low})));
                    phase <= SETUP;
                end

                SETUP: begin
                    index <= '0;
                    trim_count <= '0;
                    code_count <= '0;
                    threshold <= 19'(-7 * delta);
                    fail <= delta <= 0;
                    if (delta <= 0) begin
                        done <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        phase <= TEST;
                    end
                end

                TEST: begin
                    trim_count <= trim_count + trim_step;
                    code_count <= code_count + code_step;
                    threshold <= 19'(threshold + 2 * delta);
                    index <= index + 1'b1;
                    if (index == STEPS - 1) begin
                        trim <= trim_count + trim_step;
                        code <= 6'd20 + code_count + code_step;
                        done <= 1'b1;
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
