import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pllbench import model
from pllbench.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_plan_tt.txt"
SLOW = CASES / "model_plan_ss.txt"
DRIFTING = CASES / "model_drift_15pct.txt"
REFERENCE = 3.2e-9


@pytest.fixture
def typical():
    return model.read_parameters(TYPICAL)


def exact_lock_voltage(parameters, band):
    return brentq(lambda control: model.frequency(parameters, band, control) - 3.75e9, 0.2, 0.5, xtol=1e-12)


# Parameter files

def test_a_written_file_reads_back(tmp_path, typical):
    path = model.write_parameters(typical, tmp_path / "copy.txt", "copy of the typical case")
    again = model.read_parameters(path)
    assert path.read_text().startswith("# copy of the typical case")
    assert again["pump_current"][8] == pytest.approx(typical["pump_current"][8], rel=1e-11)
    assert again["vco_band"][11][3] == pytest.approx(typical["vco_band"][11][3], rel=1e-11)


def edited(tmp_path, change):
    lines = TYPICAL.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


GARBLED = {
    "garbled number": lambda lines: [line.replace("vdd 0.7", "vdd 0.7x") for line in lines],
    "two points in a number": lambda lines: [line.replace("c2 2e-12", "c2 2.0.1e-12") for line in lines],
    "not a plain number": lambda lines: [line.replace("r1 3300", "r1 3_300") for line in lines],
    "not finite": lambda lines: [line.replace("dac_tau ", "dac_tau inf #") for line in lines],
    "missing parameter": lambda lines: [line for line in lines if not line.startswith("r1 ")],
    "missing DAC resistance": lambda lines: [line for line in lines if not line.startswith("dac_resistance ")],
    "missing band": lambda lines: [line for line in lines if not line.startswith("vco_band 9 ")],
    "given twice": lambda lines: lines + ["dac_tau 1e-8"],
    "unknown parameter": lambda lines: lines + ["pump_offset 0"],
    "short vector": lambda lines: [" ".join(line.split()[:-1]) if line.startswith("pump_current") else line
                                   for line in lines],
    "no value": lambda lines: [line.split()[0] if line.startswith("temperature") else line for line in lines],
    "falling control points": lambda lines: [line.replace("0.30625 0.35", "0.35 0.30625") for line in lines],
}


@pytest.mark.parametrize("fault", list(GARBLED))
def test_a_garbled_file_fails_in_python(tmp_path, fault):
    with pytest.raises(ModelError):
        model.read_parameters(edited(tmp_path, GARBLED[fault]))


@pytest.mark.parametrize("fault", ["garbled number", "two points in a number", "not a plain number", "not finite",
                                   "missing parameter", "missing DAC resistance",
                                   "missing band", "given twice", "unknown parameter", "short vector"])
def test_a_garbled_file_fails_in_the_model(tmp_path, fault):
    # Handed to the model directly, past the Python reader
    image = model.build("pins", tmp_path)
    path = edited(tmp_path, GARBLED[fault])
    records = {key: tmp_path / f"{key}.txt" for key in ("edges", "samples", "divider")}
    with pytest.raises(ModelError, match="FATAL"):
        model.simulate(image, {"parameters": path, "mode": "ring", "vctrl": 0.35, "stop_ps": 5000,
                               "sample_ps": 1000, **records}, tmp_path, "garbled")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "none.txt")
    image = model.build("pins", tmp_path)
    records = {key: tmp_path / f"{key}.txt" for key in ("edges", "samples", "divider")}
    with pytest.raises(ModelError, match="can't open"):
        model.simulate(image, {"parameters": tmp_path / "none.txt", "mode": "ring", "vctrl": 0.35, "stop_ps": 5000,
                               "sample_ps": 1000, **records}, tmp_path, "missing")


# Oscillator

@pytest.mark.parametrize("band, control", [(7, 0.35), (7, 0.33), (3, 0.45)])
def test_a_constant_control_gives_the_table_frequency(tmp_path, typical, band, control):
    edges, _, _ = model.run_pins(typical, "ring", tmp_path, control, 201e-9, band=band)
    points = typical["vco_vctrl"]
    table = np.interp(control, points, typical["vco_band"][band])
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    assert measured == pytest.approx(table, rel=1e-7)
    assert model.frequency(typical, band, control) == pytest.approx(table, rel=1e-12)


