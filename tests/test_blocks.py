import math

import numpy as np
import pytest

from pllbench import blocks
from pllbench.blocks import BenchError
from pllbench.linear import LinearModelError
from pllbench.measure import MeasureError

VDD = 0.7


# Loop filter

def admittance_table(r1, c1, c2):
    frequency = np.geomspace(1e3, 1e10, 71)
    return frequency, blocks.filter_admittance(r1, c1, c2, frequency)


@pytest.mark.parametrize("values", [(3.3e3, 50e-12, 2e-12), (6.6e3, 25e-12, 4e-12), (3.96e3, 60e-12, 2.4e-12)])
def test_filter_fit_returns_the_network(values):
    fitted = blocks.fit_filter(*admittance_table(*values))
    for got, want in zip(fitted, values):
        assert abs(got / want - 1) < 1e-6


def test_filter_fit_tells_c1_from_c2():
    r1, c1, c2 = blocks.fit_filter(*admittance_table(3.3e3, 2e-12, 50e-12))
    assert abs(c1 / 2e-12 - 1) < 1e-6 and abs(c2 / 50e-12 - 1) < 1e-6


@pytest.mark.parametrize("garble", ["nan", "few", "capacitor", "resistor", "shape"])
def test_filter_fit_refuses_garbled_tables(garble):
    frequency, admittance = admittance_table(3.3e3, 50e-12, 2e-12)
    if garble == "nan":
        admittance[10] = complex(math.nan, 0)
    elif garble == "few":
        frequency, admittance = frequency[:4], admittance[:4]
    elif garble == "capacitor":
        admittance = 2j * np.pi * frequency * 52e-12
    elif garble == "resistor":
        admittance = np.full(frequency.size, 1 / 3.3e3, complex)
    elif garble == "shape":
        admittance = admittance[:-1]
    with pytest.raises(MeasureError):
        blocks.fit_filter(frequency, admittance)


def test_filter_fit_refuses_a_third_order_network():
    frequency, admittance = admittance_table(3.3e3, 50e-12, 2e-12)
    admittance += 2j * np.pi * frequency * 1e-12 / (1 + 2j * np.pi * frequency * 10e3 * 1e-12)
    with pytest.raises(MeasureError):
        blocks.fit_filter(frequency, admittance)


# DAC preset

def preset_waves(steps, taus_vctrl, taus_vc1, starts, stop, start_level=0.0):
    time = np.linspace(0, stop, 200001)
    waves = []
    for taus in (taus_vctrl, taus_vc1):
        level = np.full(time.size, start_level)
        origin = start_level
        for start, (_, code), tau in zip(starts, steps, taus):
            target = code / 64 * VDD
            after = time >= start
            level[after] = target + (origin - target) * np.exp(-(time[after] - start) / tau)
            origin = target + (origin - target) * math.exp(-(starts[starts.index(start) + 1] - start) / tau) \
                if start != starts[-1] else target
        waves.append(level)
    return time, waves[0], waves[1]


def test_preset_time_of_an_exponential():
    steps, starts = [(None, 32)], [2e-9]
    time, vctrl, vc1 = preset_waves(steps, [10e-9], [20e-9], starts, 152e-9)
    [result] = blocks.preset_figures(time, vctrl, vc1, VDD, starts, steps, 150e-9)
    assert abs(result["settle"] - 20e-9 * math.log(64)) < 0.05e-9
    assert abs(result["tau"] - 20e-9) < 0.02e-9


@pytest.mark.parametrize("swap", [False, True])
def test_preset_time_takes_the_slower_node(swap):
    steps, starts = [(None, 32), (32, 40)], [2e-9, 152e-9]
    fast, slow = [8e-9, 8e-9], [12e-9, 15e-9]
    time, vctrl, vc1 = preset_waves(steps, *((slow, fast) if swap else (fast, slow)), starts, 302e-9)
    results = blocks.preset_figures(time, vctrl, vc1, VDD, starts, steps, 150e-9)
    assert [result["code"] for result in results] == [32, 40]
    assert abs(results[1]["tau"] - 15e-9) < 0.3e-9
    assert abs(results[0]["tau"] - 12e-9) < 0.02e-9


