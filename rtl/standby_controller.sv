// Finds and keeps the locked control code for standby, and works out the code to preset on wake.
// At standby entry a six-step successive approximation drives the DAC code and reads the comparator's above
// (vctrl above code/64 VDD) eight cycles after each step. The sequencer commits the result only while the loop is
// still locked, together with the temperature register, and that sets cal_valid. The wake code is the stored
// code plus the drift coefficient (LSB 1/256 code per degree) times the temperature change, rounded.
`timescale 1ps/1fs

module standby_controller (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              above,
    input  logic              commit,
    input  logic              clear_valid,
    input  logic [7:0]        temperature,
    input  logic signed [7:0] drift,
    output logic              done,
    output logic [5:0]        trial,
    output logic [5:0]        stored_code,
    output logic [7:0]        stored_temperature,
    output logic              cal_valid,
    output logic [5:0]        wake_code,
    output logic              wake_in_window
);

    localparam logic [2:0] STEP_CYCLES = 3'd7;
    localparam int WINDOW_LOW = 20;
    localparam int WINDOW_HIGH = 44;

    logic busy;
    logic [5:0] mask;
    logic [5:0] result;
    logic [5:0] decided;
    logic [2:0] step_count;
    logic signed [8:0] temperature_change;
    logic signed [16:0] product;
    logic signed [16:0] adjust;
    logic signed [10:0] wake_sum;

    // Successive approximation
    assign decided = above ? trial : (trial & ~mask);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            mask <= '0;
            trial <= 6'd32;
            result <= '0;
            step_count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                mask <= 6'b100000;
                trial <= 6'b100000;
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
            end
        end
    end

    // Stored code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored_code <= 6'd32;
            stored_temperature <= '0;
            cal_valid <= 1'b0;
        end else if (clear_valid) begin
            cal_valid <= 1'b0;
        end else if (commit) begin
            stored_code <= result;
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
