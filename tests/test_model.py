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
                                   "missing parameter",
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


@pytest.mark.parametrize("offset_ppm", [500, -500])
def test_the_settling_time_of_a_frequency_step(offset_ppm):
    window = 32 * REFERENCE
    edges = clock(lambda time: 3.75e9 * (1 + offset_ppm * 1e-6 * (time < 1e-6)), 0, 3e-6)
    # The window average is inside 100 ppm once four fifths of it lie after the step
    assert model.settle_us(edges, 0.2e-6) == pytest.approx(0.8 + 0.8 * window * 1e6, abs=0.001)


def test_a_clock_that_never_settles_fails():
    edges = clock(lambda time: 3.75e9 * 1.001, 0, 1e-6)
    with pytest.raises(ModelError, match="never"):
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
    with pytest.raises(ModelError):
        model.read_events(tmp_path / "none.txt")


def test_a_search_counts_only_after_the_wake(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("enable 100.0\ntrim 1000.0\nwake 5000.0\nfinal_trim 9\n")
    events = model.read_events(path)
    assert events["final_trim"] == [9]
    assert not model.searched_after(events, events["wake"][0])
    assert model.searched_after(events, 500e-12)


# Scenarios with the logic

def test_the_drift_register_holds_the_drift_in_codes_per_degree(typical):
    # Band 7 near 3.75 GHz: 2.7 GHz/V at 3.75 GHz, -6% over 110 C, 64 codes over 0.7 V
    expected = 0.06 / 110 * 3.75e9 / (2.7e9 * (1 + 2 * 0.19 * 0.0097)) * 64 / 0.7 * 256
    assert model.drift_register(typical, 25.0) == pytest.approx(expected, abs=1.5)
    assert model.drift_register(dict(typical, vco_tempco=[0.0006] * 16), 25.0) < 0


@pytest.mark.parametrize("figures", [(0.4, 0.9), (0.9, 0.4)])
def test_the_relock_is_the_worse_of_the_two_offsets(tmp_path, typical, monkeypatch, figures):
    offsets = []

    def run(parameters, folder, scenario, calibration, wake, drift, name):
        offsets.append(parameters["comparator_offset"])
        return np.array([len(offsets)]), {"wake": [0.0]}, None

    monkeypatch.setattr(model, "run_system", run)
    monkeypatch.setattr(model, "settle_us", lambda edges, start: figures[int(edges[0]) - 1])
    assert model.relock_us(dict(typical, comparator_offset=-0.004), tmp_path) == 0.9
    assert offsets == [0.004, -0.004]


def test_the_logic_must_be_there(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RTL", tmp_path)
    with pytest.raises(ModelError, match="pll_logic"):
        model.build("system", tmp_path)


def test_a_cold_start_searches_trims_and_settles(tmp_path, typical):
    figure = model.coldstart_us(typical, tmp_path)
    assert 3.0 < figure < 5.0


def test_a_wake_beyond_the_window_reruns_the_search(tmp_path):
    figure = model.relock_search_us(DRIFTING, tmp_path)
    assert 2.0 < figure < 6.0


def test_a_wake_inside_the_window_is_not_a_search(tmp_path):
    with pytest.raises(ModelError, match="without a new search"):
        model.relock_search_us(TYPICAL, tmp_path)


def test_a_relock_at_the_slow_corner_of_the_plan(tmp_path):
    assert model.relock_us(SLOW, tmp_path) < 1.0


def test_spread_in_lock_follows_the_programmed_triangle(tmp_path, typical):
    depth, error = model.spread(typical, tmp_path)
    assert 0.45 < depth < 0.55
    assert error < 0.05