def test_preset_that_never_arrives_fails():
    steps, starts = [(None, 32)], [2e-9]
    time, vctrl, vc1 = preset_waves(steps, [10e-9], [60e-9], starts, 152e-9)
    with pytest.raises(MeasureError):
        blocks.preset_figures(time, vctrl, vc1, VDD, starts, steps, 150e-9)


def test_preset_step_below_the_tolerance_fails():
    steps, starts = [(32, 32)], [2e-9]
    time = np.linspace(0, 152e-9, 1001)
    level = np.full(time.size, 0.35)
    with pytest.raises(MeasureError):
        blocks.preset_figures(time, level, level, VDD, starts, steps, 150e-9)


# DAC levels

def staircase(levels, slot=blocks.LEVEL_SLOT):
    time = np.linspace(0, 64 * slot, 64 * 40 + 1)
    index = np.minimum((time / slot).astype(int), 63)
    return time, np.asarray(levels)[index]


def test_levels_are_read_at_the_end_of_each_slot():
    want = np.arange(64) / 64 * VDD + 1e-3 * np.sin(np.arange(64))
    time, vref = staircase(want)
    flat = np.full(time.size, 1.0)
    power = np.linspace(1e-4, 2e-4, time.size)
    result = blocks.dac_levels(time, vref, 0.21875 * flat, 0.48125 * flat, power)
    assert np.max(np.abs(result["levels"] - want)) < 1e-12
    assert result["vlo"] == pytest.approx(0.21875) and result["vhi"] == pytest.approx(0.48125)
    assert result["power"][-1] > result["power"][0]


@pytest.mark.parametrize("garble", ["falling", "short", "moving_vlo"])
def test_levels_refuse_garbled_records(garble):
    want = np.arange(64) / 64 * VDD
    if garble == "falling":
        want = want.copy()
        want[40], want[41] = want[41], want[40]
    time, vref = staircase(want)
    vlo = np.full(time.size, 0.21875)
    if garble == "short":
        time, vref, vlo = time[:-100], vref[:-100], vlo[:-100]
    if garble == "moving_vlo":
        vlo = vlo + 0.01 * time / time[-1]
    with pytest.raises(MeasureError):
        blocks.dac_levels(time, vref, vlo, np.full(time.size, 0.48125), np.zeros(time.size))


# Comparator

def test_offset_is_the_midpoint_of_the_change():
    difference = np.arange(-7, 8, 2) * 1e-3
    decision = difference > 2e-3
    assert blocks.latch_offset(difference, decision, "above") == pytest.approx(2e-3)
    assert blocks.latch_offset(difference, decision, "near_high") == pytest.approx(2e-3)


def test_near_low_reads_high_below_its_threshold():
    difference = np.arange(-7, 8, 2) * 1e-3
    decision = difference < -4e-3
    assert blocks.latch_offset(difference, decision, "near_low") == pytest.approx(-4e-3)


@pytest.mark.parametrize("decision", [[0] * 8, [1] * 8, [0, 0, 1, 0, 1, 1, 1, 1], [1, 1, 1, 1, 0, 0, 0, 0]])
def test_offset_refuses_a_ramp_without_one_clean_change(decision):
    with pytest.raises(MeasureError):
        blocks.latch_offset(np.arange(-7, 8, 2) * 1e-3, np.array(decision, bool), "above")


