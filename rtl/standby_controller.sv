// Finds and keeps the locked control code for standby, and works out the code to preset on wake.
// During each calibration the filter holds a preset code K with the loop open, and a short walk of the DAC tap
// around K finds the highest code R at which above (vctrl above code/64 VDD) is still high, so R - K is the
// comparator's offset in codes. At standby entry a six-step successive approximation finds the same highest
// code for the locked vctrl, and the sequencer commits it less the offset, with the temperature register, only
// while the loop is still locked. The wake code is the stored code plus the drift coefficient (LSB 1/256 code
// per degree) times the temperature change, rounded.
`timescale 1ps/1fs

module standby_controller (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              offset_start,
    input  logic              offset_walk,
    input  logic [5:0]        code,
    input  logic              above,
    input  logic              commit,
    input  logic              clear_valid,
    input  logic [7:0]        temperature,
    input  logic signed [7:0] drift,
    output logic              done,
    output logic              offset_done,
    output logic [5:0]        trial,
    output logic signed [2:0] offset,
    output logic              offset_limited,
    output logic [5:0]        stored_code,
    output logic [7:0]        stored_temperature,
    output logic              cal_valid,
    output logic [5:0]        wake_code,
    output logic              wake_in_window
);

    localparam logic [2:0] STEP_CYCLES = 3'd7;
    localparam logic [2:0] FIRST_SAMPLE = 3'd5;
    localparam logic signed [2:0] OFFSET_LIMIT = 3'sd3;
    localparam int WINDOW_LOW = 20;
    localparam int WINDOW_HIGH = 44;

    logic busy;
    logic [5:0] mask;
    logic [5:0] result;
    logic [5:0] decided;
    logic heard;
    logic high;
    logic [2:0] step_count;
    logic walking;
    logic rising;
    logic first_read;
    logic [5:0] base;
    logic signed [2:0] distance;
    logic signed [7:0] corrected;
    logic signed [8:0] temperature_change;
    logic signed [16:0] product;
    logic signed [16:0] adjust;
    logic signed [10:0] wake_sum;

    // A step reads above as high if any of its last three samples is. While the modulator is active (spread),
    // a down pulse in progress at the comparator's reference edge pulls vctrl down by up to half a code, and an
    // up pulse has not started yet, so the highest sample is the one nearest the filter's own voltage. The walk
    // reads the same way, so that noise in the comparator biases both searches alike.
    assign high = heard || above;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) heard <= 1'b0;
        else if (start || offset_start || step_count == STEP_CYCLES) heard <= 1'b0;
        else if ((busy || walking) && step_count >= FIRST_SAMPLE) heard <= heard || above;
    end

    // Successive approximation, and the offset walk. The walk starts at K and moves the tap one code a step, up
    // while above stays high or down while it stays low, so that the tap stays within three codes of vctrl,
    // because the DAC's preset switches leak into the filter when the tap is far from it.
    assign decided = high ? trial : (trial & ~mask);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            mask <= '0;
            trial <= 6'd32;
            result <= '0;
            step_count <= '0;
            walking <= 1'b0;
            rising <= 1'b0;
            first_read <= 1'b0;
            base <= 6'd32;
            distance <= '0;
            offset_done <= 1'b0;
            offset <= '0;
            offset_limited <= 1'b0;
        end else begin
            done <= 1'b0;
            offset_done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                walking <= 1'b0;
                mask <= 6'b100000;
                trial <= 6'b100000;
                step_count <= '0;
            end else if (offset_start) begin
                walking <= 1'b1;
                busy <= 1'b0;
                first_read <= 1'b1;
                base <= code;
                trial <= code;
                distance <= '0;
                step_count <= '0;
            end else if (busy) begin
                step_count <= step_count + 1'b1;
                if (step_count == STEP_CYCLES) begin
                    mask <= mask >> 1;
                    trial <= decided | (mask >> 1);
                    if (mask == 6'b000001) begin
                        result <= decided;
                        trial <= decided;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end else if (walking && !offset_walk) begin
                // The sequencer left the walk, for standby or a power-down: the old offset stays
                walking <= 1'b0;
                trial <= base;
            end else if (walking) begin
                step_count <= step_count + 1'b1;
                if (step_count == STEP_CYCLES) begin
                    first_read <= 1'b0;
                    if (first_read || rising == high) begin
                        if (first_read) rising <= high;
                        if ((high ? distance : -distance) == OFFSET_LIMIT) begin
                            // Offset beyond the walk: kept at the end of its range
                            walking <= 1'b0;
                            offset_done <= 1'b1;
                            offset <= distance;
                            offset_limited <= 1'b1;
                            trial <= base;
                        end else begin
                            distance <= high ? distance + 3'sd1 : distance - 3'sd1;
                            trial <= high ? trial + 6'd1 : trial - 6'd1;
                        end
                    end else begin
                        // above changed: R is the last high code
                        walking <= 1'b0;
                        offset_done <= 1'b1;
                        offset <= high ? distance : distance - 3'sd1;
                        offset_limited <= 1'b0;
                        trial <= base;
                    end
                end
            end
        end
    end

    // Stored code, less the offset
    assign corrected = $signed({2'b00, result}) - $signed({{5{offset[2]}}, offset});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored_code <= 6'd32;
            stored_temperature <= '0;
            cal_valid <= 1'b0;
        end else if (clear_valid) begin
            cal_valid <= 1'b0;
        end else if (commit) begin
            stored_code <= corrected < 0 ? 6'd0 : (corrected > 63 ? 6'd63 : corrected[5:0]);
            stored_temperature <= temperature;
            cal_valid <= 1'b1;
        end
    end

    // Wake code, two register stages
    assign temperature_change = $signed({1'b0, temperature}) - $signed({1'b0, stored_temperature});
    assign adjust = (product + 17'sd128) >>> 8;
    assign wake_sum = $signed({5'd0, stored_code}) + 11'(adjust);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product <= '0;
            wake_code <= 6'd32;
            wake_in_window <= 1'b0;
        end else begin
            product <= drift * temperature_change;
            wake_code <= wake_sum[5:0];
            wake_in_window <= wake_sum >= WINDOW_LOW && wake_sum <= WINDOW_HIGH;
        end
    end

endmodule
