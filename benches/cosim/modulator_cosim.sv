// Modulator as ngspice's d_cosim sees it: one input vector {rst_n, div_clk}, one output vector, the modulus
// inverted because one inverter stands between each bridge and the divider's program input.
`timescale 1ps/1fs

module modulator_cosim (
    input  logic [1:0] pins_in,
    output logic [4:0] program_n
);

    logic clock = 1'b0;
    logic reset_pin = 1'b0;
    logic started = 1'b0;
    logic rst_n;
    logic [4:0] modulus;
    logic signed [3:0] step;
    integer events = 0;
    integer log_file = 0;
    string log_name;

    // Only known levels reach the RTL. A bridge reports x while its input is between its thresholds, and
    // 0 to x and x to 1 would each count as a rising edge.
    always @(pins_in) begin
        if (pins_in[0] === 1'b1) clock = 1'b1;
        else if (pins_in[0] === 1'b0) clock = 1'b0;
        if (pins_in[1] === 1'b1) reset_pin = 1'b1;
        else if (pins_in[1] === 1'b0) reset_pin = 1'b0;
    end

    // The reset needs a falling edge to load the seeds, so it is held high for the first femtosecond
    initial #0.001 started = 1'b1;
    assign rst_n = started ? reset_pin : 1'b1;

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

    assign program_n = ~modulus;

    // Event log for the bench, named by +log<file>
    initial begin
        if ($value$plusargs("log%s", log_name)) log_file = $fopen(log_name, "w");
    end

    always @(posedge rst_n) begin
        if (log_file && started) begin
            $fwrite(log_file, "reset %0.3f %0d\n", $realtime, modulus);
            $fflush(log_file);
        end
    end

    // The modulus is read 1 fs after the edge, once the modulator's own update has landed
    always @(posedge clock) begin
        events = events + 1;
        #0.001;
        if (log_file) begin
            $fwrite(log_file, "clock %0.3f %0d %0d\n", $realtime, rst_n, modulus);
            $fflush(log_file);
        end
    end

endmodule
