// Trim calculator on one pair of hold counts (+up, +dn, +preset, +target, +ratio as the RATIO word), printing
// its results on one line
`timescale 1ps/1fs

module trim_calculator_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [11:0] count_up, count_dn;
    logic [5:0] preset_code;
    logic [7:0] target;
    logic [31:0] ratio_word;
    logic done, fail, trim_clamped, preset_clamped;
    logic [3:0] trim;
    logic [5:0] code;
    int up, dn, preset, target_count;

    trim_calculator calculator (
        .clk(clk), .rst_n(rst_n), .start(start), .count_up(count_up), .count_dn(count_dn),
        .preset_code(preset_code), .target(target), .ratio(ratio_word[27:16]), .done(done), .fail(fail),
        .trim(trim), .code(code), .trim_clamped(trim_clamped), .preset_clamped(preset_clamped)
    );

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("up=%d", up) || !$value$plusargs("dn=%d", dn) || !$value$plusargs("preset=%d", preset)
            || !$value$plusargs("target=%d", target_count) || !$value$plusargs("ratio=%d", ratio_word))
            $fatal(1, "no +up, +dn, +preset, +target or +ratio");
        count_up = up[11:0];
        count_dn = dn[11:0];
        preset_code = preset[5:0];
        target = target_count[7:0];
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (done) begin
                $display("trim %0d fail %0d code %0d trim_clamped %0d preset_clamped %0d", trim, fail, code,
                         trim_clamped, preset_clamped);
                $finish;
            end
        end
        $fatal(1, "no done");
    end

endmodule
