// Core model started in lock with the modulator, for the comparison with the transistor runs
`timescale 1ps/1fs

module bench_state;

    localparam real REFERENCE_PERIOD = 3200.0;
    localparam real FIRST_REFERENCE = 2000.0;

    logic ref_clk = 1'b0;
    logic en = 1'b0;
    logic en_vco = 1'b0;
    logic en_pump = 1'b0;
    logic preset_vc1 = 1'b0;
    logic preset_vctrl = 1'b0;
    logic hold_up = 1'b0;
    logic hold_dn = 1'b0;
    logic track = 1'b1;
    logic [5:0] code = 6'd32;
    logic [3:0] band = 4'd0;
    logic [3:0] trim = 4'd8;
    logic [4:0] modulus;
    logic rst_n;
    wire div_clk, up, dn, near_low, near_high, above, clk_out;
    logic signed [3:0] modulator_step;
    logic advance_clk = 1'b0;
    wire modulator_clk = div_clk | advance_clk;

    real vctrl_start, vc1_start, lead, phase_step, ratio;
    int cycles, band_start, trim_start, advance, out_file;
    logic [23:0] seed1, seed2, seed3, fraction;
    logic [4:0] integer_part;
    string out_path;

    real reference_edges [$];
    real feedback_edges [$];
    int moduli [$];

    pll_core_model core (
        .ref_clk(ref_clk), .en(en), .en_vco(en_vco), .en_pump(en_pump), .preset_vc1(preset_vc1),
        .preset_vctrl(preset_vctrl), .hold_up(hold_up), .hold_dn(hold_dn), .track(track), .code(code), .band(band),
        .trim(trim), .p(modulus), .div_clk(div_clk), .up(up), .dn(dn), .near_low(near_low), .near_high(near_high),
        .above(above), .clk_out(clk_out)
    );

    sigma_delta modulator (
        .clk(modulator_clk), .rst_n(rst_n), .clear(1'b0), .ratio_integer(integer_part), .ratio_fraction(fraction),
        .dither_en(1'b0), .seed1(seed1), .seed2(seed2), .seed3(seed3), .modulus(modulus),
        .step(modulator_step)
    );

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "bench_state: no +%s", name);
        return value;
    endfunction

    function automatic int required_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "bench_state: no +%s", name);
        return value;
    endfunction

    function automatic logic [23:0] required_hex(input string name);
        logic [23:0] value;
        if (!$value$plusargs({name, "=%h"}, value)) $fatal(1, "bench_state: no +%s", name);
        return value;
    endfunction

    initial begin
        vctrl_start = required_real("vctrl");
        vc1_start = required_real("vc1");
        lead = required_real("lead_ps");
        phase_step = required_real("step_ps");
        ratio = required_real("ratio");
        cycles = required_int("cycles");
        band_start = required_int("band");
        trim_start = required_int("trim");
        advance = required_int("advance");
        seed1 = required_hex("seed1");
        seed2 = required_hex("seed2");
        seed3 = required_hex("seed3");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench_state: no +out");
        if (cycles < 1 || band_start < 0 || band_start > 15 || trim_start < 0 || trim_start > 15)
            $fatal(1, "bench_state: cycles, band or trim out of range");
        if (advance < 0 || advance > 4) $fatal(1, "bench_state: advance %0d outside 0 to 4", advance);
        if (ratio < 11.0 || ratio >= 13.0) $fatal(1, "bench_state: ratio %f outside 11 to 13", ratio);
        integer_part = $rtoi(ratio);
        fraction = $rtoi((ratio - integer_part) * 16777216.0);
        band = band_start;
        trim = trim_start;
        rst_n = 1'b0;

        wait (core.loaded);
        en = 1'b1;
        en_pump = 1'b1;
        core.start_in_lock(vctrl_start, vc1_start);

        // Modulator out of reset before the first divider edge, as in the transistor runs
        #1000.0 rst_n = 1'b1;

        // A run that starts some divider cycles after the modulator's reset clocks it that many times first
        repeat (advance) begin
            #50.0 advance_clk = 1'b1;
            #50.0 advance_clk = 1'b0;
        end
    end

    // Reference with the step applied from its first edge (a positive step delays it)
    initial begin
        wait (core.loaded);
        #(FIRST_REFERENCE + phase_step);
        forever begin
            ref_clk = 1'b1;
            reference_edges.push_back($realtime);
            #(REFERENCE_PERIOD / 2.0);
            ref_clk = 1'b0;
            #(REFERENCE_PERIOD / 2.0);
        end
    end

    // The ring starts on the edge that ends a divider cycle, so that div_clk rises at the given lead
    initial begin
        wait (core.loaded);
        #(FIRST_REFERENCE + lead - core.retimer_delay * 1e12);
        core.start_ring(0.0, 1);
        en_vco = 1'b1;
    end

    always @(posedge div_clk) begin
        feedback_edges.push_back($realtime);
        moduli.push_back(core.divider.modulus);
    end

    // vctrl on each falling reference edge, when the cycle's pump pulses are over
    initial begin
        real control, hold, error;
        int written;
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "bench_state: can't write %s", out_path);
        $fdisplay(out_file, "cycle reference_ps feedback_ps error_ps vctrl vc1 modulus");
        written = 0;
        while (written <= cycles) begin
            @(negedge ref_clk);
            core.sample(control, hold);
            if (feedback_edges.size() <= written)
                $fatal(1, "bench_state: no feedback edge for reference cycle %0d", written);
            error = feedback_edges[written] - reference_edges[written];
            $fdisplay(out_file, "%0d %.4f %.4f %.4f %.9f %.9f %0d", written, reference_edges[written],
                      feedback_edges[written], error, control, hold, moduli[written]);
            written += 1;
        end
        $fclose(out_file);
        $display("bench_state: done");
        $finish;
    end

endmodule
