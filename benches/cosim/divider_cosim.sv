// Behavioural divider and the modulator for the settling run, in one d_cosim: inputs {run, oscillator},
// output the divider clock inverted, because a kit-sized inverter stands between the bridge and the detector.
// The divider counts the modulus that the modulator set one divider cycle before, as the 2/3 chain does,
// and the modulator runs on the divider clock. The retimer's delay is the d_cosim output delay.
`timescale 1ps/1fs

module divider_cosim (
    input  logic [1:0] pins_in,
    output logic [0:0] div_clk_n
);

    logic oscillator = 1'b0;
    logic run_pin = 1'b0;
    logic started = 1'b0;
    logic run;
    logic div_clk = 1'b0;
    logic [4:0] remaining;
    logic [4:0] length;
    logic [4:0] modulus;
    logic signed [3:0] step;
    integer log_file = 0;
    string log_name;

    // Only known levels reach the logic
    always @(pins_in) begin
        if (pins_in[0] === 1'b1) oscillator = 1'b1;
        else if (pins_in[0] === 1'b0) oscillator = 1'b0;
        if (pins_in[1] === 1'b1) run_pin = 1'b1;
        else if (pins_in[1] === 1'b0) run_pin = 1'b0;
    end

    initial #0.001 started = 1'b1;
    assign run = started ? run_pin : 1'b1;

    sigma_delta modulator (
        .clk(div_clk),
        .rst_n(run),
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

    // Divider: the output rises on the last oscillator edge of each cycle and falls half way through the next.
    // Each cycle is logged on its last edge with the modulus it counted.
    always @(posedge oscillator or negedge run) begin
        if (!run) begin
            remaining <= 5'd12;
            length <= 5'd12;
            div_clk <= 1'b0;
        end else if (remaining == 5'd1) begin
            if (log_file) $fwrite(log_file, "div %0.3f %0d\n", $realtime, length);
            remaining <= modulus;
            length <= modulus;
            div_clk <= 1'b1;
        end else begin
            remaining <= remaining - 5'd1;
            if (remaining - 5'd1 == length >> 1) div_clk <= 1'b0;
        end
    end

    // d_cosim takes its outputs as low until told otherwise, so the idle high level is sent once started
    assign div_clk_n[0] = started ? ~div_clk : 1'b0;

    // Event log for the bench, named by +log<file>
    initial begin
        if ($value$plusargs("log%s", log_name)) log_file = $fopen(log_name, "w");
    end

    always @(posedge run) begin
        if (log_file && started) begin
            $fwrite(log_file, "reset %0.3f %0d\n", $realtime, modulus);
            $fflush(log_file);
        end
    end

    always @(posedge oscillator) begin
        if (log_file && run) $fwrite(log_file, "osc %0.3f\n", $realtime);
    end

    // The modulator's new word, read 1 fs after its clock edge
    always @(posedge div_clk) begin
        #0.001;
        if (log_file) begin
            $fwrite(log_file, "clock %0.3f %0d %0d\n", $realtime, run, modulus);
            $fflush(log_file);
        end
    end

endmodule