def test_the_drift_follows_the_temperature(tmp_path, typical):
    hot = dict(typical, temperature=80.0)
    edges, _, _ = model.run_pins(hot, "ring", tmp_path, 0.35, 101e-9)
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    expected = typical["vco_band"][7][3] * (1 + typical["vco_tempco"][7] * (80 - 25))
    assert measured == pytest.approx(expected, rel=1e-7)
    assert expected < 0.98 * typical["vco_band"][7][3]


def test_the_ring_waits_for_the_bias_then_its_start_delay(tmp_path, typical):
    edges, _, _ = model.run_pins(typical, "bias", tmp_path, 0.35, 260e-9)
    expected = 1e-9 + typical["bias_ready_cold"] + typical["ring_start_delay"]
    assert edges[0] == pytest.approx(expected, abs=2e-15)


# Pump into the filter

def step_response(parameters, current, time):
    """vctrl of the passive filter after a current step into vctrl, from rest."""
    r1 = parameters["r1"] * parameters["rspread"]
    c1, c2 = parameters["c1"] * parameters["cspread"], parameters["c2"] * parameters["cspread"]
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    return current * time / total + current * r1 * (c1 / total) ** 2 * (1 - np.exp(-time / tau))


@pytest.fixture
def uneven(typical):
    """Up and down currents 10% apart, and resistor and capacitors spread the opposite ways."""
    return dict(typical, pump_mismatch=0.1, rspread=1.2, cspread=0.8)


def test_an_up_current_step_gives_the_textbook_vctrl(tmp_path, uneven):
    _, samples, _ = model.run_pins(uneven, "pump_up", tmp_path, 0.35, 41e-9, trim=8)
    current = uneven["pump_current"][8] * 1.05
    time = samples[1:, 0] - 1e-9
    assert samples[1:, 1] - 0.35 == pytest.approx(step_response(uneven, current, time), abs=1e-7)
    assert np.all(samples[1:, 3] == 1)


def test_a_down_current_step_gives_the_textbook_vctrl(tmp_path, uneven):
    edges, samples, divider = model.run_pins(uneven, "pump_down", tmp_path, 0.35, 41e-9, trim=11)
    start = edges[11] + uneven["retimer_delay"]
    assert divider[0, 0] == pytest.approx(start, abs=1e-15)
    current = uneven["pump_current"][11] * 0.95
    later = samples[:, 0] > start
    expected = 0.35 - step_response(uneven, current, samples[later, 0] - start)
    assert samples[later, 1] == pytest.approx(expected, abs=1e-7)


# The trim's holds: vc1 held by the DAC, vctrl through R1 and the DAC's resistance

@pytest.fixture
def held(uneven):
    """The uneven filter, a DAC resistance and a detector gain that a hold must not take."""
    return dict(uneven, dac_resistance=400.0, detector_gain=1.3)


def test_an_up_hold_lifts_vctrl_by_the_up_current_through_rs(tmp_path, held):
    _, samples, _ = model.run_pins(held, "held_up", tmp_path, 0.35, 61e-9, trim=8, code=30)
    tap = 30 / 64 * held["vdd"]
    series = held["r1"] * held["rspread"] + held["dac_resistance"]
    current = held["pump_current"][8] * 1.05
    time = samples[1:, 0] - 1e-9
    expected = tap + current * series * (1 - np.exp(-time / (series * held["c2"] * held["cspread"])))
    assert samples[1:, 1] == pytest.approx(expected, abs=1e-7)
    assert samples[1:, 2] == pytest.approx(tap, abs=1e-12)
    assert np.all(samples[1:, 3] == 1) and np.all(samples[1:, 4] == 0)


def test_a_down_hold_lowers_vctrl_by_the_down_current_through_rs(tmp_path, held):
    _, samples, divider = model.run_pins(held, "held_down", tmp_path, 0.35, 61e-9, trim=11, code=34)
    tap = 34 / 64 * held["vdd"]
    series = held["r1"] * held["rspread"] + held["dac_resistance"]
    current = held["pump_current"][11] * 0.95
    start = divider[0, 0]
    later = samples[:, 0] > start
    tau = series * held["c2"] * held["cspread"]
    expected = tap - current * series * (1 - np.exp(-(samples[later, 0] - start) / tau))
    assert samples[later, 1] == pytest.approx(expected, abs=1e-7)
    assert samples[~later, 1] == pytest.approx(tap, abs=1e-12)
    assert np.all(samples[later, 4] == 1) and np.all(samples[:, 3] == 0)


