// Core model with its pins driven directly, one block at a time, for the known-answer tests
`timescale 1ps/1fs

module bench_pins;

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
    logic [3:0] band = 4'd7;
    logic [3:0] trim = 4'd8;
    logic [4:0] p = 5'd12;
    wire div_clk, up, dn, near_low, near_high, above, clk_out;

    string mode, edges_path, samples_path, divider_path;
    bit stepping = 1'b0;
    real vctrl, stop, interval;
    int value, edges_file, samples_file, divider_file, divider_cycles;

    pll_core_model core (
        .ref_clk(ref_clk), .en(en), .en_vco(en_vco), .en_pump(en_pump), .preset_vc1(preset_vc1),
        .preset_vctrl(preset_vctrl), .hold_up(hold_up), .hold_dn(hold_dn), .track(track), .code(code), .band(band),
        .trim(trim), .p(p), .div_clk(div_clk), .up(up), .dn(dn), .near_low(near_low), .near_high(near_high),
        .above(above), .clk_out(clk_out)
    );

    function automatic real required_real(input string name);
        real result;
        if (!$value$plusargs({name, "=%f"}, result)) $fatal(1, "bench_pins: no +%s", name);
        return result;
    endfunction

    // Word for the divider cycle after next, stepping through 8 to 16 in an uneven order
    function automatic logic [4:0] word(input int cycle);
        return 5'(8 + (cycle * 7 + cycle / 3) % 9);
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bench_pins: no +mode");
        vctrl = required_real("vctrl");
        stop = required_real("stop_ps");
        interval = required_real("sample_ps");
        if ($value$plusargs("band=%d", value)) band = value;
        if ($value$plusargs("trim=%d", value)) trim = value;
        if ($value$plusargs("code=%d", value)) code = value;
        if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "bench_pins: no +edges");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "bench_pins: no +samples");
        if (!$value$plusargs("divider=%s", divider_path)) $fatal(1, "bench_pins: no +divider");
        edges_file = $fopen(edges_path, "w");
        samples_file = $fopen(samples_path, "w");
        divider_file = $fopen(divider_path, "w");
        if (edges_file == 0 || samples_file == 0 || divider_file == 0) $fatal(1, "bench_pins: can't write");

        wait (core.loaded);

        // Bias from cold: en and en_vco rise together and the ring waits for the bias
        if (mode == "bias") begin
            core.set_nodes(vctrl, vctrl);
            #1000.0;
            en = 1'b1;
            en_vco = 1'b1;
        end

        // Ring alone at a fixed control voltage
        else if (mode == "ring") begin
            en = 1'b1;
            core.start_in_lock(vctrl, vctrl);
            #1000.0 en_vco = 1'b1;
        end

        // One reference edge and no feedback: up stays high and the pump sources a constant current
        else if (mode == "pump_up") begin
            en = 1'b1;
            core.start_in_lock(vctrl, vctrl);
            en_pump = 1'b1;
            #1000.0 ref_clk = 1'b1;
        end

        // Feedback edges and no reference: dn stays high from the first one
        else if (mode == "pump_down") begin
            en = 1'b1;
            core.start_in_lock(vctrl, vctrl);
            en_pump = 1'b1;
            #1000.0 en_vco = 1'b1;
        end

        // DAC preset from 0 V
        else if (mode == "preset") begin
            en = 1'b1;
            core.start_in_lock(0.0, 0.0);
            #1000.0;
            preset_vc1 = 1'b1;
            preset_vctrl = 1'b1;
        end

        // The trim's holds: vc1 held at the code, and up held on by one reference edge, or dn by the feedback
        // edges of the running ring
        else if (mode == "held_up" || mode == "held_down") begin
            en = 1'b1;
            core.start_in_lock(code * core.vdd / 64.0, code * core.vdd / 64.0);
            preset_vc1 = 1'b1;
            en_pump = 1'b1;
            track = 1'b0;
            hold_up = mode == "held_up";
            hold_dn = mode == "held_down";
            #1000.0;
            if (mode == "held_up") ref_clk = 1'b1;
            else en_vco = 1'b1;
        end

        // Divider stepping through its words, each set just after a div_clk edge
        else if (mode == "divider") begin
            en = 1'b1;
            core.start_in_lock(vctrl, vctrl);
            stepping = 1'b1;
            #1000.0 en_vco = 1'b1;
        end

        // Comparator against vlo, vhi and the tap on a running reference
        else if (mode == "comparator") begin
            en = 1'b1;
            core.start_in_lock(vctrl, vctrl);
            #1000.0;
            forever begin
                ref_clk = 1'b1;
                #1600.0 ref_clk = 1'b0;
                #1600.0;
            end
        end
        else $fatal(1, "bench_pins: unknown mode %s", mode);
    end

    always @(posedge div_clk) if (stepping) begin
        #200.0 p = word(divider_cycles);
        divider_cycles += 1;
    end

    initial divider_cycles = 0;

    always @(posedge clk_out) $fdisplay(edges_file, "%.4f", $realtime);

    always @(posedge div_clk) $fdisplay(divider_file, "%.4f %0d %0d", $realtime, core.divider.modulus, p);

    initial begin
        real control, hold;
        wait (core.loaded);
        while ($realtime < stop) begin
            core.sample(control, hold);
            $fdisplay(samples_file, "%.4f %.9f %.9f %b %b %b %b %b", $realtime, control, hold, up, dn, near_low,
                      near_high, above);
            #(interval);
        end
        $fclose(edges_file);
        $fclose(samples_file);
        $fclose(divider_file);
        $display("bench_pins: done");
        $finish;
    end

endmodule
