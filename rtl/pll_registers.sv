// Register block on ref_clk: writes take effect on the clock edge, reads return one cycle after the address
`timescale 1ps/1fs

module pll_registers (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        addr,
    input  logic [31:0]       wdata,
    input  logic              we,
    output logic [31:0]       rdata,

    // configuration
    output logic              enable,
    output logic              spread_enable,
    output logic              dither_enable,
    output logic              start,
    output logic [28:0]       ratio,
    output logic [7:0]        temperature,
    output logic signed [7:0] drift,
    output logic [23:0]       seed1,
    output logic [23:0]       seed2,
    output logic [23:0]       seed3,
    output logic [7:0]        trim_target,

    // status
    input  logic              lock,
    input  logic              cal_fail,
    input  logic              cal_valid,
    input  logic              rerun,
    input  logic [1:0]        reruns,
    input  logic              trim_clamped,
    input  logic              preset_clamped,
    input  logic [3:0]        band,
    input  logic [3:0]        trim,
    input  logic [5:0]        code,
    input  logic [5:0]        stored_code,
    input  logic [4:0]        state,
    input  logic [11:0]       count_up,
    input  logic [11:0]       count_dn,
    input  logic [7:0]        stored_temperature,
    input  logic [5:0]        wake_code,
    input  logic              wake_in_window,
    input  logic signed [2:0] comparator_offset,
    input  logic              offset_limited
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] RATIO = 5'h01;
    localparam logic [4:0] TEMPERATURE = 5'h02;
    localparam logic [4:0] DRIFT = 5'h03;
    localparam logic [4:0] SEED1 = 5'h04;
    localparam logic [4:0] SEED2 = 5'h05;
    localparam logic [4:0] SEED3 = 5'h06;
    localparam logic [4:0] TRIM_TARGET = 5'h07;
    localparam logic [4:0] STATUS = 5'h08;
    localparam logic [4:0] TRIM_COUNTS = 5'h09;
    localparam logic [4:0] STANDBY = 5'h0a;
    localparam logic [4:0] LIMITS = 5'h0b;

    localparam logic [28:0] RATIO_DEFAULT = {5'd12, 24'd0};
    localparam logic [7:0] TEMPERATURE_DEFAULT = 8'd25;
    // Count difference of the two holds that gives the loop gain in the middle of its window
    localparam logic [7:0] TRIM_TARGET_DEFAULT = 8'd46;

    // Ratios of 10.24 to 14.08, the output range over the reference. With the spread's 0.06 below and the
    // modulator's -3 to +4 every modulus stays within 7 to 18.
    localparam logic [31:0] RATIO_LOWEST = 32'd171798692;
    localparam logic [31:0] RATIO_HIGHEST = 32'd236223201;

    logic ratio_refused;
    logic ratio_legal;

    assign ratio_legal = wdata >= RATIO_LOWEST && wdata <= RATIO_HIGHEST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            spread_enable <= 1'b0;
            dither_enable <= 1'b0;
            start <= 1'b0;
            ratio <= RATIO_DEFAULT;
            temperature <= TEMPERATURE_DEFAULT;
            drift <= '0;
            seed1 <= '0;
            seed2 <= '0;
            seed3 <= '0;
            trim_target <= TRIM_TARGET_DEFAULT;
            ratio_refused <= 1'b0;
        end else begin
            start <= 1'b0;
            if (we) begin
                case (addr)
                    CONTROL: begin
                        enable <= wdata[0];
                        spread_enable <= wdata[1];
                        dither_enable <= wdata[2];
                        start <= wdata[3];
                    end
                    RATIO: begin
                        if (ratio_legal) ratio <= wdata[28:0];
                        ratio_refused <= !ratio_legal;
                    end
                    TEMPERATURE: temperature <= wdata[7:0];
                    DRIFT:       drift <= wdata[7:0];
                    SEED1:       seed1 <= wdata[23:0];
                    SEED2:       seed2 <= wdata[23:0];
                    SEED3:       seed3 <= wdata[23:0];
                    TRIM_TARGET: trim_target <= wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:     rdata <= {28'd0, 1'b0, dither_enable, spread_enable, enable};
                RATIO:       rdata <= {3'd0, ratio};
                TEMPERATURE: rdata <= {24'd0, temperature};
                DRIFT:       rdata <= {24'd0, drift};
                SEED1:       rdata <= {8'd0, seed1};
                SEED2:       rdata <= {8'd0, seed2};
                SEED3:       rdata <= {8'd0, seed3};
                TRIM_TARGET: rdata <= {24'd0, trim_target};
                STATUS:      rdata <= {3'd0, state, code, stored_code, trim, band, rerun, cal_valid, cal_fail, lock};
                TRIM_COUNTS: rdata <= {8'd0, count_up, count_dn};
                STANDBY:     rdata <= {12'd0, offset_limited, comparator_offset, 1'b0, wake_in_window, wake_code,
                                       stored_temperature};
                LIMITS:      rdata <= {27'd0, reruns, ratio_refused, preset_clamped, trim_clamped};
                default:     rdata <= '0;
            endcase
        end
    end

endmodule
