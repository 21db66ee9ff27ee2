// Real-number model of pll_core, with the same pins as the transistor core (the reference pin is ref_clk,
// because ref is a keyword of SystemVerilog). The filter is solved exactly between events and the ring's phase
// is the integral of its tuning curve along that solution, so every edge time comes from the equations and not
// from a time step. Every value comes from the parameter file named by +parameters, so one build serves every
// corner. The pump's matching loop is taken as settled, so track is not modelled.
`timescale 1ps/1fs

module pll_core_model (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       en_vco,
    input  logic       en_pump,
    input  logic       preset_vc1,
    input  logic       preset_vctrl,
    input  logic       hold_up,
    input  logic       hold_dn,
    input  logic       track,
    input  logic [5:0] code,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [4:0] p,
    output logic       div_clk,
    output logic       up,
    output logic       dn,
    output logic       near_low,
    output logic       near_high,
    output logic       above,
    output logic       clk_out
);

    `include "core_parameters.svh"

    // Ring edges are placed to within this share of a cycle, a few fs at the highest band
    localparam real EDGE_TOLERANCE = 2e-5;

    bit loaded = 1'b0;
    event trajectory;

    // Analog state at time t_state (s)
    real t_state = 0.0;
    real v_ctrl = 0.0;
    real v_c1 = 0.0;
    real ring_phase = 0.0;
    bit ring_running = 1'b0;

    // Drive between events
    bit ready = 1'b0;
    bit warm = 1'b0;
    bit preset_on = 1'b0;
    bit vc1_held = 1'b0;
    real preset_target = 0.0;
    bit up_on = 1'b0;
    bit dn_on = 1'b0;
    real pump_i = 0.0;
    int band_index = 0;

    initial begin
        clk_out = 1'b0;
        near_low = 1'b0;
        near_high = 1'b0;
        above = 1'b0;
        load_parameters();
        loaded = 1'b1;
        changed();
        // Pins that changed in the first step can be missed by processes that were not yet waiting
        #0.001 changed();
    end

    function automatic real seconds();
        return $realtime * 1e-12;
    endfunction

    // Filter: R1 from vctrl to vc1, C1 on vc1, C2 on vctrl, pump current I into vctrl. The charge
    // q = C1 vc1 + C2 vctrl grows as I t, and the difference d = vctrl - vc1 relaxes to I R1 C1/(C1+C2) with
    // tau = R1 C1 C2/(C1+C2). In preset the DAC drives both nodes to its tap with its own time constant. With
    // vc1 alone held, vc1 goes to the tap that way and vctrl relaxes through C2 to the tap plus I Rs, Rs being
    // R1 and the DAC's output resistance. Each node follows a + b t + c exp(-t/tau) from t_state until the
    // drive changes, vctrl with tau and vc1 with hold_tau.
    real slope_b = 0.0;
    real tau = 1.0;
    real hold_tau = 1.0;
    real ctrl_a = 0.0;
    real ctrl_c = 0.0;
    real hold_a = 0.0;
    real hold_c = 0.0;

    // A bench can scale R1 while the model runs, for a gear shift
    real resistance_scale = 1.0;

    task plan_filter();
        real resistance, c_hold, c_ripple, c_total, settled, series;
        resistance = r1 * rspread * resistance_scale;
        c_hold = c1 * cspread;
        c_ripple = c2 * cspread;
        if (preset_on) begin
            slope_b = 0.0;
            tau = dac_tau;
            hold_tau = dac_tau;
            ctrl_a = preset_target;
            hold_a = preset_target;
            ctrl_c = v_ctrl - preset_target;
            hold_c = v_c1 - preset_target;
        end else if (vc1_held) begin
            series = resistance + dac_resistance;
            slope_b = 0.0;
            tau = series * c_ripple;
            hold_tau = dac_tau;
            ctrl_a = preset_target + pump_i * series;
            hold_a = preset_target;
            ctrl_c = v_ctrl - ctrl_a;
            hold_c = v_c1 - preset_target;
        end else begin
            c_total = c_hold + c_ripple;
            tau = resistance * c_hold * c_ripple / c_total;
            hold_tau = tau;
            settled = pump_i * resistance * c_hold / c_total;
            slope_b = pump_i / c_total;
            ctrl_c = c_hold / c_total * (v_ctrl - v_c1 - settled);
            hold_c = -c_ripple / c_total * (v_ctrl - v_c1 - settled);
            ctrl_a = v_ctrl - ctrl_c;
            hold_a = v_c1 - hold_c;
        end
    endtask

    // Oscillator: the band's table over vctrl, linear between points and beyond the ends, times the drift from
    // the table's temperature. The floor keeps a ring driven far below its table running slowly.
    real ring_now = 1.0;
    real ring_gain = 0.0;

    task plan_ring();
        int segment;
        real drift;
        segment = 0;
        while (segment < points - 2 && v_ctrl > vco_vctrl[segment + 1]) segment += 1;
        drift = 1.0 + vco_tempco[band_index] * (temperature - vco_temperature);
        ring_gain = (vco_frequency[band_index][segment + 1] - vco_frequency[band_index][segment])
                    / (vco_vctrl[segment + 1] - vco_vctrl[segment]) * drift;
        ring_now = vco_frequency[band_index][segment] * drift + (v_ctrl - vco_vctrl[segment]) * ring_gain;
        if (ring_now < vco_floor[band_index]) begin
            ring_now = vco_floor[band_index];
            ring_gain = 0.0;
        end
    endtask

    // Ring phase gained in dt. The integral of a + b t + c exp(-t/tau) is exact, and so is the phase while
    // vctrl stays on one segment of the table. A cycle in which vctrl crosses a table point is off by at most
    // half the change of slope times the voltage moved times the cycle, a few tens of fs with the pump on.
    function real phase_gain(input real dt);
        real decay;
        decay = $exp(-dt / tau);
        return ring_now * dt + ring_gain * (0.5 * slope_b * dt * dt + ctrl_c * (tau * (1.0 - decay) - dt));
    endfunction

    // Time until the ring's next rising edge, by Newton steps on the phase integral
    function real time_to_edge();
        real remaining, dt, frequency;
        remaining = 1.0 - ring_phase;
        if (remaining <= 0.0) return 0.0;
        dt = remaining / ring_now;
        repeat (3) begin
            frequency = ring_now + ring_gain * (slope_b * dt + ctrl_c * ($exp(-dt / tau) - 1.0));
            if (frequency < vco_floor[band_index]) frequency = vco_floor[band_index];
            dt += (remaining - phase_gain(dt)) / frequency;
        end
        return dt > 0.0 ? dt : 0.0;
    endfunction

    task advance();
        real dt, decay;
        dt = seconds() - t_state;
        if (dt <= 0.0) return;
        if (ring_running) ring_phase += phase_gain(dt);
        decay = $exp(-dt / tau);
        v_ctrl = ctrl_a + slope_b * dt + ctrl_c * decay;
        v_c1 = hold_a + slope_b * dt + hold_c * $exp(-dt / hold_tau);
        t_state = seconds();
        plan_filter();
        plan_ring();
    endtask

    // Pump: current by trim code, scaled by the detector's gain and split by the mismatch. A side held on by the
    // detector's holds conducts its static current, without the gain of the pulses.
    task automatic update_drive();
        real scale;
        bit pump_on, holding;
        preset_on = en === 1'b1 && preset_vc1 === 1'b1 && preset_vctrl === 1'b1;
        vc1_held = en === 1'b1 && preset_vc1 === 1'b1 && preset_vctrl !== 1'b1;
        if (en === 1'b1 && preset_vctrl === 1'b1 && preset_vc1 !== 1'b1)
            $error("pll_core_model: preset_vctrl without preset_vc1 at %.3f ps is not modelled", $realtime);
        if (preset_on || vc1_held) begin
            if ($isunknown(code)) $error("pll_core_model: DAC code unknown in preset at %.3f ps", $realtime);
            else preset_target = code * vdd / 64.0;
        end
        pump_on = en_pump === 1'b1 && ready && !preset_on;
        holding = (hold_up === 1'b1) != (hold_dn === 1'b1);
        pump_i = 0.0;
        if (pump_on && (up_on || dn_on)) begin
            if ($isunknown(trim)) $error("pll_core_model: trim unknown with the pump on at %.3f ps", $realtime);
            else begin
                scale = pump_current[trim] * (holding ? 1.0 : detector_gain);
                if (up_on) pump_i += scale * (1.0 + 0.5 * pump_mismatch);
                if (dn_on) pump_i -= scale * (1.0 - 0.5 * pump_mismatch);
            end
        end
        if (!$isunknown(band)) band_index = band;
        else if (ring_running) $error("pll_core_model: band unknown with the ring running at %.3f ps", $realtime);
        plan_filter();
        plan_ring();
    endtask

    task automatic changed();
        if (!loaded) return;
        advance();
        update_drive();
        -> trajectory;
    endtask

    always @(en_pump or preset_vc1 or preset_vctrl or hold_up or hold_dn or code or band or trim or en) changed();

    // Bias: ready a fitted time after en, shorter once the beta multiplier has been warm
    always begin : bias
        real delay, started;
        wait (loaded);
        forever begin
            if (en !== 1'b1) begin
                if (ready) begin
                    ready = 1'b0;
                    changed();
                end
                @(en);
            end else if (!ready) begin
                delay = warm ? bias_ready_wake : bias_ready_cold;
                started = $realtime;
                fork
                    #(delay * 1e12);
                    @(en);
                join_any
                disable fork;
                if (en === 1'b1 && $realtime - started >= delay * 1e12 - 0.001) begin
                    ready = 1'b1;
                    warm = 1'b1;
                    changed();
                end
            end else @(en);
        end
    end

    // Window comparator, latched on the rising reference edge against vlo, vhi and the DAC tap vref
    always @(posedge ref_clk) begin
        real sensed, low, high, tap;
        bit below_low, over_high, over_tap;
        if (loaded) begin
            advance();
            sensed = v_ctrl + comparator_offset;
            low = 20.0 / 64.0 * vdd;
            high = 44.0 / 64.0 * vdd;
            tap = $isunknown(code) ? 0.0 : code * vdd / 64.0;
            below_low = en === 1'b1 && sensed < low;
            over_high = en === 1'b1 && sensed > high;
            over_tap = en === 1'b1 && !$isunknown(code) && sensed > tap;
            near_low <= #(comparator_delay * 1e12) below_low;
            near_high <= #(comparator_delay * 1e12) over_high;
            above <= #(comparator_delay * 1e12) over_tap;
        end
    end

    // Detector, and the pump's switches, which pass a pulse only after the dead zone
    core_detector detector (
        .ref_clk(ref_clk),
        .fb(div_clk),
        .hold_up(hold_up),
        .hold_dn(hold_dn),
        .offset(detector_offset),
        .overlap(detector_overlap),
        .up(up),
        .dn(dn)
    );

    always begin : up_switch
        wait (loaded);
        forever begin
            @(up);
            if (up === 1'b1) begin
                if (dead_zone > 0.0) #(dead_zone * 1e12);
                if (up === 1'b1 && !up_on) begin
                    up_on = 1'b1;
                    changed();
                end
            end else if (up_on) begin
                up_on = 1'b0;
                changed();
            end
        end
    end

    always begin : down_switch
        wait (loaded);
        forever begin
            @(dn);
            if (dn === 1'b1) begin
                if (dead_zone > 0.0) #(dead_zone * 1e12);
                if (dn === 1'b1 && !dn_on) begin
                    dn_on = 1'b1;
                    changed();
                end
            end else if (dn_on) begin
                dn_on = 1'b0;
                changed();
            end
        end
    end

    // Divider and retimer, clocked by the ring
    core_divider divider (
        .clk(clk_out),
        .p(p),
        .retimer_delay(retimer_delay),
        .div_clk(div_clk)
    );

    // Ring start with a phase in cycles and the rising edges left in the divider's cycle. A phase of zero is a
    // rising edge now, and any other phase holds the output low until the next rising edge. en_vco starts the
    // ring with its first rising edge ring_start_delay later and a full cycle of the word on p.
    task automatic start_ring(input real phase, input int count);
        advance();
        update_drive();
        ring_phase = phase;
        ring_running = 1'b1;
        divider.restart(count);
        if (phase == 0.0) begin
            clk_out = 1'b1;
            clk_out <= #(0.5 / ring_now * 1e12) 1'b0;
        end else clk_out = 1'b0;
        -> trajectory;
    endtask

    task automatic stop_ring();
        advance();
        ring_running = 1'b0;
        clk_out = 1'b0;
        divider.hold();
        -> trajectory;
    endtask

    always begin : ring_enable
        wait (loaded);
        forever begin
            if (en_vco === 1'b1 && ready && !ring_running)
                start_ring(1.0 - ring_start_delay * ring_now, $isunknown(p) ? 12 : int'(p));
            else if (!(en_vco === 1'b1 && ready) && ring_running)
                stop_ring();
            @(en_vco or ready);
        end
    end

    // Only rising edges are solved for. The falling edge follows half a period later at the frequency of the
    // rising edge, which nothing in the loop uses.
    always begin : ring
        real wait_time;
        wait (loaded);
        forever begin
            if (!ring_running) @(trajectory);
            else begin
                wait_time = time_to_edge() * 1e12;
                if (wait_time < 0.001) wait_time = 0.001;
                fork
                    #(wait_time);
                    @(trajectory);
                join_any
                disable fork;
                advance();
                if (ring_running && ring_phase >= 1.0 - EDGE_TOLERANCE) begin
                    ring_phase -= 1.0;
                    clk_out = 1'b1;
                    clk_out <= #(0.5 / ring_now * 1e12) 1'b0;
                end
            end
        end
    end

    // Bench access: the state at this instant, a start in lock and the die temperature
    task automatic sample(output real control, output real hold);
        advance();
        control = v_ctrl;
        hold = v_c1;
    endtask

    task automatic set_nodes(input real control, input real hold);
        advance();
        v_ctrl = control;
        v_c1 = hold;
        changed();
    endtask

    // As after standby: the beta multiplier is warm and the bias ready as soon as en is high
    task automatic start_in_lock(input real control, input real hold);
        warm = 1'b1;
        if (en === 1'b1) ready = 1'b1;
        set_nodes(control, hold);
    endtask

    task automatic scale_resistance(input real factor);
        advance();
        resistance_scale = factor;
        changed();
    endtask

    task automatic set_temperature(input real celsius);
        advance();
        temperature = celsius;
        plan_ring();
        -> trajectory;
    endtask

endmodule
