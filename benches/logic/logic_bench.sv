// Self-checking testbench: pll_logic closing its loops around the real-number model of the core.
// One case a run (+case=NAME), the model's parameters from +parameters=FILE. Prints failures = N.
`timescale 1ps/1fs

module logic_bench;

    localparam real REFERENCE_PERIOD = 3200.0;
    localparam real REFERENCE_HZ = 312.5e6;
    localparam real FRACTION_LSB = 1.0 / 16777216.0;
    localparam real CASE_LIMIT = 300e6;

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] RATIO = 5'h01;
    localparam logic [4:0] TEMPERATURE = 5'h02;
    localparam logic [4:0] DRIFT = 5'h03;
    localparam logic [4:0] SEED1 = 5'h04;
    localparam logic [4:0] SEED2 = 5'h05;
    localparam logic [4:0] SEED3 = 5'h06;
    localparam logic [4:0] STATUS = 5'h08;
    localparam logic [4:0] TRIM_COUNTS = 5'h09;
    localparam logic [4:0] STANDBY = 5'h0a;
    localparam logic [4:0] LIMITS = 5'h0b;
    localparam logic [4:0] TRIM_TARGET = 5'h07;

    // RATIO words: 12.0, and the lowest and highest that the register accepts (10.24 and 14.08)
    localparam logic [31:0] RATIO_TWELVE = {5'd12, 24'd0};
    localparam logic [31:0] RATIO_LOWEST = 32'd171798692;
    localparam logic [31:0] RATIO_HIGHEST = 32'd236223201;

    localparam logic [31:0] ENABLE = 32'h1;
    localparam logic [31:0] SPREAD = 32'h2;
    localparam logic [31:0] START = 32'h8;

    // Sequencer states, as numbered in the RTL
    localparam int PRESET_STATE = 2;
    localparam int SEARCH_COUNT_STATE = 4;
    localparam int TRIM_COUNT_STATE = 6;
    localparam int TRIM_CALC_STATE = 7;
    localparam int APPROACH_STATE = 8;
    localparam int HOLD_STATE = 9;
    localparam int CLOSE_STATE = 10;
    localparam int RUN_STATE = 11;
    localparam int STANDBY_STATE = 14;
    localparam int FAIL_STATE = 16;
    localparam int OFFSET_STATE = 17;
    localparam int TRIM_MATCH_STATE = 18;

    // Trim target at reset, and the calculator's nominal hold span in quarter codes
    localparam int TARGET_DEFAULT = 46;
    localparam int HOLD_SPAN = 66;

    // Comparator offset of the offset cases
    localparam real OFFSET_BUDGET = 0.020;

    // Pins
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
    wire [4:0] modulus;
    wire core_div_clk, up, dn, near_low, near_high, above, clk_out;
    logic glitch = 1'b0;
    logic divider_cut = 1'b0;
    wire logic_div_clk = (core_div_clk && !divider_cut) || glitch;

    pll_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .en(en), .en_vco(en_vco),
        .en_pump(en_pump), .preset_vc1(preset_vc1), .preset_vctrl(preset_vctrl), .hold_up(hold_up),
        .hold_dn(hold_dn), .track(track), .code(code), .band(band), .trim(trim), .modulus(modulus),
        .div_clk(logic_div_clk), .up(up), .dn(dn), .near_low(near_low), .near_high(near_high), .above(above)
    );

    pll_core_model core (
        .ref_clk(ref_clk), .en(en), .en_vco(en_vco), .en_pump(en_pump), .preset_vc1(preset_vc1),
        .preset_vctrl(preset_vctrl), .hold_up(hold_up), .hold_dn(hold_dn), .track(track), .code(code),
        .band(band), .trim(trim), .p(modulus), .div_clk(core_div_clk), .up(up), .dn(dn), .near_low(near_low),
        .near_high(near_high), .above(above), .clk_out(clk_out)
    );

    string case_name;
    int failures = 0;
    real enabled_at = 0.0;

    // Ratio that the bench expects the logic to follow, and the word that start_up writes before enable
    real ratio_value = 12.0;
    logic [31:0] ratio_at_start = RATIO_TWELVE;

    // Checks

    task automatic check(input bit condition, input string what);
        if (condition) $display("pass: %s", what);
        else begin
            $display("FAIL: %s", what);
            failures += 1;
        end
    endtask

    // Reference

    initial begin
        #1000.0;
        forever #(REFERENCE_PERIOD / 2.0) ref_clk = !ref_clk;
    end

    // Register port, driven on the falling edge

    task automatic write_register(input logic [4:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    typedef struct packed {
        bit lock;
        bit cal_fail;
        bit cal_valid;
        bit rerun;
        int band;
        int trim;
        int stored_code;
        int code;
        int state;
    } status_t;

    task automatic read_status(output status_t status);
        logic [31:0] word;
        read_register(STATUS, word);
        status.lock = word[0];
        status.cal_fail = word[1];
        status.cal_valid = word[2];
        status.rerun = word[3];
        status.band = word[7:4];
        status.trim = word[11:8];
        status.stored_code = word[17:12];
        status.code = word[23:18];
        status.state = word[28:24];
    endtask

    // Offset of the comparator in codes, as the logic measured it, and whether the walk reached its end
    task automatic read_offset(output int offset, output bit limited);
        logic [31:0] word;
        read_register(STANDBY, word);
        offset = $signed(word[18:16]);
        limited = word[19];
    endtask

    // Monitors

    int unknown_samples = 0;
    int calibrations = 0;
    int closes = 0;
    int restarts = 0;
    int lock_rises = 0;
    int lock_falls = 0;
    real last_lock_rise = -1.0;
    real last_lock_fall = -1.0;
    int range_errors = 0;
    int moduli_off_twelve = 0;
    int moduli_seen = 0;
    bit watch_silent = 1'b0;
    int last_state = 0;
    int walk_base = 0;
    real walk_control = 0.0;
    int walk_cycles = 0;
    int walks = 0;

    // Each output on its own, because $isunknown of the whole concatenation reads wrong in Icarus
    function automatic bit outputs_unknown();
        return $isunknown(reg_rdata) || $isunknown(lock) || $isunknown(cal_fail) || $isunknown(en)
               || $isunknown(en_vco) || $isunknown(en_pump) || $isunknown(preset_vc1) || $isunknown(preset_vctrl)
               || $isunknown(hold_up) || $isunknown(hold_dn) || $isunknown(track) || $isunknown(code)
               || $isunknown(band) || $isunknown(trim) || $isunknown(modulus);
    endfunction

    always @(posedge ref_clk) begin
        if (rst_n === 1'b1 && outputs_unknown()) begin
            if (unknown_samples == 0) $display("note: unknown output at %.1f ns", $realtime / 1000.0);
            unknown_samples += 1;
        end
        if (dut.sequence_control.state == PRESET_STATE && last_state != PRESET_STATE) calibrations += 1;
        if (dut.sequence_control.state == CLOSE_STATE && last_state != CLOSE_STATE) restarts += 1;
        if (dut.sequence_control.state == OFFSET_STATE) walk_cycles = last_state == OFFSET_STATE ? walk_cycles + 1 : 1;
        last_state = dut.sequence_control.state;
    end

    // A close is the pump turned on in the closed loop, not the trim's
    always @(posedge dut.pump_on) closes += 1;

    // Trim pins and detector holds, every reference cycle. In a count the pump runs at trim 8 with vc1 alone held,
    // the matching loop holding and one detector output held high. With the loop open otherwise the detector
    // idles, and no preset is on in standby.
    int protocol_errors = 0;
    int trim_counts_seen = 0;
    real held_since = 0.0;
    logic [1:0] last_holds = 2'b00;

    task automatic protocol_error(input string what);
        if (protocol_errors < 5) $display("note: %s at %.1f ns", what, $realtime / 1000.0);
        protocol_errors += 1;
    endtask

    always @(posedge ref_clk) if (rst_n === 1'b1) begin
        #1.0;
        if (dut.sequence_control.state == TRIM_COUNT_STATE) begin
            trim_counts_seen += 1;
            if (trim !== 4'd8 || en_pump !== 1'b1 || preset_vc1 !== 1'b1 || preset_vctrl !== 1'b0 || track !== 1'b0
                || modulus !== 5'd8)
                protocol_error("trim pins off in a count");
            if (dut.sequence_control.trim_down ? !(hold_dn === 1'b1 && hold_up === 1'b0 && dn === 1'b1)
                                               : !(hold_up === 1'b1 && hold_dn === 1'b0 && up === 1'b1))
                protocol_error("held side off in a count");
        end
        if ((dut.sequence_control.state == SEARCH_COUNT_STATE || dut.sequence_control.state == OFFSET_STATE)
            && !(hold_up === 1'b1 && hold_dn === 1'b1 && up === 1'b0 && dn === 1'b0))
            protocol_error("detector not idle with the loop open");
        if (dut.sequence_control.state == STANDBY_STATE && (preset_vc1 !== 1'b0 || preset_vctrl !== 1'b0))
            protocol_error("preset in standby");
        if (dut.sequence_control.state == RUN_STATE && (hold_up !== 1'b0 || hold_dn !== 1'b0 || track !== 1'b1))
            protocol_error("detector held or pump not tracking in the closed loop");
    end

    // Idle only from one held side that has lasted two reference cycles
    always @(hold_up or hold_dn) begin
        if (hold_up === 1'b1 && hold_dn === 1'b1
            && !(last_holds != 2'b00 && last_holds != 2'b11 && $realtime - held_since >= 2.0 * REFERENCE_PERIOD))
            protocol_error($sformatf("idle entered from holds %b", last_holds));
        last_holds = {hold_up, hold_dn};
        held_since = $realtime;
    end

    // Each offset walk: the code it started from and vctrl while it ran
    always @(posedge ref_clk) begin
        real hold;
        if (dut.standby_control.offset_done === 1'b1) begin
            walk_base = dut.standby_control.base;
            core.sample(walk_control, hold);
            walks += 1;
        end
    end

    always @(lock) begin
        if (lock === 1'b1) begin
            lock_rises += 1;
            last_lock_rise = $realtime;
        end else if (lock === 1'b0 && lock_rises > 0) begin
            lock_falls += 1;
            last_lock_fall = $realtime;
        end
    end

    // The modulator's own range, the same conditions as its assertions
    function automatic bit modulator_running();
        return dut.modulator.rst_n === 1'b1 && dut.modulator.clear === 1'b0;
    endfunction

    always @(posedge logic_div_clk) begin
        if (modulator_running()) begin
            if (!(dut.modulator.step_next >= -3 && dut.modulator.step_next <= 4)
                || !(dut.modulator.modulus_next >= 6 && dut.modulator.modulus_next <= 31)
                || !(dut.modulator.ratio_integer >= 10 && dut.modulator.ratio_integer <= 14)) begin
                if (range_errors < 5)
                    $display("note: modulator out of range at %.1f ns (step %0d, modulus %0d)", $realtime / 1000.0,
                             dut.modulator.step_next, dut.modulator.modulus_next);
                range_errors += 1;
            end
        end
        if (watch_silent && modulator_running()) begin
            moduli_seen += 1;
            if (modulus !== 5'd12) moduli_off_twelve += 1;
        end
    end

    // Detector pulses over the first 16 reference cycles of each close. A pulse of half a period or more means a
    // feedback edge paired with the wrong reference edge or closed far from it.
    real up_rise = 0.0, dn_rise = 0.0;
    real widest = 0.0;
    bit watching_close = 1'b0;
    real close_widths [$];
    int close_steps [$];

    always @(posedge up) up_rise = $realtime;
    always @(posedge dn) dn_rise = $realtime;
    always @(negedge up) if (watching_close && $realtime - up_rise > widest) widest = $realtime - up_rise;
    always @(negedge dn) if (watching_close && $realtime - dn_rise > widest) widest = $realtime - dn_rise;

    always @(posedge dut.pump_on) begin
        close_steps.push_back(dut.sequence_control.align_steps);
        widest = 0.0;
        watching_close = 1'b1;
        repeat (16) @(posedge ref_clk);
        watching_close = 1'b0;
        close_widths.push_back(widest);
    end

    task automatic check_closes();
        for (int index = 0; index < close_widths.size(); index += 1)
            check(close_widths[index] < REFERENCE_PERIOD / 2.0,
                  $sformatf("close %0d: widest detector pulse %.0f ps in 16 cycles, after %0d divider steps",
                            index + 1, close_widths[index], close_steps[index]));
    endtask

    // Ring edges and divider edges, for frequencies between divider edges
    int ring_edges = 0;
    real divider_times [$];
    int divider_edges [$];

    always @(posedge clk_out) ring_edges += 1;

    always @(posedge core_div_clk) begin
        divider_times.push_back($realtime);
        divider_edges.push_back(ring_edges);
    end

    // Ring frequency over the next count divider cycles
    task automatic measure_frequency(input int count, output real hz);
        real t0;
        int e0;
        @(posedge core_div_clk);
        #1.0;
        t0 = divider_times[$];
        e0 = divider_edges[$];
        repeat (count) @(posedge core_div_clk);
        #1.0;
        hz = (divider_edges[$] - e0) / ((divider_times[$] - t0) * 1e-12);
    endtask

    // Ring frequency over the last count divider cycles
    function automatic real recent_frequency(input int count);
        int last;
        last = divider_times.size() - 1;
        if (last < count) return 0.0;
        return (divider_edges[last] - divider_edges[last - count])
               / ((divider_times[last] - divider_times[last - count]) * 1e-12);
    endfunction

    function automatic real target_hz();
        return ratio_value * REFERENCE_HZ;
    endfunction

    function automatic real ppm(input real hz);
        return (hz / target_hz() - 1.0) * 1e6;
    endfunction

    // The model's ring, computed here from its own tables

    function automatic real ring_hz(input int band_index, input real control, input real celsius);
        int segment;
        real low, high, frequency, floor;
        segment = 0;
        while (segment < core.points - 2 && control > core.vco_vctrl[segment + 1]) segment += 1;
        low = core.vco_frequency[band_index][segment];
        high = core.vco_frequency[band_index][segment + 1];
        frequency = low + (control - core.vco_vctrl[segment]) * (high - low)
                    / (core.vco_vctrl[segment + 1] - core.vco_vctrl[segment]);
        frequency *= 1.0 + core.vco_tempco[band_index] * (celsius - core.vco_temperature);
        floor = core.vco_floor[band_index];
        return frequency > floor ? frequency : floor;
    endfunction

    function automatic int search_code(input int celsius);
        if (celsius < 28) return 29;
        if (celsius < 55) return 31;
        if (celsius < 83) return 33;
        return 35;
    endfunction

    // Divider edges that a 64-cycle search window counts for a band, at the preset voltage
    function automatic real search_count(input int band_index, input int register_celsius, input real celsius);
        return ring_hz(band_index, search_code(register_celsius) * core.vdd / 64.0, celsius) / 12.0
               * 64.0 * REFERENCE_PERIOD * 1e-12;
    endfunction

    // The band nearest the target of 64 x ratio / 12 counts at the preset, or its neighbour when their counts are
    // equally near within one
    function automatic bit band_expected(input int found, input int register_celsius, input real celsius);
        int best;
        real distance, best_distance, target;
        best = 0;
        best_distance = 1e9;
        target = 64.0 * ratio_value / 12.0;
        for (int index = 0; index < 16; index += 1) begin
            distance = search_count(index, register_celsius, celsius) - target;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = index;
            end
        end
        if (found == best) return 1'b1;
        if (found != best - 1 && found != best + 1) return 1'b0;
        distance = search_count(found, register_celsius, celsius) - target;
        if (distance < 0.0) distance = -distance;
        return distance - best_distance < 1.0;
    endfunction

    // Static current of one pump side, which a hold draws, and the resistance from vctrl to the DAC's held tap
    function automatic real held_current(input int trim_code, input bit up_side);
        return core.pump_current[trim_code] * (1.0 + (up_side ? 0.5 : -0.5) * core.pump_mismatch);
    endfunction

    function automatic real hold_resistance();
        return core.r1 * core.rspread + core.dac_resistance;
    endfunction

    // Divider edges that a 256-cycle trim window counts with vc1 at the code and one side held on
    function automatic real hold_count(input int band_index, input int dac_code, input int trim_code,
                                       input bit up_side, input real celsius);
        real control;
        control = dac_code * core.vdd / 64.0
                  + (up_side ? 1.0 : -1.0) * held_current(trim_code, up_side) * hold_resistance();
        return ring_hz(band_index, control, celsius) / 8.0 * 256.0 * REFERENCE_PERIOD * 1e-12;
    endfunction

    // The trim before its clamp: 8 + round(ln(target / delta) / ln 1.1), the target scaled by ratio / 12
    function automatic real scaled_target(input int target);
        return target * ratio_value / 12.0;
    endfunction

    function automatic int trim_unclamped(input int up, input int dn, input int target);
        return 8 + $rtoi($floor($ln(scaled_target(target) / real'(up - dn)) / $ln(1.1) + 0.5));
    endfunction

    function automatic int trim_formula(input int up, input int dn, input int target);
        int result;
        result = trim_unclamped(up, dn, target);
        return result < 0 ? 0 : (result > 15 ? 15 : result);
    endfunction

    // The preset code before its clamp: the code that brings the mean of the two counts to 32 x ratio (384 at 12),
    // at the nominal hold span
    function automatic int code_unclamped(input int up, input int dn, input int preset_code);
        return preset_code + $rtoi($floor(HOLD_SPAN * (64.0 * ratio_value - up - dn) / (8.0 * (up - dn)) + 0.5));
    endfunction

    function automatic int code_formula(input int up, input int dn, input int preset_code);
        int result;
        result = code_unclamped(up, dn, preset_code);
        return result < 20 ? 20 : (result > 44 ? 44 : result);
    endfunction

    // Control voltage that moves the ring by a share of the target, from the local slope of its band
    function automatic real control_step(input int band_index, input real control, input real share, input real celsius);
        real slope;
        slope = (ring_hz(band_index, control + 0.005, celsius) - ring_hz(band_index, control - 0.005, celsius)) / 0.01;
        return share * target_hz() / slope;
    endfunction

    // Drift register that compensates the model's tempco at the band's lock voltage (LSB 1/256 code per C)
    function automatic int drift_register(input int band_index, input real control, input real celsius);
        real codes_per_c;
        codes_per_c = -control_step(band_index, control, core.vco_tempco[band_index], celsius) * 64.0 / core.vdd;
        return $rtoi($floor(codes_per_c * 256.0 + 0.5));
    endfunction

    // Sequences

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
    endtask

    task automatic start_up(input int celsius, input int drift, input bit seeds, input bit spread);
        if (core.temperature != celsius) core.set_temperature(celsius);
        reset_logic();
        write_register(TEMPERATURE, celsius);
        write_register(DRIFT, drift & 8'hff);
        if (seeds) begin
            write_register(SEED1, 32'h4b3a21);
            write_register(SEED2, 32'h9e0c57);
            write_register(SEED3, 32'h21f6d3);
        end
        if (ratio_at_start != RATIO_TWELVE) write_register(RATIO, ratio_at_start);
        write_register(CONTROL, spread ? (ENABLE | SPREAD) : ENABLE);
        enabled_at = $realtime;
    endtask

    task automatic wait_lock(input real limit_ps, output bit locked);
        real deadline;
        deadline = $realtime + limit_ps;
        while (lock !== 1'b1 && $realtime < deadline) @(posedge ref_clk);
        locked = lock === 1'b1;
    endtask

    task automatic wait_state(input int state, input real limit_ps, output bit reached);
        real deadline;
        deadline = $realtime + limit_ps;
        while (dut.sequence_control.state != state && $realtime < deadline) @(posedge ref_clk);
        reached = dut.sequence_control.state == state;
    endtask

    task automatic read_limits(output bit trim_clamped, output bit preset_clamped, output bit ratio_refused,
                               output int reruns);
        logic [31:0] word;
        read_register(LIMITS, word);
        trim_clamped = word[0];
        preset_clamped = word[1];
        ratio_refused = word[2];
        reruns = word[4:3];
    endtask

    // Band, counts, trim and its clamp bit of the last calibration against the model's tables and the trim
    // formula. The count difference that the chosen trim gives in the model must then be near the target, which
    // is what the trim is for.
    task automatic check_calibration(input int register_celsius, input real celsius, input int count_shift);
        status_t status;
        logic [31:0] counts;
        int up, dn, preset_code, reruns, expected_trim;
        real expected_up, expected_dn, trimmed;
        bit trim_clamped, preset_clamped, ratio_refused;
        read_status(status);
        read_register(TRIM_COUNTS, counts);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        dn = counts[11:0];
        up = counts[23:12];
        preset_code = search_code(register_celsius);
        expected_up = hold_count(status.band, preset_code, 8, 1'b1, celsius);
        expected_dn = hold_count(status.band, preset_code, 8, 1'b0, celsius) + count_shift;
        expected_trim = trim_formula(up, dn, TARGET_DEFAULT);
        trimmed = hold_count(status.band, preset_code, status.trim, 1'b1, celsius)
                  - hold_count(status.band, preset_code, status.trim, 1'b0, celsius);
        $display({"calibration: band %0d, counts %0d and %0d (model %.1f and %.1f), trim %0d, code %0d, ",
                  "%.1f counts at the trim"}, status.band, up, dn, expected_up, expected_dn, status.trim, status.code,
                 trimmed);
        check(band_expected(status.band, register_celsius, celsius),
              $sformatf("band %0d is the one nearest %.3f GHz at preset code %0d", status.band, target_hz() / 1e9,
                        preset_code));
        check(up - expected_up < 1.5 && expected_up - up < 1.5,
              $sformatf("count with up held within 1.5 of the model's %.1f", expected_up));
        check(dn - expected_dn < 1.5 && expected_dn - dn < 1.5,
              $sformatf("count with dn held within 1.5 of the model's %.1f", expected_dn));
        check(status.trim == expected_trim, $sformatf("trim %0d is the formula's %0d", status.trim, expected_trim));
        check(trim_clamped == (expected_trim != trim_unclamped(up, dn, TARGET_DEFAULT)),
              $sformatf("trim clamp bit %0d", trim_clamped));
        if (!trim_clamped)
            check(trimmed > 0.9 * scaled_target(TARGET_DEFAULT) && trimmed < 1.1 * scaled_target(TARGET_DEFAULT),
                  $sformatf("the model's count difference at trim %0d is %.1f, within 10%% of the target %.1f",
                            status.trim, trimmed, scaled_target(TARGET_DEFAULT)));
        check(dut.sequence_control.trim == status.trim && trim == status.trim, "trim register drives the pins");
    endtask

    task automatic check_preset_code(input int register_celsius);
        logic [31:0] counts;
        int up, dn, preset_code, expected, reruns;
        bit trim_clamped, preset_clamped, ratio_refused;
        read_register(TRIM_COUNTS, counts);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        dn = counts[11:0];
        up = counts[23:12];
        preset_code = search_code(register_celsius);
        expected = code_formula(up, dn, preset_code);
        check(dut.calculator.code == expected,
              $sformatf("preset code %0d is the formula's %0d", dut.calculator.code, expected));
        check(preset_clamped == (expected != code_unclamped(up, dn, preset_code)),
              $sformatf("preset clamp bit %0d", preset_clamped));
    endtask

    task automatic check_frequency_at(input real when_ps, input real limit_ppm, input string what);
        real hz;
        if ($realtime < when_ps) #(when_ps - $realtime);
        measure_frequency(64, hz);
        check(ppm(hz) <= limit_ppm && ppm(hz) >= -limit_ppm,
              $sformatf("%s: %.1f ppm over 64 divider cycles (limit %.0f)", what, ppm(hz), limit_ppm));
    endtask

    // The offset that the last walk read, against the model's comparator at the held vctrl
    task automatic check_offset();
        int offset, expected;
        bit limited;
        read_offset(offset, limited);
        expected = $rtoi($ceil((walk_control + core.comparator_offset) * 64.0 / core.vdd)) - 1 - walk_base;
        check(walks > 0 && !limited == (expected > -4 && expected < 3),
              $sformatf("offset walk from code %0d ended within its range, or at its end for an offset beyond it",
                        walk_base));
        if (expected > 3) expected = 3;
        if (expected < -3) expected = -3;
        check(offset == expected, $sformatf("comparator offset %0d codes, the model's %0d (%.1f mV), walk of %0d cycles",
                                            offset, expected, core.comparator_offset * 1e3, walk_cycles));
    endtask

    // Standby from lock: the code found by the approximation less the offset, and the analog blocks off
    task automatic enter_standby(output int stored);
        status_t status;
        real control, hold, sensed, residual;
        int expected, offset;
        bit reached, limited;
        read_offset(offset, limited);
        core.sample(control, hold);
        sensed = control + core.comparator_offset;
        expected = $rtoi($ceil(sensed * 64.0 / core.vdd)) - 1 - offset;
        standby = 1'b1;
        wait_state(STANDBY_STATE, 1e6, reached);
        check(reached, "standby reached within 1 us");
        repeat (2) @(posedge ref_clk);
        check(en === 1'b0 && en_vco === 1'b0 && en_pump === 1'b0 && preset_vc1 === 1'b0 && preset_vctrl === 1'b0,
              "bias, oscillator, pump and presets off in standby");
        read_status(status);
        stored = status.stored_code;
        residual = stored - control * 64.0 / core.vdd;
        check(status.cal_valid, "calibration valid after standby from lock");
        check(status.stored_code >= expected - 1 && status.stored_code <= expected + 1,
              $sformatf("stored code %0d within one of %0d, the code below vctrl %.4f V and the offset, less %0d",
                        status.stored_code, expected, control, offset));
        check(residual > -1.0 && residual < 1.0,
              $sformatf("stored code %0d within one code of vctrl (%+.2f codes)", stored, residual));
    endtask

    // Cases

    task automatic cold_start();
        bit locked;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, $sformatf("lock asserted %.2f us after enable (limit 8)", ($realtime - enabled_at) / 1e6));
        check_calibration(25, 25.0, 0);
        check_preset_code(25);
        check_offset();
        check_frequency_at(enabled_at + 5e6, 100.0, "cold start, 5 us after enable");
        check(calibrations == 1 && closes == 1, $sformatf("one calibration and one close (%0d, %0d)",
                                                          calibrations, closes));
        check(!cal_fail && lock_falls == 0, "no cal_fail and no loss of lock");
    endtask

    task automatic cold_start_hot();
        bit locked;
        start_up(110, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, $sformatf("lock asserted %.2f us after enable (limit 8)", ($realtime - enabled_at) / 1e6));
        check(dut.sequence_control.search_code == 6'd35, "search preset code 35 for 110 C");
        check_calibration(110, 110.0, 0);
        check_preset_code(110);
        check_frequency_at(enabled_at + 5e6, 100.0, "cold start hot, 5 us after enable");
        check(calibrations == 1 && !cal_fail, "one calibration and no cal_fail");
    endtask

    task automatic silent_seeds();
        bit locked;
        start_up(25, 0, 1'b0, 1'b0);
        watch_silent = 1'b1;
        wait_lock(8e6, locked);
        check(locked, "lock asserted with the default seeds");
        #2e6;
        check(moduli_seen > 500 && moduli_off_twelve == 0,
              $sformatf("modulus 12 on all %0d closed-loop divider cycles (%0d not)", moduli_seen, moduli_off_twelve));
    endtask

    task automatic relock();
        bit locked;
        int stored, calibrations_before;
        real wake_at;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "lock before standby");
        check_offset();
        #1e6;
        enter_standby(stored);
        #2e6;
        calibrations_before = calibrations;
        standby = 1'b0;
        wake_at = $realtime;
        wait_lock(2e6, locked);
        check(locked, $sformatf("lock %.3f us after wake", ($realtime - wake_at) / 1e6));
        check(calibrations == calibrations_before, "no search on wake with the temperature unchanged");
        check_frequency_at(wake_at + 1e6, 100.0, "relock, 1 us after wake");
    endtask

    // Offsets beyond the walk's three codes either way: the walk stops at its end and says so
    task automatic offset_beyond();
        bit locked, reached;
        core.comparator_offset = 3.0 * OFFSET_BUDGET;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "lock with the offset at three times its budget");
        check_offset();
        core.comparator_offset = -3.0 * OFFSET_BUDGET;
        write_register(CONTROL, ENABLE | START);
        wait_state(PRESET_STATE, 2e6, reached);
        wait_lock(8e6, locked);
        check(reached && locked, "lock after a calibration with the offset at minus three times its budget");
        check(walks == 2, $sformatf("two offset walks (%0d)", walks));
        check_offset();
    endtask

    task automatic relock_drift();
        bit locked;
        int stored, calibrations_before, coefficient;
        real wake_at, control, hold;
        status_t status;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "lock before standby");
        #1e6;
        read_status(status);
        core.sample(control, hold);
        coefficient = drift_register(status.band, control, 25.0);
        write_register(DRIFT, coefficient & 8'hff);
        enter_standby(stored);
        core.set_temperature(85.0);
        write_register(TEMPERATURE, 85);
        #2e6;
        calibrations_before = calibrations;
        standby = 1'b0;
        wake_at = $realtime;
        repeat (8) @(posedge ref_clk);
        check(dut.standby_control.wake_code == stored + $rtoi($floor(coefficient * 60.0 / 256.0 + 0.5)),
              $sformatf("wake code %0d is the stored %0d plus %0d x 60 C / 256", dut.standby_control.wake_code,
                        stored, coefficient));
        wait_lock(2e6, locked);
        check(locked, $sformatf("lock %.3f us after wake at 85 C", ($realtime - wake_at) / 1e6));
        check(calibrations == calibrations_before, "no search on wake with the drift compensated");
        check_frequency_at(wake_at + 1e6, 100.0, "relock after 60 C, 1 us after wake");
    endtask

    task automatic warmed_standby(input bit compensated);
        bit locked, reached;
        int stored, calibrations_before, closes_before, restarts_before, coefficient;
        real wake_at, control, hold;
        status_t status;
        start_up(0, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "lock at 0 C");
        #1e6;
        read_status(status);
        core.sample(control, hold);
        coefficient = compensated ? drift_register(status.band, control, 0.0) : 0;
        $display("drift register %0d", coefficient);
        write_register(DRIFT, coefficient & 8'hff);
        enter_standby(stored);
        core.set_temperature(110.0);
        write_register(TEMPERATURE, 110);
        #2e6;
        calibrations_before = calibrations;
        closes_before = closes;
        restarts_before = restarts;
        standby = 1'b0;
        wake_at = $realtime;
        wait_state(PRESET_STATE, 2e6, reached);
        check(reached, $sformatf("search reruns %.3f us after wake at 110 C", ($realtime - wake_at) / 1e6));
        if (compensated)
            check(restarts == restarts_before, "the wake code is outside the window, so the ring is not restarted on it");
        else
            check(restarts == restarts_before + 1 && closes == closes_before,
                  "the ring restarted on the stored code, and the alignment failed before the pump came on");
        check(dut.sequence_control.rerun, "rerun marked");
        wait_lock(6e6, locked);
        check(locked, $sformatf("lock %.3f us after wake", ($realtime - wake_at) / 1e6));
        check(calibrations == calibrations_before + 1 && !cal_fail, "one rerun and no cal_fail");
        check_calibration(110, 110.0, 0);
        check_frequency_at(wake_at + 5e6, 100.0, "relock with search, 5 us after wake");
    endtask

    task automatic cannot_calibrate();
        bit reached;
        start_up(25, 0, 1'b1, 1'b0);
        wait_state(FAIL_STATE, 20e6, reached);
        repeat (2) @(posedge ref_clk);
        check(reached && cal_fail, $sformatf("cal_fail %.2f us after enable", ($realtime - enabled_at) / 1e6));
        check(calibrations == 3, $sformatf("the calibration ran three times, two of them reruns (%0d)", calibrations));
        #10e6;
        check(calibrations == 3 && dut.sequence_control.state == FAIL_STATE, "no further rerun in 10 us");
        check(en === 1'b0 && en_vco === 1'b0 && en_pump === 1'b0, "analog blocks off after cal_fail");
        check(lock_rises == 0, "lock never asserted");
    endtask

    task automatic no_divider();
        bit reached;
        divider_cut = 1'b1;
        start_up(25, 0, 1'b1, 1'b0);
        wait_state(FAIL_STATE, 5e6, reached);
        repeat (2) @(posedge ref_clk);
        check(reached && cal_fail, $sformatf("cal_fail %.2f us after enable with no divider clock",
                                             ($realtime - enabled_at) / 1e6));
        #5e6;
        check(calibrations == 1 && closes == 0, "no rerun and no close");
        check(lock_rises == 0, "lock never asserted");
    endtask

    task automatic trim_count_off_by_one();
        bit reached, locked;
        logic [31:0] counts;
        int up, dn, preset_code, expected_trim, expected_code;
        status_t status;
        start_up(25, 0, 1'b1, 1'b0);
        wait_state(TRIM_COUNT_STATE, 5e6, reached);
        while (reached && !dut.sequence_control.trim_down) begin
            @(posedge ref_clk);
            wait_state(TRIM_COUNT_STATE, 5e6, reached);
        end
        check(reached, "second trim count started");
        repeat (100) @(posedge ref_clk);

        // One extra edge into the logic between two divider edges
        @(negedge core_div_clk);
        #300.0 glitch = 1'b1;
        #200.0 glitch = 1'b0;

        wait_lock(8e6, locked);
        check(locked, "lock after a count with one edge too many");
        check_calibration(25, 25.0, 1);
        read_register(TRIM_COUNTS, counts);
        read_status(status);
        dn = counts[11:0];
        up = counts[23:12];
        preset_code = dut.calculator.code;
        expected_trim = trim_formula(up, dn - 1, TARGET_DEFAULT);
        expected_code = code_formula(up, dn - 1, search_code(25));
        check(status.trim - expected_trim <= 1 && expected_trim - status.trim <= 1,
              $sformatf("trim %0d within one step of the true count's %0d", status.trim, expected_trim));
        check(preset_code - expected_code <= 1 && expected_code - preset_code <= 1,
              $sformatf("preset code %0d within one of the true count's %0d", preset_code, expected_code));
    endtask

    task automatic standby_in_calibration();
        bit locked, reached;
        int stored;
        status_t status;
        logic [31:0] standby_word;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "first lock");
        #1e6;
        enter_standby(stored);
        standby = 1'b0;
        wait_lock(2e6, locked);
        check(locked, "lock after the wake");

        // A new calibration, interrupted by standby during its search
        write_register(CONTROL, ENABLE | START);
        wait_state(SEARCH_COUNT_STATE, 2e6, reached);
        check(reached, "search running again");
        standby = 1'b1;
        repeat (6) @(posedge ref_clk);
        check(en === 1'b0 && en_vco === 1'b0 && preset_vc1 === 1'b0 && preset_vctrl === 1'b0,
              "analog blocks off within six cycles");
        read_status(status);
        check(!status.cal_valid, "calibration not valid after standby in the search");
        read_register(STANDBY, standby_word);
        check(status.stored_code == stored, "stored code kept from the last lock");
        #1e6;
        standby = 1'b0;
        wait_state(PRESET_STATE, 1e6, reached);
        check(reached && calibrations == 3, $sformatf("wake runs the whole calibration (%0d)", calibrations));
        wait_lock(8e6, locked);
        check(locked, "lock after the calibration");
        check_calibration(25, 25.0, 0);
    endtask

    task automatic near_rail_running();
        bit locked, trim_clamped, preset_clamped, ratio_refused;
        int reruns;
        real flagged_at;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "first lock");
        #1e6;
        core.start_in_lock(0.15, 0.15);
        flagged_at = $realtime;
        repeat (16) @(posedge ref_clk);
        check(lock === 1'b0, "lock dropped within 16 cycles of vctrl leaving the window");
        wait_lock(8e6, locked);
        check(locked && calibrations == 2, $sformatf("rerun and lock again %.2f us later",
                                                      ($realtime - flagged_at) / 1e6));
        repeat (2) @(posedge ref_clk);
        check_calibration(25, 25.0, 0);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(!cal_fail && reruns == 1, $sformatf("no cal_fail, one rerun counted after the lock (%0d)", reruns));
    endtask

    task automatic lock_from_one_percent();
        bit locked;
        real control, hold, step, error_at_lock;
        int band_index;
        start_up(25, 0, 1'b1, 1'b0);
        @(posedge dut.pump_on);
        band_index = band;
        core.sample(control, hold);
        step = control_step(band_index, control, -0.01, 25.0);
        core.start_in_lock(control + step, hold + step);
        $display("loop closed 1%% slow: vctrl %.4f V moved by %.4f V", control, step);
        wait_lock(6e6, locked);
        error_at_lock = ppm(recent_frequency(64));
        check(locked, "lock from 1% slow");
        check(error_at_lock < 2000.0 && error_at_lock > -2000.0,
              $sformatf("error over the 64 divider cycles before lock %.0f ppm (limit 2000)", error_at_lock));
        check_frequency_at($realtime + 1e6, 100.0, "1 us after lock");
    endtask

    // The ring restarted half a DAC step fast, the plan's largest preset error, so that its first feedback edge
    // comes early. Run hot, where the lock voltage sits high in the window and a wrong first pulse reaches vhi.
    task automatic close_fast();
        bit locked;
        real control, hold, step;
        start_up(110, 0, 1'b1, 1'b0);
        wait (dut.sequence_control.state == HOLD_STATE);
        @(posedge en_vco);
        core.sample(control, hold);
        step = control_step(band, control, 0.004, 110.0);
        core.start_in_lock(control + step, hold + step);
        $display("restarted 0.4%% fast: vctrl %.4f V moved by %.4f V", control, step);
        wait_lock(6e6, locked);
        check(locked, "lock after a restart 0.4% fast");
        check(calibrations == 1 && !cal_fail, "no rerun and no cal_fail");
        check_frequency_at($realtime + 1e6, 100.0, "1 us after lock");
    endtask

    // A pump far from its nominal current: the trim moves it back, so that the product of the currents, R1 and
    // the ring's gain is near the target again
    task automatic pump_off_nominal(input bit low_current);
        status_t status;
        cold_start();
        read_status(status);
        if (low_current) check(status.trim > 8, $sformatf("trim %0d above the middle for a weak pump", status.trim));
        else check(status.trim < 6, $sformatf("trim %0d well below the middle for a strong pump", status.trim));
    endtask

    // The divider clock into the logic replaced for the first cycles of one hold count, by the bench's own clock
    // of the given period or, for a period of 0, by no edges at all
    task automatic alter_count(input bit down_count, input int cycles, input real period);
        bit reached;
        real ends_at;
        wait_state(TRIM_COUNT_STATE, 8e6, reached);
        while (reached && dut.sequence_control.trim_down != down_count) begin
            @(posedge ref_clk);
            wait_state(TRIM_COUNT_STATE, 8e6, reached);
        end
        if (down_count) check(reached, "down count started");
        else check(reached, "up count started");
        ends_at = $realtime + cycles * REFERENCE_PERIOD;
        divider_cut = 1'b1;
        if (period > 0.0) begin
            while ($realtime + period / 2.0 < ends_at) #(period / 2.0) glitch = !glitch;
        end
        if ($realtime < ends_at) #(ends_at - $realtime);
        glitch = 1'b0;
        divider_cut = 1'b0;
    endtask

    // The trim's result after altered counts: exactly the expected clamp bits, the clamped ends, and the formulas
    task automatic check_clamps(input string what, input bit trim_expected, input bit preset_expected);
        bit trim_clamped, preset_clamped, ratio_refused;
        int reruns, up, dn;
        logic [31:0] counts;
        wait (dut.sequence_control.state == APPROACH_STATE);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        read_register(TRIM_COUNTS, counts);
        dn = counts[11:0];
        up = counts[23:12];
        $display("%s: counts %0d and %0d, trim %0d, code %0d", what, up, dn, trim, code);
        check(trim_clamped == trim_expected && preset_clamped == preset_expected && !ratio_refused,
              $sformatf("%s: trim clamp bit %0d and preset clamp bit %0d, refusal bit clear", what, trim_clamped,
                        preset_clamped));
        if (trim_expected)
            check(trim == (trim_unclamped(up, dn, TARGET_DEFAULT) < 0 ? 4'd0 : 4'd15),
                  $sformatf("%s: trim %0d at its end", what, trim));
        else
            check(trim == trim_formula(up, dn, TARGET_DEFAULT), $sformatf("%s: trim %0d is the formula's", what, trim));
        check(trim_clamped == (trim_formula(up, dn, TARGET_DEFAULT) != trim_unclamped(up, dn, TARGET_DEFAULT)),
              $sformatf("%s: the formula clamps the trim as the logic does", what));
        check_preset_code(25);
    endtask

    // Each clamp alone, in each direction, then a calibration that clears both bits. The counts are altered at
    // the logic's divider input: the down count cut for 64 cycles (trim low), most of both counts replaced by a
    // 457 MHz clock (trim high), both counts sped up or cut for 64 cycles (preset low, preset high).
    task automatic clamped_codes();
        bit locked, trim_clamped, preset_clamped, ratio_refused;
        int reruns;
        start_up(25, 0, 1'b1, 1'b0);
        alter_count(1'b1, 64, 0.0);
        check_clamps("trim low", 1'b1, 1'b0);
        check(trim == 4'd0, "trim low: trim 0");

        write_register(CONTROL, ENABLE | START);
        alter_count(1'b0, 192, 2190.0);
        alter_count(1'b1, 192, 2190.0);
        check_clamps("trim high", 1'b1, 1'b0);
        check(trim == 4'd15, "trim high: trim 15");

        write_register(CONTROL, ENABLE | START);
        alter_count(1'b0, 64, 810.0);
        alter_count(1'b1, 64, 810.0);
        check_clamps("preset low", 1'b0, 1'b1);
        check(code == 6'd20, $sformatf("preset low: code %0d", code));

        write_register(CONTROL, ENABLE | START);
        alter_count(1'b0, 64, 0.0);
        alter_count(1'b1, 64, 0.0);
        check_clamps("preset high", 1'b0, 1'b1);
        check(code == 6'd44, $sformatf("preset high: code %0d", code));

        write_register(CONTROL, ENABLE | START);
        wait_lock(8e6, locked);
        check(locked && calibrations == 5, $sformatf("lock after the fifth calibration (%0d)", calibrations));
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(!trim_clamped && !preset_clamped, "a clean trim clears both clamp bits");
        check_calibration(25, 25.0, 0);
        check_preset_code(25);
    endtask

    // A part trimmed away from 8 that reruns: the holds run at 8 again and find the same trim
    task automatic rerun_from_trim();
        bit locked;
        int first_trim, first_up, first_dn, up, dn, counts_before;
        logic [31:0] counts;
        status_t status;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "first lock");
        read_status(status);
        read_register(TRIM_COUNTS, counts);
        first_trim = status.trim;
        first_dn = counts[11:0];
        first_up = counts[23:12];
        check(first_trim != 8, $sformatf("first trim %0d is not the middle one", first_trim));
        #1e6;
        counts_before = trim_counts_seen;
        core.start_in_lock(0.15, 0.15);
        repeat (16) @(posedge ref_clk);
        check(lock === 1'b0, "lock dropped within 16 cycles of vctrl leaving the window");
        wait_lock(8e6, locked);
        check(locked && calibrations == 2, "rerun and lock");
        check(trim_counts_seen > counts_before + 500, "the rerun's counts ran, at trim 8 with the holds as planned");
        read_status(status);
        read_register(TRIM_COUNTS, counts);
        up = counts[23:12];
        dn = counts[11:0];
        check(status.trim == first_trim && up - first_up <= 1 && first_up - up <= 1 && dn - first_dn <= 1
              && first_dn - dn <= 1,
              $sformatf("the rerun finds trim %0d again (%0d) from counts %0d and %0d (%0d and %0d)", first_trim,
                        status.trim, up, dn, first_up, first_dn));
        check_calibration(25, 25.0, 0);
    endtask

    // Standby during the down hold of a rerun, after a standby from lock has set cal_valid: everything off at once,
    // holds released and the matching loop tracking, cal_valid cleared and the whole calibration on the wake
    task automatic standby_in_trim();
        bit reached, locked;
        int stored;
        status_t status;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "first lock");
        enter_standby(stored);
        standby = 1'b0;
        wait_lock(2e6, locked);
        read_status(status);
        check(locked && status.cal_valid, "lock after the wake, calibration valid");

        core.start_in_lock(0.15, 0.15);
        wait_state(TRIM_COUNT_STATE, 5e6, reached);
        while (reached && !dut.sequence_control.trim_down) begin
            @(posedge ref_clk);
            wait_state(TRIM_COUNT_STATE, 5e6, reached);
        end
        check(reached && calibrations == 2, "down count of the rerun started");
        repeat (100) @(posedge ref_clk);
        standby = 1'b1;
        repeat (6) @(posedge ref_clk);
        check(en === 1'b0 && en_vco === 1'b0 && en_pump === 1'b0 && preset_vc1 === 1'b0 && preset_vctrl === 1'b0,
              "bias, oscillator, pump and presets off within six cycles");
        check(hold_up === 1'b0 && hold_dn === 1'b0 && track === 1'b1, "holds released and the matching loop tracking");
        read_status(status);
        check(!status.cal_valid && status.state == STANDBY_STATE, "standby, calibration not valid");
        #1e6;
        standby = 1'b0;
        wait_state(PRESET_STATE, 1e6, reached);
        check(reached && calibrations == 3, $sformatf("wake runs the whole calibration (%0d)", calibrations));
        wait_lock(8e6, locked);
        check(locked, "lock after the calibration");
        check_calibration(25, 25.0, 0);
        check_preset_code(25);
    endtask

    // vctrl forced out of the window 1 us after every lock: two reruns, then cal_fail
    bit flag_every_lock = 1'b0;

    always @(posedge lock) if (flag_every_lock) begin
        #1e6;
        if (lock === 1'b1) core.start_in_lock(0.15, 0.15);
    end

    task automatic flag_after_every_lock();
        bit reached;
        flag_every_lock = 1'b1;
        start_up(25, 0, 1'b1, 1'b0);
        wait_state(FAIL_STATE, 40e6, reached);
        repeat (2) @(posedge ref_clk);
        check(reached && cal_fail, $sformatf("cal_fail %.2f us after enable", ($realtime - enabled_at) / 1e6));
        check(lock_rises == 3 && calibrations == 3,
              $sformatf("three locks and three calibrations, two of them reruns (%0d, %0d)", lock_rises, calibrations));
        #10e6;
        check(calibrations == 3 && dut.sequence_control.state == FAIL_STATE, "no further rerun in 10 us");
        check(en === 1'b0 && en_vco === 1'b0 && en_pump === 1'b0, "analog blocks off after cal_fail");
    endtask

    // Standby for 1 us in the search of every rerun, which then runs the whole calibration on the wake
    bit standby_every_rerun = 1'b0;
    int rerun_standbys = 0;

    always @(dut.sequence_control.reruns) if (standby_every_rerun && dut.sequence_control.reruns != 2'd0) begin
        wait (dut.sequence_control.state == SEARCH_COUNT_STATE);
        standby = 1'b1;
        rerun_standbys += 1;
        #1e6;
        standby = 1'b0;
    end

    task automatic standby_in_every_rerun();
        bit reached;
        int trim_clamped, preset_clamped, ratio_refused, reruns;
        flag_every_lock = 1'b1;
        standby_every_rerun = 1'b1;
        start_up(25, 0, 1'b1, 1'b0);
        wait_state(FAIL_STATE, 60e6, reached);
        repeat (2) @(posedge ref_clk);
        check(reached && cal_fail, $sformatf("cal_fail %.2f us after enable", ($realtime - enabled_at) / 1e6));
        check(lock_rises == 3 && rerun_standbys == 2 && calibrations == 5,
              $sformatf("three locks, a standby in each of the two reruns, five calibrations (%0d, %0d, %0d)",
                        lock_rises, rerun_standbys, calibrations));
        #10e6;
        check(calibrations == 5 && dut.sequence_control.state == FAIL_STATE, "no further rerun in 10 us");
    endtask

    // Reference cycles with lock asserted and no standby asked for, counted from each rerun
    bit counting_lock = 1'b0;
    int lock_count = 0;
    int count_at_clear = -1;

    always @(posedge ref_clk) if (counting_lock) begin
        if (lock === 1'b1 && standby === 1'b0) lock_count += 1;
        if (dut.sequence_control.reruns == 2'd0 && count_at_clear < 0) count_at_clear = lock_count;
    end

    // A tile woken for 55 us at a time: the lock of its wakes adds up to 65536 cycles and clears the rerun count,
    // so the reruns that follow start a new allowance of two
    task automatic reruns_over_short_wakes();
        bit locked, reached, trim_clamped, preset_clamped, ratio_refused;
        int reruns, wakes;
        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "first lock");
        core.start_in_lock(0.15, 0.15);
        repeat (16) @(posedge ref_clk);
        lock_count = 0;
        counting_lock = 1'b1;
        wait_lock(8e6, locked);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(locked && reruns == 1, $sformatf("lock after the first rerun, one rerun counted (%0d)", reruns));

        wakes = 0;
        while (count_at_clear < 0 && wakes < 4) begin
            #55e6;
            standby = 1'b1;
            wait_state(STANDBY_STATE, 1e6, reached);
            #1e6;
            standby = 1'b0;
            wakes += 1;
            wait_lock(2e6, locked);
            check(locked, $sformatf("lock after wake %0d", wakes));
        end
        counting_lock = 1'b0;
        check(count_at_clear > 65536 - 16 && count_at_clear < 65536 + 16 && wakes >= 3,
              $sformatf("the rerun count clears after %0d cycles of lock over %0d wakes", count_at_clear, wakes));

        core.start_in_lock(0.15, 0.15);
        repeat (16) @(posedge ref_clk);
        wait_lock(8e6, locked);
        check(locked, "lock after the second rerun");
        #1e6;
        core.start_in_lock(0.15, 0.15);
        repeat (16) @(posedge ref_clk);
        wait_lock(8e6, locked);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(locked && !cal_fail && reruns == 2 && calibrations == 4,
              $sformatf("lock after the third rerun, two counted and no cal_fail (%0d reruns, %0d calibrations)",
                        reruns, calibrations));
    endtask

    // Cold start at one end of the accepted ratios, then the other end written in lock. The write takes vctrl to
    // a rail, and the near-rail flag reruns the calibration at the new ratio.
    task automatic ratio_ends(input logic [31:0] first_word, input logic [31:0] second_word);
        bit locked, trim_clamped, preset_clamped, ratio_refused;
        int celsius, reruns;
        real written_at;
        celsius = $rtoi(core.temperature);
        ratio_at_start = first_word;
        ratio_value = first_word * FRACTION_LSB;
        start_up(celsius, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, $sformatf("lock at %.2f asserted %.2f us after enable at %0d C (limit 8)", ratio_value,
                                ($realtime - enabled_at) / 1e6, celsius));
        check_calibration(celsius, celsius, 0);
        check_preset_code(celsius);
        check_frequency_at(enabled_at + 5e6, 100.0, $sformatf("ratio %.2f, 5 us after enable", ratio_value));
        check(calibrations == 1 && !cal_fail, "one calibration and no cal_fail");

        write_register(RATIO, second_word);
        ratio_value = second_word * FRACTION_LSB;
        written_at = $realtime;
        while (lock === 1'b1 && $realtime < written_at + 2e6) @(posedge ref_clk);
        check(lock !== 1'b1, $sformatf("lock dropped %.3f us after %.2f was written", ($realtime - written_at) / 1e6,
                                       ratio_value));
        wait_lock(10e6, locked);
        check(locked, $sformatf("lock at %.2f, %.2f us after the write", ratio_value, ($realtime - written_at) / 1e6));
        repeat (2) @(posedge ref_clk);
        check_calibration(celsius, celsius, 0);
        check_preset_code(celsius);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(calibrations == 2 && reruns == 1 && !cal_fail,
              $sformatf("one rerun at the new ratio and no cal_fail (%0d calibrations)", calibrations));
        check_frequency_at($realtime + 1e6, 100.0, $sformatf("ratio %.2f, 1 us after lock", ratio_value));
    endtask

    task automatic check_ratio_write(input logic [31:0] written, input logic [31:0] kept, input bit refused);
        bit trim_clamped, preset_clamped, ratio_refused;
        int reruns;
        logic [31:0] word;
        write_register(RATIO, written);
        read_register(RATIO, word);
        read_limits(trim_clamped, preset_clamped, ratio_refused, reruns);
        check(word == kept && ratio_refused == refused,
              $sformatf("RATIO word %0d (%.8f) %0s, %0d read back, refusal bit %0d", written, written * FRACTION_LSB,
                        refused ? "refused" : "taken", word, ratio_refused));
    endtask

    // The words either side of each bound before enable, then refusals in lock with the lock held, and a legal
    // write in lock that the loop follows
    task automatic ratio_writes();
        bit locked;
        real hz, target, written_at;
        logic [31:0] refused [5] = '{RATIO_LOWEST - 1, RATIO_HIGHEST + 1, 32'd83886080, 32'd478150656, 32'hffffffff};
        reset_logic();
        check_ratio_write(RATIO_LOWEST - 1, RATIO_TWELVE, 1'b1);
        check_ratio_write(RATIO_LOWEST, RATIO_LOWEST, 1'b0);
        check_ratio_write(RATIO_HIGHEST + 1, RATIO_LOWEST, 1'b1);
        check_ratio_write(RATIO_HIGHEST, RATIO_HIGHEST, 1'b0);

        start_up(25, 0, 1'b1, 1'b0);
        wait_lock(8e6, locked);
        check(locked, "lock at 12");
        foreach (refused[index]) begin
            check_ratio_write(refused[index], RATIO_TWELVE, 1'b1);
            check(lock === 1'b1, "lock held");
        end
        target = 12.25;
        check_ratio_write($rtoi(target * 16777216.0), $rtoi(target * 16777216.0), 1'b0);
        written_at = $realtime;
        ratio_value = target;
        #(written_at + 5e6 - $realtime);
        measure_frequency(64, hz);
        check(lock === 1'b1 && ppm(hz) < 100.0 && ppm(hz) > -100.0,
              $sformatf("lock and %.1f ppm from %.2f x 312.5 MHz 5 us after the write", ppm(hz), target));
        check(calibrations == 1 && !cal_fail, "no rerun and no cal_fail");
    endtask

    bit pinning = 1'b0;
    real pinned_control = 0.0;

    always begin
        wait (pinning);
        while (pinning) begin
            core.start_in_lock(pinned_control, pinned_control);
            #100.0;
        end
    end

    task automatic pinned_control_case(input bit after_lock);
        bit locked;
        real control, hold, pinned_at;
        int calibrations_before;
        start_up(25, 0, 1'b1, 1'b0);
        if (after_lock) begin
            wait_lock(8e6, locked);
            check(locked, "lock before the control is pinned");
            #1e6;
        end else begin
            @(posedge dut.pump_on);
        end
        core.sample(control, hold);
        pinned_control = control + control_step(band, control, -0.01, 25.0);
        calibrations_before = calibrations;
        pinned_at = $realtime;
        pinning = 1'b1;
        #1e6;
        if (after_lock) check(lock === 1'b0, $sformatf("lock dropped %.3f us after vctrl was pinned 1%% slow",
                                                        (last_lock_fall - pinned_at) / 1e6));
        else check(lock_rises == 0, "lock not asserted with vctrl pinned 1% slow from the close");
        #10e6;
        check(lock === 1'b0 && last_lock_rise < pinned_at, "lock stays low while pinned, 11 us");
        check(calibrations == calibrations_before && !cal_fail, "no rerun (the pinned control is inside the window)");
        pinning = 1'b0;
        wait_lock(6e6, locked);
        check(locked, "lock once released");
    endtask

    task automatic spread();
        bit locked;
        real lock_at, hz, lowest, highest, depth;
        int cycles;
        start_up(25, 0, 1'b1, 1'b1);
        fork
            begin
                wait_lock(8e6, locked);
            end
            begin
                // No spread before lock
                while (lock !== 1'b1) begin
                    @(posedge core_div_clk);
                    if (dut.spread_ratio !== {5'd12, 24'd0} && dut.div_closed) begin
                        $display("note: ratio word %h before lock", dut.spread_ratio);
                        failures += 1;
                        break;
                    end
                end
            end
        join
        check(locked, "lock with spread enabled");
        lock_at = $realtime;

        // Output over 1.25 periods of the triangle
        lowest = 1e12;
        highest = 0.0;
        cycles = 0;
        while (cycles < 10240) begin
            measure_frequency(128, hz);
            cycles += 128;
            if (hz < lowest) lowest = hz;
            if (hz > highest) highest = hz;
        end
        depth = (highest - lowest) / highest * 100.0;
        check(depth >= 0.45 && depth <= 0.55, $sformatf("output spread %.4f%% over windows of 128 divider cycles", depth));
        check(lock === 1'b1 && last_lock_fall < lock_at, "lock held through the spread");
        check(range_errors == 0, $sformatf("modulator range held (%0d out)", range_errors));
    endtask

    // Profile extremes, and the divider cycles from its start to its low turn and back to 12.0
    logic [28:0] profile_lowest = '1;
    logic [28:0] profile_highest = '0;
    int profile_cycles = 0;
    int profile_low_turn = -1;
    int profile_return = -1;

    always @(posedge logic_div_clk) begin
        if (dut.div_spread || profile_cycles > 0) begin
            profile_cycles += 1;
            if (dut.spread_ratio < profile_lowest) profile_lowest = dut.spread_ratio;
            if (dut.spread_ratio > profile_highest) profile_highest = dut.spread_ratio;
            if (dut.profile.phase == 13'd4096 && profile_low_turn < 0) profile_low_turn = profile_cycles;
            if (dut.profile.phase == 13'd0 && profile_low_turn > 0 && profile_return < 0) profile_return = profile_cycles;
        end
    end

    task automatic check_profile();
        check(profile_lowest == {5'd12, 24'd0} - 29'(4096 * 246),
              $sformatf("profile reaches 12 - 4096 x 246 LSB (%.6f)", profile_lowest * FRACTION_LSB));
        check(profile_highest == {5'd12, 24'd0}, "profile returns to 12.0");
        check(profile_low_turn > 0 && profile_return - profile_low_turn == 4096,
              $sformatf("profile turns after 4096 divider cycles and is back at 12.0 4096 later (%0d, %0d)",
                        profile_low_turn, profile_return - profile_low_turn));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error: no +case=NAME");
            $fatal(1);
        end
        rst_n = 1'b0;
        wait (core.loaded);
        $display("case %s", case_name);
        fork
            begin
                if (case_name == "cold_start") cold_start();
                else if (case_name == "cold_start_hot") cold_start_hot();
                else if (case_name == "silent_seeds") silent_seeds();
                else if (case_name == "relock") relock();
                else if (case_name == "offset_plus") begin
                    core.comparator_offset = OFFSET_BUDGET;
                    relock();
                end else if (case_name == "offset_minus") begin
                    core.comparator_offset = -OFFSET_BUDGET;
                    relock();
                end else if (case_name == "offset_beyond") offset_beyond();
                else if (case_name == "relock_drift") relock_drift();
                else if (case_name == "warmed_standby") warmed_standby(1'b0);
                else if (case_name == "warmed_standby_compensated") warmed_standby(1'b1);
                else if (case_name == "cannot_calibrate") cannot_calibrate();
                else if (case_name == "no_divider") no_divider();
                else if (case_name == "trim_count_off_by_one") trim_count_off_by_one();
                else if (case_name == "standby_in_calibration") standby_in_calibration();
                else if (case_name == "near_rail_running") near_rail_running();
                else if (case_name == "lock_from_one_percent") lock_from_one_percent();
                else if (case_name == "close_fast") close_fast();
                else if (case_name == "restart_early") cold_start();
                else if (case_name == "restart_late") cold_start();
                else if (case_name == "pinned_in_lock") pinned_control_case(1'b1);
                else if (case_name == "pinned_from_close") pinned_control_case(1'b0);
                else if (case_name == "pump_weak") pump_off_nominal(1'b1);
                else if (case_name == "pump_strong") pump_off_nominal(1'b0);
                else if (case_name == "clamped_codes") clamped_codes();
                else if (case_name == "rerun_from_trim") rerun_from_trim();
                else if (case_name == "standby_in_trim") standby_in_trim();
                else if (case_name == "flag_after_every_lock") flag_after_every_lock();
                else if (case_name == "ratio_writes") ratio_writes();
                else if (case_name == "standby_in_every_rerun") standby_in_every_rerun();
                else if (case_name == "reruns_over_short_wakes") reruns_over_short_wakes();
                else if (case_name == "ratio_low_to_high" || case_name == "ratio_low_to_high_ss"
                         || case_name == "ratio_low_to_high_ff")
                    ratio_ends(RATIO_LOWEST, RATIO_HIGHEST);
                else if (case_name == "ratio_high_to_low" || case_name == "ratio_high_to_low_ss"
                         || case_name == "ratio_high_to_low_ff")
                    ratio_ends(RATIO_HIGHEST, RATIO_LOWEST);
                else if (case_name == "spread") begin
                    spread();
                    check_profile();
                end else begin
                    $display("error: unknown case %s", case_name);
                    $fatal(1);
                end
            end
            begin
                #(CASE_LIMIT);
                check(1'b0, $sformatf("case finished within %.0f us", CASE_LIMIT / 1e6));
            end
        join_any
        disable fork;
        // The slow ring of that case can't hold a phase, so its closes are not judged
        if (case_name != "cannot_calibrate") check_closes();
        check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)", unknown_samples));
        check(protocol_errors == 0, $sformatf("trim pins and detector holds as planned (%0d off)", protocol_errors));
        check(range_errors == 0, $sformatf("modulator range held (%0d out)", range_errors));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