def comparator_waves(offsets, flip=None, period=3.2e-9, first=1.6e-9, delay=100e-12):
    """Ideal waveforms of the comparator bench: the schedule of the bench, outputs that change delay after each
    clock edge, each latch deciding with its own offset."""
    levels = {"vlo": 0.21875, "vref": 0.35, "vhi": 0.48125}
    dac = {"levels": np.arange(64) / 64 * VDD, "vlo": levels["vlo"], "vhi": levels["vhi"]}
    schedule = blocks.comparator_schedule(dac)
    stop = first + schedule.size * period + period / 2
    time = np.arange(0, stop, 2e-12)
    cycle = np.floor((time - first) / period).astype(int)
    phase = time - first - cycle * period
    clock = np.where((cycle >= 0) & (phase < period / 2), VDD, 0.0)
    held = np.clip(np.floor((time - first + period / 4) / period).astype(int), 0, schedule.size - 1)
    waves = {"time": time, "v(clk)": clock, "v(vctrl)": schedule[held]}
    for name, value in levels.items():
        waves[f"v({name})"] = np.full(time.size, value)
    decided = np.maximum(np.floor((time - first - delay) / period).astype(int), -1)
    for output, reference in blocks.LATCHES:
        difference = schedule - levels[reference]
        high = difference < offsets[output] if output == "near_low" else difference > offsets[output]
        if flip and flip[0] == output:
            high[flip[1]] = not high[flip[1]]
        level = np.where(decided >= 0, high[np.clip(decided, 0, schedule.size - 1)], False)
        waves[f"v({output})"] = np.where(level, VDD, 0.0)
    # edges of a few picoseconds so that crossings interpolate
    for name in list(waves):
        if name != "time":
            waves[name] = np.convolve(waves[name], np.ones(5) / 5, mode="same")
    return waves


def test_comparator_figures_of_ideal_latches():
    offsets = {"near_low": -2e-3, "above": 0.0, "near_high": 4e-3}
    waves = comparator_waves(offsets)
    found, wrong, judged = blocks.comparator_figures(blocks.comparator_decisions(waves, VDD), blocks.RAMP_MV.size)
    assert found["near_low"] == pytest.approx(-2e-3, abs=1e-6)
    assert found["above"] == pytest.approx(0.0, abs=1e-6)
    assert found["near_high"] == pytest.approx(4e-3, abs=1e-6)
    assert wrong == 0
    assert judged == 3 * 3 * blocks.RAMP_MV.size - 3 * np.sum(np.abs(blocks.RAMP_MV) < blocks.DECISION_MARGIN_MV)
    assert blocks.comparator_delay(waves, VDD) == pytest.approx(100e-12, abs=3e-12)


@pytest.mark.parametrize("output, index", [("above", 2), ("near_high", 12)])
def test_a_wrong_clear_decision_is_counted(output, index):
    offsets = {"near_low": 0.0, "above": 0.0, "near_high": 0.0}
    waves = comparator_waves(offsets, flip=(output, index))
    _, wrong, _ = blocks.comparator_figures(blocks.comparator_decisions(waves, VDD), blocks.RAMP_MV.size)
    assert wrong == 1


def test_an_output_between_the_rails_fails():
    waves = comparator_waves({"near_low": 0.0, "above": 0.0, "near_high": 0.0})
    waves["v(above)"] = np.full(waves["time"].size, VDD / 2)
    with pytest.raises(MeasureError):
        blocks.comparator_decisions(waves, VDD)


def test_too_few_decisions_fail():
    waves = comparator_waves({"near_low": 0.0, "above": 0.0, "near_high": 0.0})
    decisions = blocks.comparator_decisions(waves, VDD)
    short = {name: (difference[:10], decision[:10]) for name, (difference, decision) in decisions.items()}
    with pytest.raises(MeasureError):
        blocks.comparator_figures(short, blocks.RAMP_MV.size)


# Bias

def bias_wave(tau, final=10e-6, wake=20e-9, stop=420e-9, ripple=0.0):
    time = np.arange(0, stop + 1e-13, 0.2e-9)
    current = np.where(time > wake, final * (1 - np.exp(-(time - wake) / tau)), 0.0)
    current = current * (1 + ripple * (-1) ** np.arange(time.size))
    return time, current


