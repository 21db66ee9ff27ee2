// Logic of the fabric clock generator.
// The registers, sequencer, frequency counter, trim calculator, lock detector and standby controller run on
// ref_clk. The spread profile, the modulator and the divider edge counter run on div_clk, which stops whenever
// the oscillator is off. Control words reach div_clk through a request and acknowledge, the edge count comes
// back in Gray code, and every comparator and detector output is synchronised before use.
`timescale 1ps/1fs

module pll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        lock,
    output logic        cal_fail,

    // analog core
    output logic        en,
    output logic        en_vco,
    output logic        en_pump,
    output logic        preset_vc1,
    output logic        preset_vctrl,
    output logic        hold_up,
    output logic        hold_dn,
    output logic        track,
    output logic [5:0]  code,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [4:0]  modulus,
    input  logic        div_clk,
    input  logic        up,
    input  logic        dn,
    input  logic        near_low,
    input  logic        near_high,
    input  logic        above
);

    localparam int WORD_BITS = 106;
    localparam logic [28:0] RATIO_RESET = {5'd12, 24'd0};
    localparam logic [WORD_BITS-1:0] WORD_RESET = {72'd0, RATIO_RESET, 5'd0};

    // Resets
    logic ref_rst_n;
    logic div_rst_n;

    reset_sync ref_reset (
        .clk(ref_clk),
        .rst_n(rst_n),
        .rst_sync_n(ref_rst_n)
    );

    reset_sync div_reset (
        .clk(div_clk),
        .rst_n(rst_n),
        .rst_sync_n(div_rst_n)
    );

    // Asynchronous inputs
    logic standby_sync;
    logic near_low_sync, near_high_sync, above_sync;

    bit_sync #(.WIDTH(4)) input_synchroniser (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d({standby, near_low, near_high, above}),
        .q({standby_sync, near_low_sync, near_high_sync, above_sync})
    );

    // Registers
    logic enable, spread_enable, dither_enable, start;
    logic [28:0] ratio;
    logic [7:0] temperature;
    logic signed [7:0] drift;
    logic [23:0] seed1, seed2, seed3;
    logic [7:0] trim_target;
    logic cal_valid, rerun;
    logic [1:0] reruns;
    logic trim_clamped, preset_clamped;
    logic [5:0] stored_code;
    logic [7:0] stored_temperature;
    logic [5:0] wake_code;
    logic wake_in_window;
    logic signed [2:0] comparator_offset;
    logic offset_limited;
    logic [4:0] state_code;
    logic [11:0] count_up, count_dn;

    pll_registers registers (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .addr(reg_addr),
        .wdata(reg_wdata),
        .we(reg_we),
        .rdata(reg_rdata),
        .enable(enable),
        .spread_enable(spread_enable),
        .dither_enable(dither_enable),
        .start(start),
        .ratio(ratio),
        .temperature(temperature),
        .drift(drift),
        .seed1(seed1),
        .seed2(seed2),
        .seed3(seed3),
        .trim_target(trim_target),
        .lock(lock),
        .cal_fail(cal_fail),
        .cal_valid(cal_valid),
        .rerun(rerun),
        .reruns(reruns),
        .trim_clamped(trim_clamped),
        .preset_clamped(preset_clamped),
        .band(band),
        .trim(trim),
        .code(code),
        .stored_code(stored_code),
        .state(state_code),
        .count_up(count_up),
        .count_dn(count_dn),
        .stored_temperature(stored_temperature),
        .wake_code(wake_code),
        .wake_in_window(wake_in_window),
        .comparator_offset(comparator_offset),
        .offset_limited(offset_limited)
    );

    // Divider edges
    logic [11:0] edge_gray;
    logic [11:0] edges;
    logic count_start, count_done;
    logic [8:0] count_cycles;
    logic [11:0] count;

    edge_counter #(.WIDTH(12)) divider_edges (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .gray(edge_gray)
    );

    frequency_counter #(.WIDTH(12)) counter (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .gray(edge_gray),
        .start(count_start),
        .cycles(count_cycles),
        .edges(edges),
        .done(count_done),
        .count(count)
    );

    // Trim
    logic calc_start, calc_done, calc_fail;
    logic [3:0] calc_trim;
    logic [5:0] calc_code;
    logic calc_trim_clamped, calc_preset_clamped;

    // The DAC holds vc1 at the search's preset code through the trim, so code is that code here. RATIO enters in
    // steps of 1/256, and its bit 28 is always clear because the register refuses ratios above 14.08.
    trim_calculator calculator (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .start(calc_start),
        .count_up(count_up),
        .count_dn(count_dn),
        .preset_code(code),
        .target(trim_target),
        .ratio(ratio[27:16]),
        .done(calc_done),
        .fail(calc_fail),
        .trim(calc_trim),
        .code(calc_code),
        .trim_clamped(calc_trim_clamped),
        .preset_clamped(calc_preset_clamped)
    );

    // Lock
    logic pump_on;
    logic near_rail;
    logic wide;

    lock_detector lock_detect (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(pump_on),
        .up(up),
        .dn(dn),
        .edges(edges),
        .near_low(near_low_sync),
        .near_high(near_high_sync),
        .lock(lock),
        .near_rail(near_rail),
        .wide(wide)
    );

    // Standby
    logic store_start, store_done, commit, clear_valid;
    logic offset_start, offset_walk, offset_done;
    logic [5:0] trial_code;

    standby_controller standby_control (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .start(store_start),
        .offset_start(offset_start),
        .offset_walk(offset_walk),
        .code(code),
        .above(above_sync),
        .commit(commit),
        .clear_valid(clear_valid),
        .temperature(temperature),
        .drift(drift),
        .done(store_done),
        .offset_done(offset_done),
        .trial(trial_code),
        .offset(comparator_offset),
        .offset_limited(offset_limited),
        .stored_code(stored_code),
        .stored_temperature(stored_temperature),
        .cal_valid(cal_valid),
        .wake_code(wake_code),
        .wake_in_window(wake_in_window)
    );

    // Sequencer
    logic closed, restart, ratio_eight, word_delivered;

    sequencer sequence_control (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(enable),
        .start(start),
        .standby(standby_sync),
        .temperature(temperature),
        .ratio(ratio),
        .count_start(count_start),
        .count_cycles(count_cycles),
        .count_done(count_done),
        .count(count),
        .calc_start(calc_start),
        .calc_done(calc_done),
        .calc_fail(calc_fail),
        .calc_trim(calc_trim),
        .calc_code(calc_code),
        .calc_trim_clamped(calc_trim_clamped),
        .calc_preset_clamped(calc_preset_clamped),
        .lock(lock),
        .near_rail(near_rail),
        .wide(wide),
        .store_start(store_start),
        .store_done(store_done),
        .offset_start(offset_start),
        .offset_walk(offset_walk),
        .offset_done(offset_done),
        .trial_code(trial_code),
        .commit(commit),
        .clear_valid(clear_valid),
        .cal_valid(cal_valid),
        .wake_code(wake_code),
        .wake_in_window(wake_in_window),
        .closed(closed),
        .restart(restart),
        .ratio_eight(ratio_eight),
        .word_delivered(word_delivered),
        .en(en),
        .en_vco(en_vco),
        .en_pump(en_pump),
        .preset_vc1(preset_vc1),
        .preset_vctrl(preset_vctrl),
        .hold_up(hold_up),
        .hold_dn(hold_dn),
        .track(track),
        .code(code),
        .band(band),
        .trim(trim),
        .cal_fail(cal_fail),
        .rerun(rerun),
        .reruns(reruns),
        .trim_clamped(trim_clamped),
        .preset_clamped(preset_clamped),
        .pump_on(pump_on),
        .state_code(state_code),
        .count_up(count_up),
        .count_dn(count_dn)
    );

    // Control word into div_clk
    logic spread_run;
    logic [WORD_BITS-1:0] word, div_word;

    assign spread_run = spread_enable && lock && closed;
    assign word = {seed3, seed2, seed1, ratio, dither_enable, spread_run, restart, ratio_eight, closed};

    control_crossing #(.WIDTH(WORD_BITS), .RESET_WORD(WORD_RESET)) word_crossing (
        .ref_clk(ref_clk),
        .ref_rst_n(ref_rst_n),
        .word(word),
        .delivered(word_delivered),
        .div_clk(div_clk),
        .div_rst_n(div_rst_n),
        .div_word(div_word)
    );

    // Divider side: profile, modulator and modulus
    logic div_closed, div_restart, div_eight, div_spread, div_dither;
    logic restart_seen;
    logic bump;
    logic [28:0] div_ratio;
    logic [23:0] div_seed1, div_seed2, div_seed3;
    logic modulator_cleared;
    logic modulator_clear;
    logic [19:0] offset;
    logic [28:0] spread_ratio;
    logic [4:0] modulator_modulus;
    logic signed [3:0] modulator_step;

    assign {div_seed3, div_seed2, div_seed1, div_ratio, div_dither, div_spread, div_restart, div_eight, div_closed} = div_word;

    // Each new restart toggle gives one divider cycle of 13, and the modulator and the profile start from their
    // reset states after it. The sequencer toggles it once at each close and again while the detector still
    // shows a wide pulse, so the feedback edge steps one oscillator period at a time until it sits just behind
    // its reference edge.
    assign bump = div_restart != restart_seen;

    // The modulator's clear is held for the whole open loop, where the ring runs, so that it sees edges. It
    // also covers the cycle after the bump, which keeps the modulator's first step where it was.
    assign modulator_clear = modulator_cleared || !div_closed || bump;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            restart_seen <= 1'b0;
            modulator_cleared <= 1'b1;
        end else begin
            restart_seen <= div_restart;
            modulator_cleared <= !div_closed || bump;
        end
    end

    spread_profile profile (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .clear(!div_closed || bump),
        .run(div_spread),
        .offset(offset)
    );

    // Ratio less the offset, as ratio + ~offset + 1
    logic [28:0] spread_ratio_next;

    prefix_adder #(.WIDTH(29)) spread_subtract (
        .a(div_ratio),
        .b(~{9'd0, offset}),
        .carry_in(1'b1),
        .sum(spread_ratio_next)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) spread_ratio <= RATIO_RESET;
        else spread_ratio <= spread_ratio_next;
    end

    sigma_delta modulator (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .clear(modulator_clear),
        .ratio_integer(spread_ratio[28:24]),
        .ratio_fraction(spread_ratio[23:0]),
        .dither_en(div_dither),
        .seed1(div_seed1),
        .seed2(div_seed2),
        .seed3(div_seed3),
        .modulus(modulator_modulus),
        .step(modulator_step)
    );

    assign modulus = !div_closed ? (div_eight ? 5'd8 : 5'd12) : (bump ? 5'd13 : modulator_modulus);

endmodule
