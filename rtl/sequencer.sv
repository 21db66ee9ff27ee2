// Start-up sequencer and standby control on ref_clk.
// A calibration turns the bias on, presets the control voltage from the temperature register and searches the
// band in four binary steps for 64 x RATIO / 12 counts at a ratio of 12. The pump is then trimmed at code 8 from
// two counts at a ratio of 8, with vc1 held at the preset and the pump's up side and then its down side held on
// into R1, and the interpolated code is preset. With the loop open the comparator's offset is read against that
// code. The loop then closes with the oscillator restarted on a reference edge and the divider stepped until each
// feedback edge pairs with its own reference edge. Standby from lock stores the control code for the wake, and a
// near-rail flag reruns the calibration at most twice before it sets cal_fail and stops. The rerun count clears
// after 65536 cycles of lock in all since the last rerun, counted across standby.
`timescale 1ps/1fs

module sequencer (
    input  logic              clk,
    input  logic              rst_n,

    // registers
    input  logic              enable,
    input  logic              start,
    input  logic              standby,
    input  logic [7:0]        temperature,
    input  logic [28:0]       ratio,

    // frequency counter
    output logic              count_start,
    output logic [8:0]        count_cycles,
    input  logic              count_done,
    input  logic [11:0]       count,

    // trim calculator
    output logic              calc_start,
    input  logic              calc_done,
    input  logic              calc_fail,
    input  logic [3:0]        calc_trim,
    input  logic [5:0]        calc_code,
    input  logic              calc_trim_clamped,
    input  logic              calc_preset_clamped,

    // lock detector
    input  logic              lock,
    input  logic              near_rail,
    input  logic              wide,

    // standby controller
    output logic              store_start,
    input  logic              store_done,
    output logic              offset_start,
    output logic              offset_walk,
    input  logic              offset_done,
    input  logic [5:0]        trial_code,
    output logic              commit,
    output logic              clear_valid,
    input  logic              cal_valid,
    input  logic [5:0]        wake_code,
    input  logic              wake_in_window,

    // divider control word
    output logic              closed,
    output logic              restart,
    output logic              ratio_eight,
    input  logic              word_delivered,

    // analog core
    output logic              en,
    output logic              en_vco,
    output logic              en_pump,
    output logic              preset_vc1,
    output logic              preset_vctrl,
    output logic              hold_up,
    output logic              hold_dn,
    output logic              track,
    output logic [5:0]        code,
    output logic [3:0]        band,
    output logic [3:0]        trim,

    // status
    output logic              cal_fail,
    output logic              rerun,
    output logic [1:0]        reruns,
    output logic              trim_clamped,
    output logic              preset_clamped,
    output logic              pump_on,
    output logic [4:0]        state_code,
    output logic [11:0]       count_up,
    output logic [11:0]       count_dn
);

    localparam logic [7:0] BIAS_CYCLES = 8'd32;
    localparam logic [7:0] PRESET_CYCLES = 8'd32;
    localparam logic [7:0] SEARCH_GUARD_CYCLES = 8'd8;
    localparam logic [7:0] TRIM_SETTLE_CYCLES = 8'd32;
    // Settling of the pump's matching loop with the pump idling, to be set from the pump's measured figure
    localparam logic [7:0] TRACK_CYCLES = 8'd48;
    // A held side must last two cycles or more before the detector idles, so that the held flop is set
    localparam logic [2:0] HOLD_ENTRY_CYCLES = 3'd4;
    // Long enough for the preset from code 40 to settle within 0.03 code at the slow corner, because the offset
    // walk reads the comparator against it
    localparam logic [7:0] APPROACH_CYCLES = 8'd48;
    localparam logic [7:0] HOLD_CYCLES = 8'd2;
    localparam logic [7:0] PARK_CYCLES = 8'd8;
    localparam logic [7:0] WAKE_CHECK_CYCLES = 8'd2;
    localparam logic [7:0] WAKE_CYCLES = 8'd32;
    localparam logic [7:0] DELIVERY_LIMIT = 8'd255;
    localparam logic [2:0] ALIGN_CYCLES = 3'd7;
    localparam logic [4:0] ALIGN_STEPS = 5'd13;
    localparam logic [8:0] SEARCH_WINDOW = 9'd64;
    localparam logic [8:0] TRIM_WINDOW = 9'd256;
    localparam logic [3:0] TRIM_MIDDLE = 4'd8;
    localparam logic [1:0] RERUN_LIMIT = 2'd2;

    typedef enum logic [4:0] {
        IDLE = 5'd0,
        BIAS = 5'd1,
        PRESET = 5'd2,
        SEARCH_GUARD = 5'd3,
        SEARCH_COUNT = 5'd4,
        TRIM_SETTLE = 5'd5,
        TRIM_COUNT = 5'd6,
        TRIM_CALC = 5'd7,
        APPROACH = 5'd8,
        HOLD = 5'd9,
        CLOSE = 5'd10,
        RUN = 5'd11,
        STORE = 5'd12,
        PARK = 5'd13,
        STANDBY = 5'd14,
        WAKE = 5'd15,
        FAIL = 5'd16,
        OFFSET = 5'd17,
        TRIM_MATCH = 5'd18
    } state_t;

    typedef enum logic [1:0] {
        DETECT,
        DETECT_IDLE,
        DETECT_UP,
        DETECT_DOWN
    } detector_mode_t;

    state_t state;
    logic [7:0] wait_count;
    logic [5:0] search_code;
    logic [3:0] search_mask;
    logic [3:0] search_base;
    logic search_extra;
    logic below_valid, above_valid;
    logic [3:0] below_band, above_band;
    logic [11:0] below_count, above_count;
    logic [3:0] best_band;
    logic trim_down;
    logic [2:0] align_count;
    logic [4:0] align_steps;
    logic wide_seen;
    logic aligned;
    logic misaligned;
    logic recalibrate;
    logic calibrating;
    logic pump_request;
    logic trim_pump;
    logic [15:0] lock_cycles;
    logic [13:0] count_triple;
    logic [12:0] pair_sum;
    logic [14:0] pair_triple;
    logic count_slow;
    logic below_nearer;
    detector_mode_t detector_mode;
    logic [2:0] held_cycles;

    assign state_code = state;
    assign offset_walk = state == OFFSET;
    assign rerun = reruns != 2'd0;
    assign en_pump = pump_on || trim_pump;

    // Search preset from the temperature register, a quarter of 0 to 110 C each
    always_comb begin
        if (temperature < 8'd28) search_code = 6'd29;
        else if (temperature < 8'd55) search_code = 6'd31;
        else if (temperature < 8'd83) search_code = 6'd33;
        else search_code = 6'd35;
    end

    // Search target of 16 RATIO / 3 counts, compared exactly as 3 count x 2^20 against the RATIO word
    assign count_triple = {2'b0, count} + {1'b0, count, 1'b0};
    assign count_slow = {count_triple, 20'd0} <= {5'd0, ratio};

    // Nearest of the two candidates, ties to the lower band. With none below, band 0 was measured as an extra step.
    assign pair_sum = {1'b0, below_count} + {1'b0, above_count};
    assign pair_triple = {2'b0, pair_sum} + {1'b0, pair_sum, 1'b0};
    assign below_nearer = {pair_triple, 19'd0} >= {5'd0, ratio};

    always_comb begin
        if (!below_valid) best_band = above_band;
        else if (!above_valid) best_band = below_band;
        else if (below_nearer) best_band = below_band;
        else best_band = above_band;
    end

    // The alignment ends at the last of its watched cycles. A divider still off after every step means an
    // oscillator several percent off, which is handled as a near-rail flag.
    assign aligned = state == CLOSE && word_delivered && align_count == ALIGN_CYCLES && !wide_seen && !wide;
    assign misaligned = state == CLOSE && word_delivered && align_count == ALIGN_CYCLES && (wide_seen || wide)
                        && align_steps == ALIGN_STEPS;
    assign recalibrate = (state == RUN && near_rail) || misaligned;

    assign calibrating = state == BIAS || state == PRESET || state == SEARCH_GUARD || state == SEARCH_COUNT
                         || state == TRIM_MATCH || state == TRIM_SETTLE || state == TRIM_COUNT
                         || state == TRIM_CALC || state == APPROACH || state == OFFSET || state == HOLD
                         || state == CLOSE;

    // Detector inputs. With the loop open the detector idles, so that it never pumps into a preset node.
    always_comb begin
        case (state)
            PRESET, SEARCH_GUARD, SEARCH_COUNT, TRIM_MATCH, TRIM_CALC, APPROACH, OFFSET, HOLD, WAKE:
                detector_mode = DETECT_IDLE;
            TRIM_SETTLE, TRIM_COUNT: if (trim_down) detector_mode = DETECT_DOWN;
                                     else detector_mode = DETECT_UP;
            default: detector_mode = DETECT;
        endcase
    end

    // Idle is entered only from a held side that has lasted a few cycles. Straight from normal running the
    // forced inputs can leave one flop set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_up <= 1'b0;
            hold_dn <= 1'b0;
            held_cycles <= '0;
        end else begin
            held_cycles <= held_cycles == HOLD_ENTRY_CYCLES ? held_cycles : held_cycles + 1'b1;
            case (detector_mode)
                DETECT_UP: begin
                    if (!(hold_up && !hold_dn)) held_cycles <= '0;
                    hold_up <= 1'b1;
                    hold_dn <= 1'b0;
                end
                DETECT_DOWN: begin
                    if (!(!hold_up && hold_dn)) held_cycles <= '0;
                    hold_up <= 1'b0;
                    hold_dn <= 1'b1;
                end
                DETECT_IDLE: if (!hold_up && !hold_dn) begin
                    hold_up <= 1'b1;
                    held_cycles <= '0;
                end else if (!(hold_up && hold_dn) && held_cycles == HOLD_ENTRY_CYCLES) begin
                    hold_up <= 1'b1;
                    hold_dn <= 1'b1;
                end
                default: begin
                    hold_up <= 1'b0;
                    hold_dn <= 1'b0;
                end
            endcase
        end
    end

    // The matching loop tracks except through the two holds, and the pump runs for the whole trim
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b1;
            trim_pump <= 1'b0;
        end else begin
            track <= !(state == TRIM_SETTLE || state == TRIM_COUNT);
            trim_pump <= state == TRIM_MATCH || state == TRIM_SETTLE || state == TRIM_COUNT || state == TRIM_CALC;
        end
    end

    // The pump turns on at the falling reference edge, half a cycle after the request, where the detector of a
    // loop near lock gives no pulse.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) pump_on <= 1'b0;
        else pump_on <= pump_request;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            wait_count <= '0;
            en <= 1'b0;
            en_vco <= 1'b0;
            pump_request <= 1'b0;
            preset_vc1 <= 1'b0;
            preset_vctrl <= 1'b0;
            code <= 6'd32;
            band <= 4'd8;
            trim <= TRIM_MIDDLE;
            closed <= 1'b0;
            restart <= 1'b0;
            ratio_eight <= 1'b0;
            cal_fail <= 1'b0;
            reruns <= '0;
            trim_clamped <= 1'b0;
            preset_clamped <= 1'b0;
            count_start <= 1'b0;
            count_cycles <= SEARCH_WINDOW;
            calc_start <= 1'b0;
            store_start <= 1'b0;
            offset_start <= 1'b0;
            commit <= 1'b0;
            clear_valid <= 1'b0;
            search_mask <= 4'b1000;
            search_base <= '0;
            search_extra <= 1'b0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            below_band <= '0;
            above_band <= '0;
            below_count <= '0;
            above_count <= '0;
            trim_down <= 1'b0;
            align_count <= '0;
            align_steps <= '0;
            wide_seen <= 1'b0;
            count_up <= '0;
            count_dn <= '0;
            lock_cycles <= '0;
        end else begin
            count_start <= 1'b0;
            calc_start <= 1'b0;
            store_start <= 1'b0;
            offset_start <= 1'b0;
            commit <= 1'b0;
            clear_valid <= 1'b0;
            wait_count <= wait_count == 8'hff ? wait_count : wait_count + 1'b1;

            // Lock in all since the last rerun, kept through standby, ends the count of reruns
            if (state == RUN && lock && lock_cycles != 16'hffff) lock_cycles <= lock_cycles + 1'b1;
            if (lock_cycles == 16'hffff) reruns <= '0;

            if (!enable && state != IDLE) begin
                // Power down, codes kept but no longer valid
                state <= IDLE;
                en <= 1'b0;
                en_vco <= 1'b0;
                pump_request <= 1'b0;
                preset_vc1 <= 1'b0;
                preset_vctrl <= 1'b0;
                closed <= 1'b0;
                cal_fail <= 1'b0;
                reruns <= '0;
                lock_cycles <= '0;
                clear_valid <= 1'b1;
            end else if (start && state != IDLE) begin
                // Calibration from the start, asked for through the control register
                state <= BIAS;
                wait_count <= '0;
                en <= 1'b1;
                en_vco <= 1'b0;
                pump_request <= 1'b0;
                preset_vc1 <= 1'b0;
                preset_vctrl <= 1'b0;
                closed <= 1'b0;
                cal_fail <= 1'b0;
                reruns <= '0;
                lock_cycles <= '0;
            end else if (standby && calibrating) begin
                // Standby before lock: nothing is stored, and cal_valid stays as the last commit left it
                state <= STANDBY;
                en <= 1'b0;
                en_vco <= 1'b0;
                preset_vc1 <= 1'b0;
                preset_vctrl <= 1'b0;
            end else if (recalibrate) begin
                pump_request <= 1'b0;
                closed <= 1'b0;
                if (reruns == RERUN_LIMIT) begin
                    // a flag that returned after every rerun
                    state <= FAIL;
                end else begin
                    state <= PRESET;
                    wait_count <= '0;
                    reruns <= reruns + 1'b1;
                    lock_cycles <= '0;
                    preset_vc1 <= 1'b1;
                    preset_vctrl <= 1'b1;
                    code <= search_code;
                    band <= 4'd8;
                    ratio_eight <= 1'b0;
                    clear_valid <= 1'b1;
                    search_mask <= 4'b1000;
                    search_base <= '0;
                    search_extra <= 1'b0;
                    below_valid <= 1'b0;
                    above_valid <= 1'b0;
                end
            end else begin
                case (state)
                    IDLE: if (enable) begin
                        state <= BIAS;
                        wait_count <= '0;
                        en <= 1'b1;
                        cal_fail <= 1'b0;
                        reruns <= '0;
                        lock_cycles <= '0;
                    end

                    BIAS: if (wait_count == BIAS_CYCLES - 1) begin
                        state <= PRESET;
                        wait_count <= '0;
                        en_vco <= 1'b1;
                        preset_vc1 <= 1'b1;
                        preset_vctrl <= 1'b1;
                        code <= search_code;
                        band <= 4'd8;
                        // A new restart makes the preset wait for the divider's acknowledge, which only a
                        // running ring can give. Without it a word that needs no delivery lets the search count
                        // before the first ring edge.
                        restart <= !restart;
                        closed <= 1'b0;
                        ratio_eight <= 1'b0;
                        clear_valid <= 1'b1;
                        search_mask <= 4'b1000;
                        search_base <= '0;
                        search_extra <= 1'b0;
                        below_valid <= 1'b0;
                        above_valid <= 1'b0;
                    end

                    PRESET: if (wait_count >= PRESET_CYCLES - 1 && word_delivered) begin
                        state <= SEARCH_GUARD;
                        wait_count <= '0;
                    end else if (wait_count == DELIVERY_LIMIT) begin
                        state <= FAIL;
                    end

                    SEARCH_GUARD: if (wait_count >= SEARCH_GUARD_CYCLES - 1 && word_delivered) begin
                        state <= SEARCH_COUNT;
                        count_start <= 1'b1;
                        count_cycles <= SEARCH_WINDOW;
                    end else if (wait_count == DELIVERY_LIMIT) begin
                        state <= FAIL;
                    end

                    SEARCH_COUNT: if (count_done) begin
                        if (count_slow) begin
                            below_valid <= 1'b1;
                            below_band <= band;
                            below_count <= count;
                            search_base <= band;
                        end else if (!above_valid || count < above_count) begin
                            above_valid <= 1'b1;
                            above_band <= band;
                            above_count <= count;
                        end
                        wait_count <= '0;
                        if (search_mask != 4'b0001) begin
                            // next binary step
                            state <= SEARCH_GUARD;
                            search_mask <= search_mask >> 1;
                            band <= (count_slow ? band : search_base) | (search_mask >> 1);
                        end else if (!search_extra && !below_valid && !count_slow) begin
                            // every step ran fast, so band 0 itself is measured
                            state <= SEARCH_GUARD;
                            search_extra <= 1'b1;
                            band <= 4'd0;
                        end else begin
                            // The holds run at the middle trim whatever a calibration before chose
                            state <= TRIM_MATCH;
                            ratio_eight <= 1'b1;
                            code <= search_code;
                            trim <= TRIM_MIDDLE;
                            trim_down <= 1'b0;
                            search_extra <= 1'b0;
                            trim_clamped <= 1'b0;
                            preset_clamped <= 1'b0;
                        end
                    end

                    TRIM_MATCH: begin
                        // The band is chosen one cycle late, once the last search count is in
                        if (wait_count == 8'd0) band <= best_band;
                        if (wait_count >= TRACK_CYCLES - 1 && word_delivered && hold_up && hold_dn) begin
                            state <= TRIM_SETTLE;
                            wait_count <= '0;
                            preset_vctrl <= 1'b0;
                        end else if (wait_count == DELIVERY_LIMIT) begin
                            state <= FAIL;
                        end
                    end

                    TRIM_SETTLE: begin
                        if (wait_count >= TRIM_SETTLE_CYCLES - 1 && word_delivered) begin
                            state <= TRIM_COUNT;
                            count_start <= 1'b1;
                            count_cycles <= TRIM_WINDOW;
                        end else if (wait_count == DELIVERY_LIMIT) begin
                            state <= FAIL;
                        end
                    end

                    TRIM_COUNT: if (count_done) begin
                        wait_count <= '0;
                        if (!trim_down) begin
                            count_up <= count;
                            trim_down <= 1'b1;
                            state <= TRIM_SETTLE;
                        end else begin
                            count_dn <= count;
                            calc_start <= 1'b1;
                            preset_vctrl <= 1'b1;
                            state <= TRIM_CALC;
                        end
                    end

                    TRIM_CALC: if (calc_done) begin
                        wait_count <= '0;
                        if (calc_fail) begin
                            state <= FAIL;
                        end else begin
                            state <= APPROACH;
                            trim <= calc_trim;
                            code <= calc_code;
                            trim_clamped <= calc_trim_clamped;
                            preset_clamped <= calc_preset_clamped;
                            ratio_eight <= 1'b0;
                        end
                    end

                    APPROACH: if (wait_count >= APPROACH_CYCLES - 1 && word_delivered) begin
                        state <= OFFSET;
                        preset_vc1 <= 1'b0;
                        preset_vctrl <= 1'b0;
                        offset_start <= 1'b1;
                    end else if (wait_count == DELIVERY_LIMIT) begin
                        state <= FAIL;
                    end

                    // The filter holds the preset code while the DAC walks its tap. The preset is restored for
                    // the hold, so that the close starts from the code whatever the filter leaked meanwhile.
                    OFFSET: begin
                        if (!offset_start) code <= trial_code;
                        if (offset_done) begin
                            state <= HOLD;
                            wait_count <= '0;
                            en_vco <= 1'b0;
                            preset_vc1 <= 1'b1;
                            preset_vctrl <= 1'b1;
                        end
                    end

                    HOLD: if (wait_count == HOLD_CYCLES - 1) begin
                        state <= CLOSE;
                        wait_count <= '0;
                        en_vco <= 1'b1;
                        preset_vc1 <= 1'b0;
                        preset_vctrl <= 1'b0;
                        closed <= 1'b1;
                        restart <= !restart;
                        align_count <= '0;
                        align_steps <= 5'd1;
                        wide_seen <= 1'b0;
                    end

                    // Alignment with the pump off. Each restart toggle lengthens one divider cycle by an oscillator
                    // period. After it has arrived, the detector is watched for a few cycles: a wide pulse means
                    // that the feedback edge is paired with the wrong reference edge or lags by half a period or
                    // more, so the divider steps again. The restart delay of the ring then never matters.
                    CLOSE: if (word_delivered) begin
                        align_count <= align_count + 1'b1;
                        if (align_count >= 3'd2 && wide) wide_seen <= 1'b1;
                        if (aligned) begin
                            state <= RUN;
                            pump_request <= 1'b1;
                        end else if (align_count == ALIGN_CYCLES) begin
                            restart <= !restart;
                            align_steps <= align_steps + 1'b1;
                            align_count <= '0;
                            wide_seen <= 1'b0;
                            wait_count <= '0;
                        end
                    end else if (wait_count == DELIVERY_LIMIT) begin
                        state <= FAIL;
                    end

                    RUN: begin
                        if (standby) begin
                            wait_count <= '0;
                            if (lock) begin
                                state <= STORE;
                                store_start <= 1'b1;
                            end else begin
                                state <= PARK;
                                pump_request <= 1'b0;
                                closed <= 1'b0;
                            end
                        end
                    end

                    STORE: begin
                        code <= trial_code;
                        if (store_done) begin
                            commit <= lock;
                            state <= PARK;
                            wait_count <= '0;
                            pump_request <= 1'b0;
                            closed <= 1'b0;
                        end
                    end

                    PARK: if (wait_count == PARK_CYCLES - 1) begin
                        state <= STANDBY;
                        en <= 1'b0;
                        en_vco <= 1'b0;
                        preset_vc1 <= 1'b0;
                        preset_vctrl <= 1'b0;
                    end

                    // A wake without cal_valid calibrates again but keeps the rerun count, because standby can
                    // interrupt a rerun
                    STANDBY: if (!standby) begin
                        wait_count <= '0;
                        en <= 1'b1;
                        if (cal_valid) state <= WAKE;
                        else state <= BIAS;
                    end

                    WAKE: begin
                        if (standby) begin
                            state <= STANDBY;
                            en <= 1'b0;
                            preset_vc1 <= 1'b0;
                            preset_vctrl <= 1'b0;
                        end else if (wait_count == WAKE_CHECK_CYCLES) begin
                            if (wake_in_window) begin
                                preset_vc1 <= 1'b1;
                                preset_vctrl <= 1'b1;
                                code <= wake_code;
                            end else if (reruns == RERUN_LIMIT) begin
                                state <= FAIL;
                            end else begin
                                // The drift takes the code out of the window: straight to the rerun
                                state <= BIAS;
                                wait_count <= '0;
                                reruns <= reruns + 1'b1;
                                lock_cycles <= '0;
                            end
                        end else if (wait_count == WAKE_CYCLES - 1) begin
                            state <= HOLD;
                            wait_count <= '0;
                        end
                    end

                    FAIL: begin
                        cal_fail <= 1'b1;
                        en <= 1'b0;
                        en_vco <= 1'b0;
                        pump_request <= 1'b0;
                        preset_vc1 <= 1'b0;
                        preset_vctrl <= 1'b0;
                        closed <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