@pytest.mark.parametrize("ripple", [0.0, 0.02])
def test_bias_ready_time_of_an_exponential(ripple):
    time, slow = bias_wave(10e-9, ripple=ripple)
    _, fast = bias_wave(5e-9, final=5e-6, ripple=ripple)
    results = blocks.bias_figures(time, {"ibias_vco": slow, "iref_pump": fast}, 20e-9, 420e-9)
    assert results["ibias_vco"]["final"] == pytest.approx(10e-6, rel=1e-3)
    assert results["ibias_vco"]["ready"] == pytest.approx(10e-9 * math.log(100), abs=1.5e-9)
    assert results["iref_pump"]["ready"] == pytest.approx(5e-9 * math.log(100), abs=1.5e-9)


def test_bias_that_has_not_settled_fails():
    time, current = bias_wave(100e-9)
    with pytest.raises(MeasureError):
        blocks.bias_figures(time, {"ibias_vco": current}, 20e-9, 420e-9)


def test_bias_without_current_fails():
    time, current = bias_wave(10e-9, final=0.0)
    with pytest.raises(MeasureError):
        blocks.bias_figures(time, {"ibias_vco": current}, 20e-9, 420e-9)


# Printing

@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_figure_that_is_not_a_number_is_refused(value):
    with pytest.raises(BenchError):
        blocks.figure("preset_ns", value)


def test_a_figure_is_printed_as_name_and_number(capsys):
    blocks.figure("preset_ns", 51.7148)
    assert capsys.readouterr().out == "preset_ns = 51.7148\n"


# Detector and pump

def pump_tables(mismatch=0.02, scale=None, swap=False):
    scale = scale or {"low": 0.98, "centre": 1.0, "high": 1.03}
    currents = {}
    for name, fraction in blocks.POINT_FRACTIONS.items():
        for code in range(16):
            nominal = 12 * 1.1 ** code * scale[name]
            up, down = nominal * (1 + mismatch / 2), nominal * (1 - mismatch / 2)
            if swap:
                up, down = down, up
            currents[("up", round(fraction, 6), code)] = up
            currents[("dn", round(fraction, 6), code)] = down
    summary = {"icp_effective_ua": 1.05 * 12 * 1.1 ** 8, "offset_ps": 4.0, "dead_zone_ps": 0.0,
               "reset_overlap_ps": 60.0}
    return summary, currents


def test_pump_fit_scales_the_static_currents_by_the_characteristic():
    per_point, fitted = blocks.pump_fit(*pump_tables())
    assert fitted["detector_gain"] == pytest.approx(1.05)
    assert per_point["centre"][8] == pytest.approx(1.05 * 12 * 1.1 ** 8 * 1e-6)
    assert per_point["high"][15] == pytest.approx(1.05 * 1.03 * 12 * 1.1 ** 15 * 1e-6)
    assert per_point["low"][0] == pytest.approx(1.05 * 0.98 * 12e-6)
    assert fitted["pump_current"][3] == pytest.approx(12 * 1.1 ** 3 * 1e-6)
    assert fitted["pump_mismatch"] == pytest.approx(0.02)
    assert fitted["detector_overlap"] == pytest.approx(60e-12)
    assert fitted["detector_offset"] == pytest.approx(-4e-12 - 0.02 * 60e-12)


def test_pump_fit_keeps_the_sign_of_the_mismatch():
    _, fitted = blocks.pump_fit(*pump_tables(swap=True))
    assert fitted["pump_mismatch"] == pytest.approx(-0.02)
    assert fitted["detector_offset"] == pytest.approx(-4e-12 + 0.02 * 60e-12)


@pytest.mark.parametrize("garble", ["missing", "negative", "nan", "summary", "factor"])
def test_pump_fit_refuses_garbled_tables(garble):
    summary, currents = pump_tables()
    if garble == "missing":
        del currents[("dn", round(44 / 64, 6), 15)]
    elif garble == "negative":
        currents[("up", round(20 / 64, 6), 4)] = -1.0
    elif garble == "nan":
        currents[("up", round(32 / 64, 6), 8)] = math.nan
    elif garble == "summary":
        del summary["offset_ps"]
    elif garble == "factor":
        summary["icp_effective_ua"] *= 3
    with pytest.raises(MeasureError):
        blocks.pump_fit(summary, currents)