# DAC, comparator and divider

def test_the_preset_settles_on_the_tap_with_the_dac_time_constant(tmp_path, typical):
    _, samples, _ = model.run_pins(typical, "preset", tmp_path, 0.0, 101e-9, code=30)
    target = 30 / 64 * typical["vdd"]
    time = samples[1:, 0] - 1e-9
    expected = target * (1 - np.exp(-time / typical["dac_tau"]))
    assert samples[1:, 1] == pytest.approx(expected, abs=1e-9)
    assert samples[1:, 2] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("control, offset, code, flags", [
    (0.200, 0.0, 32, (1, 0, 0)),
    (0.215, 0.005, 32, (0, 0, 0)),
    (0.215, -0.005, 32, (1, 0, 0)),
    (0.490, 0.0, 32, (0, 1, 1)),
    (0.335, 0.0, 30, (0, 0, 1)),
    (0.335, 0.0, 31, (0, 0, 0)),
    (0.335, 0.006, 31, (0, 0, 1)),
])
def test_the_comparator_flags(tmp_path, typical, control, offset, code, flags):
    case = dict(typical, comparator_offset=offset)
    _, samples, _ = model.run_pins(case, "comparator", tmp_path, control, 31e-9, code=code)
    assert tuple(samples[-1, 5:8].astype(int)) == flags


