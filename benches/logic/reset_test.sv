// Reset test of pll_logic alone: every input driven, reset asserted from time zero and released, then register
// traffic and toggling core outputs from a fixed seed. Prints reset_unknown_outputs = N, the output bits that were
// ever unknown from the assertion of reset on.
`timescale 1ps/1fs

module reset_test;

    localparam int OUTPUT_BITS = 61;
    localparam real REFERENCE_HALF = 1600.0;
    localparam real DIVIDER_HALF = 1330.0;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;
    logic standby = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic reg_we = 1'b0;
    logic up = 1'b0;
    logic dn = 1'b0;
    logic near_low = 1'b0;
    logic near_high = 1'b0;
    logic above = 1'b0;
    wire [31:0] reg_rdata;
    wire lock, cal_fail, en, en_vco, en_pump, preset_vc1, preset_vctrl, hold_up, hold_dn, track;
    wire [5:0] code;
    wire [3:0] band, trim;
    wire [4:0] modulus;

    pll_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .en(en), .en_vco(en_vco),
        .en_pump(en_pump), .preset_vc1(preset_vc1), .preset_vctrl(preset_vctrl), .hold_up(hold_up), .hold_dn(hold_dn),
        .track(track), .code(code), .band(band), .trim(trim), .modulus(modulus),
        .div_clk(div_clk), .up(up), .dn(dn), .near_low(near_low), .near_high(near_high), .above(above)
    );

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic [31:0] random = 32'h1f2e3d4c;
    bit checking = 1'b0;
    int samples = 0;

    assign outputs = {reg_rdata, lock, cal_fail, en, en_vco, en_pump, preset_vc1, preset_vctrl, hold_up, hold_dn, track,
                      code, band, trim, modulus};

    always #(REFERENCE_HALF) ref_clk = !ref_clk;
    always #(DIVIDER_HALF) div_clk = !div_clk;

    // Every 100 ps, each output bit on its own
    always #100.0 if (checking) begin
        samples += 1;
        for (int index = 0; index < OUTPUT_BITS; index += 1)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen_unknown[index] = 1'b1;
    end

    function automatic logic [31:0] next_random(input logic [31:0] value);
        return {value[30:0], value[31] ^ value[21] ^ value[1] ^ value[0]};
    endfunction

    initial begin
        int unknown;

        // Reset from time zero, checked from 1 ps on
        rst_n = 1'b0;
        #1.0 checking = 1'b1;
        #20000.0;
        @(negedge ref_clk) rst_n = 1'b1;

        // Register traffic and core outputs from a fixed seed
        repeat (2000) begin
            @(negedge ref_clk);
            random = next_random(random);
            reg_addr = random[4:0] % 5'd12;
            random = next_random(random);
            reg_wdata = random;
            reg_we = random[7] && random[9];
            {up, dn, near_low, near_high, above} = random[14:10] & {3'b111, random[20], random[21]};
            standby = random[31] && random[29] && random[27];
        end

        // Reset again in the middle of activity
        @(negedge ref_clk) rst_n = 1'b0;
        #10000.0;
        @(negedge ref_clk) rst_n = 1'b1;
        #10000.0;

        checking = 1'b0;
        unknown = 0;
        for (int index = 0; index < OUTPUT_BITS; index += 1) unknown += seen_unknown[index];
        if (unknown != 0) $display("unknown output bits %b", seen_unknown);
        $display("samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