def test_pump_fit_takes_the_edges_at_their_codes_and_the_centre_elsewhere():
    summary, currents = pump_tables()
    for key in [key for key in currents if key[1] != round(32 / 64, 6) and key[2] not in (6, 7)]:
        del currents[key]
    per_point, fitted = blocks.pump_fit(summary, currents, edge_codes=(6, 7))
    assert per_point["low"][6] == pytest.approx(1.05 * 0.98 * 12 * 1.1 ** 6 * 1e-6)
    assert per_point["high"][7] == pytest.approx(1.05 * 1.03 * 12 * 1.1 ** 7 * 1e-6)
    assert per_point["high"][12] == pytest.approx(per_point["centre"][12])
    assert fitted["pump_current"][12] == pytest.approx(12 * 1.1 ** 12 * 1e-6)


def test_pump_fit_refuses_an_edge_code_that_was_not_measured():
    summary, currents = pump_tables()
    del currents[("up", round(20 / 64, 6), 7)]
    with pytest.raises(MeasureError):
        blocks.pump_fit(summary, currents, edge_codes=(6, 7))


@pytest.mark.parametrize("width, dead, offset", [(0.0, 0.0, -4e-12 - 0.02 * 60e-12), (20.0, 70e-12, -4e-12),
                                                  (60.0, 90e-12, -4e-12)])
def test_a_dead_zone_sets_the_switches_past_the_overlap(width, dead, offset):
    summary, currents = pump_tables()
    summary["dead_zone_ps"] = width
    _, fitted = blocks.pump_fit(summary, currents)
    assert fitted["dead_zone"] == pytest.approx(dead, abs=1e-18)
    assert fitted["detector_offset"] == pytest.approx(offset, abs=1e-18)


def test_a_negative_dead_zone_is_refused():
    summary, currents = pump_tables()
    summary["dead_zone_ps"] = -3.0
    with pytest.raises(MeasureError):
        blocks.pump_fit(summary, currents)


def dead_zone_bench(monkeypatch, width):
    """detector_and_pump on stand-ins for the runs: a characteristic whose own dead zone reads 15 ps, and static
    offsets with a dead zone of the given width."""
    from pllbench import pump
    summary, currents = pump_tables()
    gain = summary["icp_effective_ua"] * 1e-6 / pump.REFERENCE_PERIOD
    offsets = np.array(pump.DEAD_ZONE_OFFSETS_PS, float) * 1e-12
    charge = gain * pump.REFERENCE_PERIOD * np.sign(offsets) * np.maximum(np.abs(offsets) - width / 2, 0)
    stand_ins = {
        "characteristic": lambda corner, **options: [],
        "summary": lambda points: {**summary, "gain_ua_per_ns": gain * 1e-3, "dead_zone_ps": 15.0},
        "offset_charges": lambda corner, trim: [{"offset": offset, "phase": offset, "charges": [value] * 3}
                                          for offset, value in zip(offsets, charge)],
        "dead_zone_of": pump.dead_zone_of,
        "static_currents": lambda corner, name, points, codes: currents,
    }
    monkeypatch.setattr(blocks, "sibling", lambda module, function: stand_ins[function])
    return blocks.detector_and_pump(None, (8,))


@pytest.mark.parametrize("width", [0.0, 40e-12])
def test_the_model_takes_the_dead_zone_of_the_static_offsets(monkeypatch, capsys, width):
    _, fitted = dead_zone_bench(monkeypatch, width)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["dead_zone_ps"]) == pytest.approx(width * 1e12, abs=1e-6)
    assert fitted["dead_zone"] == pytest.approx(60e-12 + width / 2 if width else 0.0, abs=1e-18)


@pytest.mark.parametrize("trims", [(6, 9), (9, 6)])
def test_rows_with_a_trim_not_measured_at_the_edges_are_refused(trims):
    rows = [{"band": band, "trim": trim} for band, trim in enumerate(trims)]
    assert blocks.checked_rows(rows, (6, 9)) == rows
    with pytest.raises(MeasureError):
        blocks.checked_rows(rows, (6,))
    with pytest.raises(MeasureError):
        blocks.checked_rows(rows, (9,))