def test_the_divider_counts_the_word_set_one_cycle_before(tmp_path, typical):
    edges, _, divider = model.run_pins(typical, "divider", tmp_path, 0.35, 301e-9)
    ends = divider[:, 0] - typical["retimer_delay"]
    assert np.min(np.abs(edges[:, None] - ends[None, :]), axis=0) == pytest.approx(0, abs=1e-15)
    counts = [np.sum((edges > low + 1e-13) & (edges <= high + 1e-13)) for low, high in zip(ends[:-1], ends[1:])]
    words = [8 + (7 * cycle + cycle // 3) % 9 for cycle in range(len(counts))]
    assert counts[0] == 12
    assert counts[1:] == words[:len(counts) - 1]
    assert list(divider[:len(counts), 1].astype(int)) == counts
    assert len(set(counts)) >= 8


# Started in lock

@pytest.fixture
def quiet(typical):
    return dict(typical, pump_mismatch=0.0)


def test_a_run_with_no_step_stays_put(tmp_path, quiet):
    control = exact_lock_voltage(quiet, 7)
    run = model.run_from_state(quiet, control, control, 7, 8, seeds=(0, 0, 0), folder=tmp_path)
    assert np.max(np.abs(run["phase_error"])) < 0.05e-12
    assert np.max(np.abs(run["vctrl"] - control)) < 2e-6
    assert np.all(run["modulus"] == 12)


def test_the_first_correction_carries_the_pump_charge(tmp_path, quiet):
    control = exact_lock_voltage(quiet, 7)
    run = model.run_from_state(quiet, control, control, 7, 8, step=100e-12, seeds=(0, 0, 0), folder=tmp_path)
    assert run["phase_error"][0] == pytest.approx(-100e-12, abs=1e-16)
    c1, c2 = quiet["c1"], quiet["c2"]
    charge = c1 * (run["vc1"][0] - control) + c2 * (run["vctrl"][0] - control)
    assert charge == pytest.approx(-quiet["pump_current"][8] * 100e-12, rel=1e-3)


@pytest.mark.parametrize("seeds", [(0, 0, 0), model.BENCH_SEEDS])
def test_a_step_is_corrected_in_its_own_direction(tmp_path, quiet, seeds):
    control = exact_lock_voltage(quiet, 7)
    runs = {step: model.run_from_state(quiet, control, control, 7, 8, step=step * 1e-12, seeds=seeds,
                                       folder=tmp_path, name=f"step{step}") for step in (-100, 0, 100)}
    late, still, early = runs[-100], runs[0], runs[100]
    assert np.all(late["vctrl"][3:] > still["vctrl"][3:])
    assert np.all(early["vctrl"][3:] < still["vctrl"][3:])
    shift = early["phase_error"] - still["phase_error"]
    assert shift[0] == pytest.approx(-100e-12, abs=1e-15)
    assert -95e-12 < shift[-1] < -20e-12
    assert np.all(np.diff(shift) > 0)


def test_an_advanced_modulator_starts_later_in_its_sequence(tmp_path, quiet):
    control = exact_lock_voltage(quiet, 7)
    runs = [model.run_from_state(quiet, control, control, 7, 8, lead=300e-12, cycles=20, folder=tmp_path,
                                 name=f"advance{advance}", advance=advance) for advance in (0, 1, 2)]
    assert len(set(runs[0]["modulus"])) > 1
    assert list(runs[1]["modulus"][:-1]) == list(runs[0]["modulus"][1:])
    assert list(runs[2]["modulus"][:-2]) == list(runs[0]["modulus"][2:])
    assert runs[1]["phase_error"][0] == pytest.approx(300e-12, abs=1e-15)


def test_a_run_from_state_refuses_an_advance_that_does_not_fit(tmp_path, quiet):
    for advance, lead in ((5, 0.0), (3, -1.0e-9)):
        with pytest.raises(ModelError):
            model.run_from_state(quiet, 0.36, 0.36, 7, 8, lead=lead, folder=tmp_path, advance=advance)


def test_a_run_from_state_needs_its_folder_and_sane_codes(typical):
    with pytest.raises(ModelError):
        model.run_from_state(typical, 0.36, 0.36, 7, 8)
    with pytest.raises(ModelError):
        model.run_from_state(typical, 0.36, 0.36, 16, 8, folder="unused")


# Measurements

def clock(frequency_of_time, start, stop):
    edges, time = [], start
    while time < stop:
        edges.append(time)
        time += 1 / frequency_of_time(time)
    return np.array(edges)


def least_squares_share(after):
    """The share of a frequency step that a least-squares line through a window's edges reads, with the given
    share of the window after the step: 12 cov(k, max(0, k - b)) for k uniform on 0 to 1 and b = 1 - after."""
    before = 1 - after
    return 12 * (1 / 3 - before / 2 + before ** 3 / 6 - after ** 2 / 4)


@pytest.mark.parametrize("offset_ppm", [500, -500])
def test_the_settling_time_of_a_frequency_step(offset_ppm):
    window = 32 * REFERENCE
    edges = clock(lambda time: 3.75e9 * (1 + offset_ppm * 1e-6 * (time < 1e-6)), 0, 3e-6)
    # Inside 100 ppm once the line reads four fifths of the step, with 71.3% of the window after it; a
    # first-to-last average would need 80% of the window after it
    after = brentq(lambda share: least_squares_share(share) - 0.8, 0, 1)
    assert after == pytest.approx(0.7129, abs=1e-4)
    assert model.settle_us(edges, 0.2e-6) == pytest.approx(0.8 + after * window * 1e6, abs=0.001)


def test_the_settling_time_holds_against_a_wander_of_the_edges():
    # Every fourth edge 100 ps late: a first-to-last average over a window reads up to 1000 ppm, the line 23 ppm
    edges = clock(lambda time: 3.75e9, 0, 2e-6)
    edges[3::4] += 100e-12
    assert model.settle_us(edges, 0) == 0.0


def test_a_clock_that_never_settles_fails():
    edges = clock(lambda time: 3.75e9 * 1.001, 0, 1e-6)
    with pytest.raises(ModelError, match="never"):
        model.settle_us(edges, 0)


def test_a_record_too_short_to_settle_fails():
    edges = clock(lambda time: 3.75e9, 0, 0.15e-6)
    with pytest.raises(ModelError):
        model.settle_us(edges, 0)


def test_window_frequencies_of_a_clean_clock():
    edges = clock(lambda time: 3.7e9, 0, 2e-6)
    _, frequencies = model.window_frequencies(edges, 0.1e-6, 1.9e-6, 64 * REFERENCE)
    assert frequencies == pytest.approx(3.7e9, rel=1e-9)


def triangle(time, start, depth, period):
    phase = ((time - start) / period) % 1.0
    return 1 - depth * (1 - np.abs(1 - 2 * phase))


def spread_case(depth, shift=0.0, programmed_depth=0.005):
    period = 8192 * REFERENCE
    edges = clock(lambda time: 3.75e9 * (triangle(time, 0, depth, period) + shift), 0, 1.02 * period)
    times = np.arange(0, period, REFERENCE)
    ratios = 12 * triangle(times, 0, programmed_depth, period)
    return model.spread_figures(edges, times, ratios, 0, period)


# A window of 64 cycles next to a vertex reads the triangle 32 cycles away from it
SMOOTHING = 100 * 32 / 4096


def test_spread_figures_of_the_programmed_triangle():
    depth, error = spread_case(0.005)
    assert depth == pytest.approx(0.5 - 0.005 * SMOOTHING, abs=2e-4)
    assert error < 2e-4


@pytest.mark.parametrize("depth, shift, expected_depth, expected_error", [
    (0.010, 0.0, 1.0 - 0.010 * SMOOTHING, 0.5 - 0.005 * SMOOTHING),
    (0.005, 0.0003, 0.47 - 0.005 * SMOOTHING, 0.03),
    (0.005, -0.0003, 0.53 - 0.005 * SMOOTHING, 0.03),
    (-0.005, 0.0, -0.005 * SMOOTHING, 1.0 - 0.010 * SMOOTHING),
])
def test_spread_figures_catch_a_wrong_triangle(depth, shift, expected_depth, expected_error):
    measured_depth, error = spread_case(depth, shift)
    assert measured_depth == pytest.approx(expected_depth, abs=2e-4)
    assert error == pytest.approx(expected_error, abs=2e-4)


def test_a_spread_with_no_words_fails():
    edges = clock(lambda time: 3.75e9, 0, 1e-6)
    with pytest.raises(ModelError):
        model.spread_figures(edges, np.array([2e-6]), np.array([12.0]), 0, 0.8e-6)


@pytest.mark.parametrize("text", ["", "1.0 2.0\n3.0\n", "1.0 2.0\n3.0 abc\n", "abc 1.0\n2.0 3.0\n"])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_numbers(path, 2)


def test_garbled_events_fail(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("enable 100.0\nlock\n")
    with pytest.raises(ModelError):
        model.read_events(path)
    path.write_text("stored_code 31.5\n")
    with pytest.raises(ModelError, match="whole number"):
        model.read_events(path)
    path.write_text("standby_vctrl_volts 0.3x\n")
    with pytest.raises(ModelError):
        model.read_events(path)
    with pytest.raises(ModelError):
        model.read_events(tmp_path / "none.txt")


def test_events_carry_times_counts_and_voltages(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("lock 2000.0\nlock_band 7\nstored_code 31\nstandby_vctrl_volts 0.3456\nlock 5000.0\n")
    events = model.read_events(path)
    assert events["lock"] == pytest.approx([2e-9, 5e-9])
    assert events["lock_band"] == [7] and isinstance(events["lock_band"][0], int)
    assert events["stored_code"] == [31]
    assert events["standby_vctrl_volts"] == [0.3456]


def relock_events(count=2, searched=(), stored=1):
    """Events of a relock run with count wakes, 10 us apart, each of which may run a calibration."""
    events = {"lock_band": [7], "trim": [0.5e-6], "pump_on": [0.9e-6]}
    for index in range(count):
        start = 10e-6 * (index + 1)
        for key, value in (("wake", start), ("case_end", start + 3e-6), ("stored_valid", stored),
                           ("stored_code", 31 + index), ("wake_code", 31 + index), ("offset_code", index - 1),
                           ("standby_vctrl_volts", 0.34),
                           ("relock_band", 7), ("pump_on", start + 0.16e-6)):
            events.setdefault(key, []).append(value)
        if index in searched:
            events["trim"].append(start + 0.4e-6)
    return events


def test_each_wake_takes_its_own_events_and_edges():
    edges = np.arange(0.5e-9, 30e-6, 1e-9)
    first, second = model.wakes(edges, relock_events(searched=(1,)), 2, "relock")
    assert first["pump_on"] == pytest.approx(10.16e-6) and second["pump_on"] == pytest.approx(20.16e-6)
    assert first["stored_code"] == 31 and second["wake_code"] == 32
    assert not first["searched"] and second["searched"]
    assert first["edges"][-1] == pytest.approx(13e-6 - 0.5e-9, abs=1e-15)
    assert second["edges"][-1] == pytest.approx(23e-6 - 0.5e-9, abs=1e-15)


def test_a_relock_run_short_of_a_wake_fails():
    events = relock_events()
    del events["case_end"][1]
    with pytest.raises(ModelError, match="fewer than 2"):
        model.wakes(np.arange(0, 30e-6, 1e-9), events, 2, "relock")
    events = relock_events()
    events["pump_on"] = [0.9e-6, 10.16e-6]
    with pytest.raises(ModelError, match="never turned on"):
        model.wakes(np.arange(0, 30e-6, 1e-9), events, 2, "relock")


# Scenarios with the logic

def test_the_drift_register_holds_the_drift_in_codes_per_degree(typical):
    # Band 7 near 3.75 GHz: 2.7 GHz/V at 3.75 GHz, -6% over 110 C, 64 codes over 0.7 V
    expected = 0.06 / 110 * 3.75e9 / (2.7e9 * (1 + 2 * 0.19 * 0.0097)) * 64 / 0.7 * 256
    assert model.drift_register(typical, 25.0) == pytest.approx(expected, abs=1.5)
    assert model.drift_register(dict(typical, vco_tempco=[0.0006] * 16), 25.0) < 0


def test_the_drift_in_percent_is_the_largest_over_the_bands():
    tempco = [-2e-4] * 16
    tempco[5] = -5e-4
    assert model.drift_pct(tempco) == pytest.approx(5.5)
    tempco[5], tempco[9] = 3e-4, -4e-4
    assert model.drift_pct(tempco) == pytest.approx(4.4)
    with pytest.raises(ModelError):
        model.drift_pct([math.nan] * 16)


@pytest.mark.parametrize("temperature, code", [(0, 29), (27, 29), (28, 31), (54, 31), (55, 33), (82, 33), (83, 35),
                                               (110, 35)])
def test_the_search_preset_follows_the_temperature_quarters(temperature, code):
    assert model.search_preset_code(temperature) == code


def test_the_search_keeps_the_plans_band(typical):
    # The logic's own example: 66, 51, 58 and 62 counts in bands 8, 4, 6 and 7, band 7 kept
    assert model.kept_band(typical, 25.0) == 7


def ladder(nearest_below):
    """A table whose band 7 is 1% slow at code 29 and whose band 8 is 1.5% fast, or the other way round."""
    parameters = model.read_parameters(TYPICAL)
    preset = 29 / 64 * parameters["vdd"]
    slow, fast = (0.99, 1.015) if nearest_below else (0.985, 1.01)
    bands = {}
    for band in range(16):
        level = 3.75e9 * (slow if band <= 7 else fast) * 1.066 ** (band - (7 if band <= 7 else 8))
        bands[band] = [level * (1 + 0.7 * (control - preset)) for control in parameters["vco_vctrl"]]
    return dict(parameters, vco_band=bands)


@pytest.mark.parametrize("nearest_below, band", [(True, 7), (False, 8)])
def test_the_search_keeps_the_nearer_neighbour_in_either_order(nearest_below, band):
    assert model.kept_band(ladder(nearest_below), 25.0) == band


@pytest.mark.parametrize("factor, band", [(2.0, 0), (0.5, 15)])
def test_the_search_ends_at_the_bottom_or_top_band(typical, factor, band):
    scaled = {key: [value * factor for value in row] for key, row in typical["vco_band"].items()}
    assert model.kept_band(dict(typical, vco_band=scaled), 25.0) == band


def test_the_lock_voltage_of_a_linear_band(typical):
    table = typical["vco_band"][7]
    points = typical["vco_vctrl"]
    gain = (table[-1] - table[0]) / (points[-1] - points[0])
    linear = dict(typical, vco_band={**typical["vco_band"], 7: [table[0] + gain * (point - points[0])
                                                                 for point in points]})
    expected = points[0] + (3.75e9 - table[0]) / gain
    assert model.lock_voltage(linear, 7, 25.0) == pytest.approx(expected, abs=1e-8)
    # 2% slower when hot: the band needs more control voltage
    assert model.lock_voltage(linear, 7, 25.0 + 0.02 / 6e-2 * 110) > expected + 0.02 * 3.75e9 / gain * 0.99
    far = {**typical["vco_band"], 0: [value * 0.2 for value in typical["vco_band"][0]],
           15: [value * 3 for value in typical["vco_band"][15]]}
    assert model.lock_voltage(dict(typical, vco_band=far), 0, 25.0) == math.inf
    assert model.lock_voltage(dict(typical, vco_band=far), 15, 25.0) == -math.inf


def test_the_search_case_enlarges_the_drift_until_two_codes_above_vhi(typical):
    # With the table at 0 C the cold search keeps band 7 whatever the drift, so the case is exact
    cold = dict(typical, vco_temperature=0.0)
    scale = model.search_scale(cold)
    band = model.kept_band(cold, 0.0)
    case = model.scaled_drift(cold, scale)
    assert model.kept_band(case, 0.0) == band
    control = 46 / 64 * typical["vdd"]
    expected = (3.75e9 / model.frequency(cold, band, control, 0.0) - 1) / (typical["vco_tempco"][band] * 110)
    assert scale == pytest.approx(expected, rel=1e-5)
    assert model.needed_code(case) == pytest.approx(46.0, abs=1e-3)
    assert model.drift_pct(case["vco_tempco"]) == pytest.approx(scale * 6.0, rel=1e-9)


def test_the_search_case_keeps_a_drift_that_already_forces_the_search():
    drifting = model.read_parameters(DRIFTING)
    assert model.needed_code(drifting) > 46
    assert model.search_scale(drifting) == 1.0


def test_the_search_case_needs_a_ring_that_slows_when_hot(typical):
    with pytest.raises(ModelError, match="slows"):
        model.search_scale(dict(typical, vco_tempco=[3e-4] * 16))


def relock_stub(monkeypatch, figures, searched=(), stored=1):
    """run_system and settle_us replaced: the run returns its cases' events, and each wake's settling time is
    read from figures by the wake it starts from."""
    runs = []

    def run(parameters, folder, scenario, calibration, wake, drift, cases=None, gear=None, name=None):
        runs.append(cases)
        events = relock_events(len(cases), searched, stored)
        # Stored codes alternate above and below the standby vctrl of 0.34 V (code 31.09), so that the cases
        # placed on a side find their code there
        events["stored_code"] = [32 if index % 2 == 0 else 31 for index in range(len(cases))]
        return np.arange(0, 90e-6, 1e-9), events, None

    monkeypatch.setattr(model, "run_system", run)
    monkeypatch.setattr(model, "settle_us", lambda edges, start: figures[round(start / 10e-6) - 1])
    return runs


@pytest.mark.parametrize("figures, worst", [((0.4, 0.9, 0.5, 0.6, 0.3, 0.2), 0.9),
                                            ((0.9, 0.4, 0.6, 0.5, 0.3, 0.95), 0.95)])
def test_the_relock_is_the_worst_of_its_cases(tmp_path, typical, monkeypatch, figures, worst):
    runs = relock_stub(monkeypatch, figures)
    assert model.relock_us(dict(typical, comparator_offset=-0.004), tmp_path) == worst
    assert len(runs) == 1 and runs[0][:4] == [(0.02, False), (-0.02, False), (0.02, True), (-0.02, True)]
    (above, above_spread), (below, below_spread) = runs[0][4:]
    assert 0 < above <= 0.02 and not above_spread and -0.02 <= below < 0 and below_spread


def test_a_relock_that_searches_or_stored_nothing_fails(tmp_path, typical, monkeypatch):
    relock_stub(monkeypatch, (0.5,) * 6, searched=(1,))
    with pytest.raises(ModelError, match="reran the search"):
        model.relock_us(typical, tmp_path)
    relock_stub(monkeypatch, (0.5,) * 6, stored=0)
    with pytest.raises(ModelError, match="no code was stored"):
        model.relock_us(typical, tmp_path)


def test_the_relock_case_reports_its_start_and_pump(tmp_path, typical, monkeypatch):
    relock_stub(monkeypatch, (0.5,) * 6)
    cases = model.relock_cases(typical, tmp_path)
    assert cases["plus"]["pump_on_us"] == pytest.approx(0.16)
    assert cases["minus"]["start_error_pct"] == pytest.approx(
        (model.frequency(typical, 7, 32 / 64 * typical["vdd"]) / 3.75e9 - 1) * 100)


def test_the_logic_must_be_there(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RTL", tmp_path)
    with pytest.raises(ModelError, match="pll_logic"):
        model.build("system", tmp_path)


def test_a_cold_start_searches_trims_and_settles(tmp_path, typical):
    figure = model.coldstart_us(typical, tmp_path)
    assert 3.0 < figure < 5.0


def test_a_slow_bias_does_not_spoil_the_band_search(tmp_path, typical):
    edges, events, _ = model.run_system(dict(typical, bias_ready_cold=600e-9), tmp_path, "coldstart", 25.0, 25.0)
    assert len(events["trim"]) == 1
    assert events["lock_band"] == [7]


def test_a_wake_beyond_the_window_reruns_the_search(tmp_path):
    figure = model.relock_search_us(DRIFTING, tmp_path)
    assert 2.0 < figure < 6.0


def test_the_search_case_of_the_typical_plan_reruns_the_search(tmp_path, typical):
    found = model.relock_search_cases(typical, tmp_path)
    assert found["scale"] > 1.5
    assert found["needed_code"] >= 46
    assert set(found["cases"]) == {"matched", "measured"}
    assert all(2.0 < case["relock_search_us"] < 6.0 for case in found["cases"].values())


def test_a_wake_on_retained_codes_is_not_a_search(tmp_path, typical, monkeypatch):
    def run(parameters, folder, scenario, calibration, wake, drift, cases=None, gear=None, name=None):
        return np.arange(0, 20e-6, 1e-9), relock_events(1), None

    monkeypatch.setattr(model, "run_system", run)
    monkeypatch.setattr(model, "needed_code", lambda parameters, band=None: 46.0)
    with pytest.raises(ModelError, match="without a new search"):
        model.relock_search_us(typical, tmp_path)


@pytest.mark.parametrize("figures", [(3.7, 4.2), (4.2, 3.7)])
def test_the_relock_with_search_is_the_slower_wake(tmp_path, typical, monkeypatch, figures):
    cases = {label: {"relock_search_us": value} for label, value in zip(("matched", "measured"), figures)}
    monkeypatch.setattr(model, "relock_search_cases", lambda parameters, folder: {"cases": cases})
    assert model.relock_search_us(typical, tmp_path) == 4.2


def test_a_relock_at_the_slow_corner_of_the_plan(tmp_path):
    assert model.relock_us(SLOW, tmp_path) < 1.0


def test_a_gear_shift_runs_for_its_time_after_the_pump_turns_on(tmp_path, typical):
    _, events, _ = model.run_system(typical, tmp_path, "relock", 25.0, 25.0, gear=(300e-9, 7, 0.5))
    wake = events["wake"][0]
    pump = [time for time in events["pump_on"] if time > wake][0]
    assert events["gear"][0] == pytest.approx(pump, abs=1e-15)
    assert events["gear_end"][0] - events["gear"][0] == pytest.approx(300e-9, abs=1e-15)


def test_spread_in_lock_follows_the_programmed_triangle(tmp_path, typical):
    depth, error = model.spread(typical, tmp_path)
    assert 0.45 < depth < 0.55
    assert error < 0.05


def test_an_offset_placed_for_a_side_lands_its_code_there():
    # VDD 0.7 V gives 10.9375 mV a code and a 20 mV budget of 1.83 codes; vctrl at 31.5 codes
    step = 0.7 / 64
    above = model.placed_offset(0.7, 31.5 * step, "above", 1)
    below = model.placed_offset(0.7, 31.5 * step, "below", -1)
    assert above / step == pytest.approx(1.65) and below / step == pytest.approx(-0.85)
    for offset, side in ((above, "above"), (below, "below")):
        codes = offset / step
        stored = math.ceil(31.5 - (math.ceil(codes) - codes))
        assert (stored > 31.5) == (side == "above")
    assert abs(model.placed_offset(0.7, 31.05 * step, "above", -1)) <= 0.02
    with pytest.raises(ModelError):
        model.placed_offset(0.7, 0.34, "middle", 1)
