// Trim calculator on one pair of counts (+low, +high), printing "trim N"
`timescale 1ps/1fs

module trim_calculator_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [11:0] count_low, count_high;
    logic done, fail;
    logic [3:0] trim;
    logic [5:0] code;
    int low, high;

    trim_calculator calculator (
        .clk(clk), .rst_n(rst_n), .start(start), .count_low(count_low), .count_high(count_high), .target(8'd47),
        .done(done), .fail(fail), .trim(trim), .code(code)
    );

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("low=%d", low) || !$value$plusargs("high=%d", high)) $fatal(1, "no +low or +high");
        count_low = low[11:0];
        count_high = high[11:0];
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (done) begin
                $display("trim %0d fail %0d", trim, fail);
                $finish;
            end
        end
        $fatal(1, "no done");
    end

endmodule