def trim_grid(gains):
    """Bands of a constant gain each, 3.75 GHz at 0.35 V, over the window at 0.7 V."""
    controls = np.linspace(20 / 64, 44 / 64, 7) * VDD
    return controls, np.array([3.75e9 + gain * (controls - 0.35) for gain in gains])


# 25 uA through 3.52 kohm either side of the preset at code 32
HOLD_TRIM = {"preset": 32, "holds": (0.35 + 0.088, 0.35 - 0.088)}


def test_trims_follow_the_gain_of_each_band():
    # At ratio 8 over 256 cycles a gain G gives a count difference of G x 0.176 V x 256 / 2.5 GHz: 2.6 GHz/V
    # reads 47 (trim 8), 3.4 GHz/V reads 61 (trim 5) and 2.0 GHz/V reads 37 (trim 10)
    controls, table = trim_grid([2.6e9, 3.4e9, 2.0e9])
    assert blocks.trims_in_use(controls, table, HOLD_TRIM) == [5, 8, 10]


def test_trims_leave_out_bands_outside_the_range_or_that_stop():
    controls, table = trim_grid([2.6e9, 3.4e9, 2.0e9])
    table[1] *= 2
    assert blocks.trims_in_use(controls, table, HOLD_TRIM) == [8, 10]
    table[2][3] = math.nan
    assert blocks.trims_in_use(controls, table, HOLD_TRIM) == [8]
    table[0] = table[0][::-1]
    assert blocks.trims_in_use(controls, table, HOLD_TRIM) == [8]
    table[0] *= 3
    assert blocks.trims_in_use(controls, table, HOLD_TRIM) == [8]


def test_holds_in_the_wrong_order_are_left_to_the_linear_model():
    controls, table = trim_grid([2.6e9])
    swapped = {"preset": 32, "holds": HOLD_TRIM["holds"][::-1]}
    assert blocks.trims_in_use(controls, table, swapped) == [8]
    with pytest.raises(LinearModelError):
        blocks.linear.band_trim(controls, table[0], swapped["holds"], 32)


def test_trim_note_names_the_flags():
    chosen = {"count_up": 407, "count_dn": 360, "trim": 8, "trim_clamped": False, "code": 32, "preset_clamped": False}
    assert blocks.trim_note(chosen) == "counts 407 and 360, trim 8, preset code 32"
    chosen.update(trim=15, trim_clamped=True, code=44, preset_clamped=True)
    assert blocks.trim_note(chosen).endswith("preset code 44 (trim_clamped, preset_clamped)")


# DAC output resistance and the trim's holds

def test_output_resistance_is_the_slope_of_vc1():
    assert blocks.output_resistance([-10e-6, 0, 10e-6], [0.3149, 0.31723, 0.31956]) == pytest.approx(233, rel=1e-9)


@pytest.mark.parametrize("currents, voltages", [
    ([-10e-6, 0, 10e-6], [0.31956, 0.31723, 0.3149]),   # falls: the probe's sign swapped
    ([-10e-6, 0, 10e-6], [0.3149, 0.31723, 0.32]),      # the halves disagree
    ([-20e-6, 0, 20e-6], [0.3149, 0.31723, 0.31956]),   # not the probe's currents
    ([-10e-6, 0], [0.3149, 0.31723]),                   # a point missing
    ([-10e-6, 0, 10e-6], [0.3149, math.nan, 0.31956]),
])
def test_output_resistance_refuses_garbled_sweeps(currents, voltages):
    with pytest.raises(MeasureError):
        blocks.output_resistance(currents, voltages)


def test_hold_estimate_splits_k_evenly():
    up, down = blocks.hold_estimate(0.35, 0.7, k=64)
    assert up == pytest.approx(0.35 + 8 / 64 * 0.7) and down == pytest.approx(0.35 - 8 / 64 * 0.7)


def hold_currents(up, down, fractions=(0.5, 0.25), slope_up=-10.0, slope_dn=20.0, code=8):
    """uA at two points, each side a line in vctrl (uA/V)."""
    return {(side, round(fraction, 6), code): value + slope * (fraction * VDD - 0.35)
            for side, value, slope in (("up", up, slope_up), ("dn", down, slope_dn)) for fraction in fractions}


