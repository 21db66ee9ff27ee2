// The modulator alone with the benches' seeds: prints the modulus after each clock, for +cycles<N> clocks.
`timescale 1ps/1fs

module sigma_delta_sequence;

    logic clock = 1'b0;
    logic rst_n = 1'b1;
    logic [4:0] modulus;
    logic signed [3:0] step;
    integer cycles;

    sigma_delta modulator (
        .clk(clock),
        .rst_n(rst_n),
        .clear(1'b0),
        .ratio_integer(5'd12),
        .ratio_fraction(24'd0),
        .dither_en(1'b0),
        .seed1(24'h4b3a21),
        .seed2(24'h9e0c57),
        .seed3(24'h21f6d3),
        .modulus(modulus),
        .step(step)
    );

    initial begin
        if (!$value$plusargs("cycles%d", cycles)) begin
            $display("error: no +cycles<N>");
            $finish;
        end
        #10 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        $display("reset %0d", modulus);
        repeat (cycles) begin
            #1600 clock = 1'b1;
            #1 $display("modulus %0d", modulus);
            #1599 clock = 1'b0;
        end
        $finish;
    end

endmodule
