// pll_logic around the core model, driven through its register port, for the model's scenarios
`timescale 1ps/1fs

module bench_system;

    localparam real REFERENCE_PERIOD = 3200.0;

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] TEMPERATURE = 5'h02;
    localparam logic [4:0] DRIFT = 5'h03;
    localparam logic [4:0] SEED1 = 5'h04;
    localparam logic [4:0] SEED2 = 5'h05;
    localparam logic [4:0] SEED3 = 5'h06;
    localparam logic [4:0] STATUS = 5'h08;
    localparam logic [4:0] STANDBY = 5'h0a;
    localparam logic [31:0] ENABLE = 32'h1;
    localparam logic [31:0] SPREAD = 32'h2;
    localparam logic [31:0] START = 32'h8;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic standby = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic reg_we = 1'b0;
    wire [31:0] reg_rdata;
    wire lock, cal_fail, en, en_vco, en_pump, preset_vc1, preset_vctrl, hold_up, hold_dn, track;
    wire [5:0] code;
    wire [3:0] band, trim;
    logic [3:0] core_trim;
    wire [4:0] modulus;
    wire div_clk, up, dn, near_low, near_high, above, clk_out;

    pll_logic logic_under_test (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .en(en), .en_vco(en_vco),
        .en_pump(en_pump), .preset_vc1(preset_vc1), .preset_vctrl(preset_vctrl), .hold_up(hold_up),
        .hold_dn(hold_dn), .track(track), .code(code), .band(band), .trim(trim), .modulus(modulus), .div_clk(div_clk),
        .up(up), .dn(dn), .near_low(near_low), .near_high(near_high), .above(above)
    );

    pll_core_model core (
        .ref_clk(ref_clk), .en(en), .en_vco(en_vco), .en_pump(en_pump), .preset_vc1(preset_vc1),
        .preset_vctrl(preset_vctrl), .hold_up(hold_up), .hold_dn(hold_dn), .track(track), .code(code),
        .band(band), .trim(core_trim), .p(modulus), .div_clk(div_clk), .up(up), .dn(dn), .near_low(near_low),
        .near_high(near_high), .above(above), .clk_out(clk_out)
    );

    string scenario, edges_path, events_path, words_path;
    real calibration_temperature, wake_temperature, lock_limit, after_lock, in_lock, standby_time, spread_time;
    int drift, seeded, cases, gear_steps, edges_file, events_file, words_file;
    real gear_time, gear_resistance;
    bit gear_on = 1'b0;
    bit spreading = 1'b0;
    bit enabled = 1'b0;

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "bench_system: no +%s", name);
        return value;
    endfunction

    function automatic int required_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "bench_system: no +%s", name);
        return value;
    endfunction

    task automatic event_line(input string name);
        $fdisplay(events_file, "%s %.4f", name, $realtime);
    endtask

    task automatic value_line(input string name, input int value);
        $fdisplay(events_file, "%s %0d", name, value);
    endtask

    task automatic finish(input string reason);
        event_line(reason);
        $fdisplay(events_file, "final_band %0d", band);
        $fdisplay(events_file, "final_trim %0d", trim);
        $fdisplay(events_file, "final_code %0d", code);
        $fclose(events_file);
        $fclose(edges_file);
        if (words_file != 0) $fclose(words_file);
        $display("bench_system: done");
        $finish;
    endtask

    // Register writes land on the rising edge after the write strobe
    task automatic write_register(input logic [4:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(posedge ref_clk);
        #1.0 reg_we = 1'b0;
    endtask

    // rdata follows the address on the next rising edge
    task automatic read_register(input logic [4:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(posedge ref_clk);
        #1.0 data = reg_rdata;
    endtask

    task automatic wait_lock(input string name);
        real deadline;
        deadline = $realtime + lock_limit;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline) @(posedge ref_clk);
        if (cal_fail === 1'b1) finish("cal_fail");
        if (lock !== 1'b1) finish("no_lock");
        event_line(name);
        value_line({name, "_band"}, band);
        value_line({name, "_trim"}, trim);
    endtask

    // Gear shift after the wake: the pump's trim raised and R1 scaled from the first turn-on of the pump in the
    // closed loop
    always_comb core_trim = gear_on ? 4'(trim + gear_steps > 15 ? 15 : trim + gear_steps) : trim;

    task automatic gear_shift();
        if (gear_time > 0.0) begin
            @(posedge logic_under_test.pump_on);
            gear_on = 1'b1;
            core.scale_resistance(gear_resistance);
            event_line("gear");
            #(gear_time);
            gear_on = 1'b0;
            core.scale_resistance(1.0);
            event_line("gear_end");
        end
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "bench_system: no +scenario");
        if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "bench_system: no +edges");
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "bench_system: no +events");
        words_file = 0;
        if ($value$plusargs("words=%s", words_path)) begin
            words_file = $fopen(words_path, "w");
            if (words_file == 0) $fatal(1, "bench_system: can't write %s", words_path);
        end
        calibration_temperature = required_real("calibration_temperature");
        wake_temperature = required_real("wake_temperature");
        lock_limit = required_real("lock_limit_ps");
        after_lock = required_real("after_lock_ps");
        standby_time = required_real("standby_ps");
        spread_time = required_real("spread_ps");
        drift = required_int("drift");
        seeded = required_int("seeds");
        cases = required_int("cases");
        in_lock = required_real("in_lock_ps");
        gear_time = required_real("gear_ps");
        gear_steps = required_int("gear_steps");
        gear_resistance = required_real("gear_resistance");
        edges_file = $fopen(edges_path, "w");
        events_file = $fopen(events_path, "w");
        if (edges_file == 0 || events_file == 0) $fatal(1, "bench_system: can't write the records");

        rst_n = 1'b0;
        wait (core.loaded);
        core.set_temperature(calibration_temperature);
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // Registers, then power-up
        write_register(TEMPERATURE, $rtoi(calibration_temperature));
        write_register(DRIFT, drift & 8'hff);
        if (seeded != 0) begin
            write_register(SEED1, 32'h4b3a21);
            write_register(SEED2, 32'h9e0c57);
            write_register(SEED3, 32'h21f6d3);
        end
        // A relock case's comparator offset is in place before the calibration, which reads it
        if (scenario == "relock") core.comparator_offset = required_real("offset_0");
        write_register(CONTROL, ENABLE);
        event_line("enable");
        enabled = 1'b1;
        wait_lock("lock");

        if (scenario == "coldstart") begin
            #(after_lock);
            finish("end");
        end

        // Standby and wake once for each case: a calibration with the case's comparator offset, a time in lock,
        // or the way to the bottom of the spread triangle, standby, a stay in it at the wake temperature, then
        // the wake
        else if (scenario == "relock") begin
            logic [31:0] status, standby_word;
            real control, hold;
            for (int index = 0; index < cases; index += 1) begin
                if (index > 0) begin
                    core.comparator_offset = required_real($sformatf("offset_%0d", index));
                    write_register(CONTROL, ENABLE | START);
                    while (lock !== 1'b0) @(posedge ref_clk);
                    wait_lock("calibrated");
                end
                value_line("case_index", index);
                read_register(STANDBY, standby_word);
                value_line("offset_code", $signed(standby_word[18:16]));
                #(in_lock);
                if (required_int($sformatf("spread_%0d", index)) != 0) begin
                    write_register(CONTROL, ENABLE | SPREAD);
                    event_line("spread");
                    wait (logic_under_test.profile.phase == 13'd4096);
                    event_line("bottom");
                end
                @(negedge ref_clk);
                core.sample(control, hold);
                $fdisplay(events_file, "standby_vctrl_volts %.9f", control);
                standby = 1'b1;
                event_line("standby");
                while (en !== 1'b0) @(posedge ref_clk);
                event_line("off");
                core.set_temperature(wake_temperature);
                write_register(TEMPERATURE, $rtoi(wake_temperature));
                // The spread is cleared in standby, so that the wake is judged against the unspread frequency
                write_register(CONTROL, ENABLE);
                #(standby_time);
                read_register(STATUS, status);
                read_register(STANDBY, standby_word);
                value_line("stored_valid", status[2]);
                value_line("stored_code", status[17:12]);
                value_line("wake_code", standby_word[13:8]);
                value_line("wake_in_window", standby_word[14]);
                @(negedge ref_clk) standby = 1'b0;
                event_line("wake");
                fork
                    gear_shift();
                join_none
                wait_lock("relock");
                #(after_lock);
                event_line("case_end");
            end
            finish("end");
        end

        // Spread from lock, over one triangle and a little more
        else if (scenario == "spread") begin
            #(in_lock);
            write_register(CONTROL, ENABLE | SPREAD);
            event_line("spread");
            spreading = 1'b1;
            #(spread_time);
            finish("end");
        end

        else $fatal(1, "bench_system: unknown scenario %s", scenario);
    end

    initial forever #(REFERENCE_PERIOD / 2.0) ref_clk = !ref_clk;

    always @(posedge clk_out) $fdisplay(edges_file, "%.4f", $realtime);

    // A trim is the divider at 8 with vc1 held, which only a calibration does
    always @(posedge (preset_vc1 === 1'b1 && modulus === 5'd8)) event_line("trim");

    always @(lock) if (lock === 1'b0 && enabled) event_line("unlock");

    // The pump in the closed loop, and not the one of the trim
    always @(posedge logic_under_test.pump_on) event_line("pump_on");

    // The word that the modulator gets, for the programmed triangle
    always @(posedge div_clk) if (spreading && words_file != 0)
        $fdisplay(words_file, "%.4f %0d %0d", $realtime, logic_under_test.modulator.ratio_integer,
                  logic_under_test.modulator.ratio_fraction);

endmodule