def test_hold_points_solve_each_side_on_its_line():
    found = blocks.hold_points(0.35, 3.5e3, hold_currents(26.0, 24.0), (0.5, 0.25), VDD)
    # v = 0.35 + 3.5k (26u - 10u/V (v - 0.35)) and v = 0.35 - 3.5k (24u + 20u/V (v - 0.35))
    assert found["v_up"] == pytest.approx(0.35 + 0.091 / 1.035, rel=1e-9)
    assert found["v_dn"] == pytest.approx(0.35 - 0.084 / 1.07, rel=1e-9)
    assert found["i_up"] * 3.5e3 == pytest.approx(found["v_up"] - 0.35, rel=1e-9)
    assert found["i_dn"] * 3.5e3 == pytest.approx(0.35 - found["v_dn"], rel=1e-9)


def test_hold_points_keep_each_side_apart():
    found = blocks.hold_points(0.35, 3.5e3, hold_currents(30.0, 20.0, slope_up=0, slope_dn=0), (0.5, 0.25), VDD)
    assert found["v_up"] - 0.35 == pytest.approx(0.105) and 0.35 - found["v_dn"] == pytest.approx(0.070)


@pytest.mark.parametrize("garble", ["missing", "negative", "one_point", "far"])
def test_hold_points_refuse_garbled_currents(garble):
    currents, fractions = hold_currents(26.0, 24.0), (0.5, 0.25)
    if garble == "missing":
        del currents[("dn", 0.25, 8)]
    elif garble == "negative":
        currents[("up", 0.5, 8)] = -26.0
    elif garble == "one_point":
        fractions = (0.5, 0.5)
    elif garble == "far":
        currents = hold_currents(2600.0, 24.0)
    with pytest.raises(MeasureError):
        blocks.hold_points(0.35, 3.5e3, currents, fractions, VDD)


# Ring start and retimer

def start_waves(enable_at=0.5e-9, first=0.58e-9, period=0.25e-9, clock_to_q=13e-12, stop=5e-9):
    time = np.arange(0, stop, 1e-12)
    enable = (1 - np.clip((time - 0.2e-9) / 20e-12 + 0.5, 0, 1) + np.clip((time - enable_at) / 20e-12 + 0.5, 0, 1)) * VDD
    phase = (time - first) / period
    clock = np.where((time >= first) & ((phase % 1) < 0.5), VDD, 0.0)
    clock = np.convolve(clock, np.ones(5) / 5, mode="same")
    edges = first + period * np.array([7, 13, 19])
    divided = np.zeros(time.size)
    for index, edge in enumerate(edges):
        divided[(time >= edge + clock_to_q) & (time < edge + clock_to_q + 3 * period)] = VDD
    divided = np.convolve(divided, np.ones(5) / 5, mode="same")
    return {"time": time, "v(en)": enable, "v(xoscillator.vco_clk)": clock, "v(div_clk)": divided}


def test_start_and_retimer_delays():
    start, delay = blocks.start_figures(start_waves(), VDD)
    assert start == pytest.approx(80e-12, abs=2e-12)
    assert delay == pytest.approx(13e-12, abs=2e-12)


def test_an_enable_that_only_rises_fails():
    waves = start_waves()
    waves["v(en)"] = np.clip((waves["time"] - 0.5e-9) / 20e-12 + 0.5, 0, 1) * VDD
    with pytest.raises(MeasureError):
        blocks.start_figures(waves, VDD)


def test_a_ring_that_does_not_start_fails():
    waves = start_waves()
    waves["v(xoscillator.vco_clk)"] = np.zeros(waves["time"].size)
    with pytest.raises(MeasureError):
        blocks.start_figures(waves, VDD)


def test_a_retimer_that_does_not_follow_fails():
    waves = start_waves()
    waves["v(div_clk)"] = np.zeros(waves["time"].size)
    with pytest.raises(MeasureError):
        blocks.start_figures(waves, VDD)


# Temperature

def test_drift_per_degree():
    assert blocks.tempco([4.0e9, 3.0e9], [3.8e9, 3.0e9], 25, 110)[0] == pytest.approx(-0.05 / 85)
    assert blocks.tempco([3.8e9], [4.0e9], 110, 0)[0] == pytest.approx((4.0 / 3.8 - 1) / -110)


@pytest.mark.parametrize("there, temp", [([math.nan], 110), ([3.8e9], 25), ([0.0], 110)])
def test_drift_refuses_what_it_can_not_read(there, temp):
    with pytest.raises(MeasureError):
        blocks.tempco([4.0e9], there, 25, temp)


def test_far_end_of_the_temperature_range():
    assert blocks.other_temperature(25) == 110
    assert blocks.other_temperature(110) == 0
    assert blocks.other_temperature(0) == 110


# Model parameters

def parameters_of(params):
    corner = blocks.corners.Corner("h", "n", ".", 0.665, 110, "ss", params)
    dac = {"steps": [{"tau": 20e-9}, {"tau": 25e-9}], "resistance": 233.0}
    bias = {"wake": {"a": {"ready": 30e-9}, "b": {"ready": 40e-9}},
            "power_up": {"a": {"ready": 500e-9}, "b": {"ready": 800e-9}}}
    offsets = {"near_low": 0.5e-3, "above": -1.5e-3, "near_high": 1.0e-3}
    controls = np.array(blocks.GRID_CODES) / 64 * 0.665
    ring = {"retimer_delay": 13e-12, "start_delay": 60e-12, "tempco": np.zeros(16), "controls": controls,
            "table": 3.0e9 + 2.5e9 * controls[None, :] ** 2 * np.ones((16, 1))}
    return blocks.model_parameters(corner, (3.96e3, 60e-12, 2.4e-12), dac, (offsets, 120e-12), bias,
                                   {"detector_gain": 1.0}, ring)


def test_model_parameters_take_out_the_spread_and_flip_the_offset():
    parameters = parameters_of({"rspread": 1.2, "cspread": 1.2})
    assert parameters["r1"] == pytest.approx(3.3e3)
    assert parameters["c1"] == pytest.approx(50e-12)
    assert parameters["c2"] == pytest.approx(2e-12)
    assert parameters["comparator_offset"] == pytest.approx(1.5e-3)
    assert parameters["dac_tau"] == pytest.approx(25e-9)
    assert parameters["dac_resistance"] == 233.0
    assert parameters["bias_ready_wake"] == pytest.approx(40e-9)
    assert parameters["bias_ready_cold"] == pytest.approx(800e-9)
    assert sorted(parameters["vco_band"]) == list(range(16))
    assert len(parameters["vco_vctrl"]) == 7


def test_model_table_keeps_the_measured_curve():
    controls = np.array(blocks.GRID_CODES) / 64 * VDD
    table = np.array([3.0e9 + 8e9 * controls ** 2, 4.0e9 - 1e9 * controls])
    points, written = blocks.model_table(controls, table)
    assert points == pytest.approx(np.arange(20, 45, 4) / 64 * VDD, rel=1e-12)
    measured = [list(points).index(min(points, key=lambda point: abs(point - value))) for value in controls]
    assert written[:, measured] == pytest.approx(table, rel=1e-12)
    # code 28 halfway between the points at 24 and 32
    assert written[0, 2] == pytest.approx(0.5 * (table[0, 1] + table[0, 2]), rel=1e-12)
    with pytest.raises(MeasureError):
        blocks.model_table(np.array([20, 24, 30, 40, 44]) / 64 * VDD, np.ones((2, 5)))


def test_model_parameters_need_the_spread():
    with pytest.raises(BenchError):
        parameters_of({"rspread": 1.2})


def test_a_missing_sibling_module_is_reported():
    with pytest.raises(BenchError):
        blocks.sibling("no_such_bench", "grid")
    with pytest.raises(BenchError):
        blocks.sibling("measure", "no_such_function")
