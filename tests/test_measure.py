import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pllbench import measure
from pllbench.measure import MeasureError

TARGET = 3.75e9


def square(frequency, stop, step=5e-12, rise=10e-12, phase=0.0, vdd=0.7):
    """A trapezoid clock sampled on an uneven grid, with rising edges at (k + phase) / frequency."""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.3, 1.0, int(stop / step * 1.6)) * step)
    time = time[time < stop]
    position = (time * frequency - phase) % 1.0
    ramp = rise * frequency
    voltage = np.where(position < ramp, position / ramp,
                       np.where(position < 0.5, 1.0, np.where(position < 0.5 + ramp, 1 - (position - 0.5) / ramp, 0.0)))
    return time, voltage * vdd


def edges_of(frequency_of_time, start, stop):
    """Edge times of a clock whose frequency follows a function of time."""
    edges, t = [], start
    while t < stop:
        edges.append(t)
        t += 1 / frequency_of_time(t)
    return np.array(edges)


# crossings

def test_rising_edges_of_a_clock_land_at_mid_swing():
    time, voltage = square(1e9, 20e-9)
    edges = measure.crossings(time, voltage, 0.35)
    expected = np.arange(0, 20) * 1e-9 + 5e-12
    assert edges.size == 20
    assert np.max(np.abs(edges - expected)) < 0.05e-12


def test_falling_edges_are_half_a_period_later():
    time, voltage = square(1e9, 20e-9)
    falling = measure.crossings(time, voltage, 0.35, rising=False)
    expected = np.arange(0, 20) * 1e-9 + 0.5e-9 + 5e-12
    assert np.max(np.abs(falling - expected[:falling.size])) < 0.05e-12
    assert np.min(np.abs(falling - 1e-9 - 5e-12)) > 0.4e-9


def test_crossings_refuse_time_that_runs_backwards():
    with pytest.raises(MeasureError):
        measure.crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)


def test_crossings_refuse_a_single_sample():
    with pytest.raises(MeasureError):
        measure.crossings([0.0], [0.0], 0.5)


# frequency and ppm

def test_frequency_of_a_clock_at_the_target():
    time, voltage = square(TARGET, 60e-9)
    edges = measure.crossings(time, voltage, 0.35)
    found = measure.frequency(edges, 10e-9, 60e-9)
    assert measure.ppm(found, TARGET) < 1


def test_frequency_tells_a_clock_of_half_the_rate():
    time, voltage = square(TARGET / 2, 60e-9)
    edges = measure.crossings(time, voltage, 0.35)
    assert abs(measure.frequency(edges, 0, 60e-9) / TARGET - 0.5) < 1e-6


def test_frequency_needs_edges_in_its_window():
    with pytest.raises(MeasureError):
        measure.frequency(np.array([1e-9, 2e-9]), 0, 3e-9)


def test_ppm_is_positive_on_both_sides_of_the_target():
    assert measure.ppm(TARGET * (1 + 20e-6), TARGET) == pytest.approx(20, rel=1e-6)
    assert measure.ppm(TARGET * (1 - 35e-6), TARGET) == pytest.approx(35, rel=1e-6)


# settling

def test_settle_time_after_a_frequency_step():
    step_end = 200e-9
    edges = edges_of(lambda t: TARGET * (1 + 500e-6) if t < step_end else TARGET, 0, 1e-6)
    found = measure.settle_time(edges, 0, TARGET, 100, 100e-9)
    assert found == pytest.approx(step_end + 0.8 * 100e-9, abs=1e-9)


def test_settle_time_takes_the_later_of_two_excursions_in_either_order():
    window = 50e-9
    late_small = measure.settle_time(edges_of(excursions(2000e-6, 400e-6), 0, 1e-6), 0, TARGET, 100, window)
    late_large = measure.settle_time(edges_of(excursions(400e-6, 2000e-6), 0, 1e-6), 0, TARGET, 100, window)
    assert late_small == pytest.approx(450e-9 + window * 0.75, abs=1e-9)
    assert late_large == pytest.approx(450e-9 + window * 0.95, abs=1e-9)


def test_settle_time_counts_from_the_start_given():
    edges = edges_of(lambda t: TARGET * (1 - 500e-6) if t < 300e-9 else TARGET, 0, 1e-6)
    assert measure.settle_time(edges, 100e-9, TARGET, 100, 100e-9) == pytest.approx(280e-9, abs=1e-9)


def test_settle_time_is_nan_when_the_frequency_never_settles():
    edges = edges_of(lambda t: TARGET * (1 + 300e-6), 0, 1e-6)
    assert math.isnan(measure.settle_time(edges, 0, TARGET, 100, 100e-9))


def excursions(first, second):
    def f(t):
        if 100e-9 <= t < 150e-9:
            return TARGET * (1 + first)
        if 400e-9 <= t < 450e-9:
            return TARGET * (1 + second)
        return TARGET
    return f


def fitted_settle_fraction(ratio):
    """Share u of a window still before a frequency step of size 1 at which a least-squares line through the
    window's edges reads ratio of the step: the fit of a phase with a kink at u has the slope 3u^2 - 2u^3."""
    return brentq(lambda u: 3 * u * u - 2 * u ** 3 - ratio, 0, 1)


def slow_settle_time(edges, start, tolerance_ppm, window):
    """The fitted settling time by a straight fit of every window, as a reference."""
    edges = edges[edges >= start]
    last_outside = None
    for index, edge in enumerate(edges):
        if edge - edges[0] < window:
            continue
        inside = edges[(edges >= edge - window) & (edges <= edge)]
        frequency = 1 / np.polyfit(np.arange(inside.size), inside - inside[0], 1)[0]
        if abs(frequency / TARGET - 1) * 1e6 > tolerance_ppm:
            last_outside = index
    return 0.0 if last_outside is None else edges[last_outside + 1] - start


def test_fitted_settle_time_after_a_frequency_step_of_either_sign():
    for offset in (500e-6, -500e-6):
        edges = edges_of(lambda t: TARGET * (1 + offset) if t < 200e-9 else TARGET, 0, 1e-6)
        found = measure.fitted_settle_time(edges, 0, TARGET, 100, 100e-9)
        assert found == pytest.approx(200e-9 + (1 - fitted_settle_fraction(0.2)) * 100e-9, abs=1e-9)


def test_fitted_settle_time_takes_the_later_of_two_excursions_in_either_order():
    window = 50e-9
    found = []
    for first, second in ((2000e-6, 400e-6), (400e-6, 2000e-6)):
        edges = edges_of(excursions(first, second), 0, 0.7e-6)
        found.append(measure.fitted_settle_time(edges, 0, TARGET, 100, window))
        assert found[-1] > 450e-9
        assert found[-1] == pytest.approx(slow_settle_time(edges, 0, 100, window), abs=1e-12)
    assert found[1] > found[0]


def test_fitted_settle_time_counts_from_the_start_and_tells_no_settling():
    edges = edges_of(lambda t: TARGET * (1 - 500e-6) if t < 300e-9 else TARGET, 0, 1e-6)
    expected = 300e-9 + (1 - fitted_settle_fraction(0.2)) * 100e-9 - 100e-9
    assert measure.fitted_settle_time(edges, 100e-9, TARGET, 100, 100e-9) == pytest.approx(expected, abs=1e-9)
    edges = edges_of(lambda t: TARGET * (1 + 300e-6), 0, 1e-6)
    assert math.isnan(measure.fitted_settle_time(edges, 0, TARGET, 100, 100e-9))


def test_fitted_settle_time_ignores_the_modulator_wander_where_first_to_last_does_not():
    edges = np.concatenate([dithered_edges(0.0, 20.0, 64) + cycle * 64 / 312.5e6 for cycle in range(4)])
    window = 32 / 312.5e6
    assert measure.fitted_settle_time(edges, 0, TARGET, 100, window) == 0.0
    assert measure.settle_time(edges, 0, TARGET, 100, window) > 0.5e-6


def test_window_frequencies_read_a_step_and_refuse_disordered_edges():
    edges = edges_of(lambda t: TARGET * (1 + 500e-6) if t < 200e-9 else TARGET, 0, 500e-9)
    track = measure.window_frequencies(edges, 100e-9)
    assert np.all(np.isnan(track[edges < 100e-9]))
    assert track[np.searchsorted(edges, 190e-9)] / TARGET - 1 == pytest.approx(500e-6, abs=1e-6)
    assert track[-1] / TARGET - 1 == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.window_frequencies(np.array([1e-9, 3e-9, 2e-9]), 1e-9)


# preset

def test_preset_time_of_an_exponential_approach_from_below_and_above():
    tau, target, tolerance = 20e-9, 0.35, 0.7 / 128
    time = np.linspace(0, 300e-9, 30001)
    rising = target * (1 - np.exp(-(time - 10e-9).clip(0) / tau))
    falling = target + 0.3 * np.exp(-(time - 10e-9).clip(0) / tau)
    assert measure.preset_time(time, rising, target, tolerance, 10e-9) == pytest.approx(tau * math.log(target / tolerance), rel=1e-3)
    assert measure.preset_time(time, falling, target, tolerance, 10e-9) == pytest.approx(tau * math.log(0.3 / tolerance), rel=1e-3)


def test_preset_time_is_nan_when_the_node_never_arrives():
    time = np.linspace(0, 100e-9, 101)
    assert math.isnan(measure.preset_time(time, np.full(101, 0.2), 0.35, 0.005, 0))


# averages and tables

def test_average_of_a_sine_over_whole_periods_and_of_an_offset():
    time = np.linspace(0, 10e-9, 100001)
    wave = 3e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.average(time, wave, 2e-9, 7e-9) == pytest.approx(3e-3, rel=1e-6)
    assert measure.average(time, time, 2e-9, 4e-9) == pytest.approx(3e-9, rel=1e-9)


def test_average_refuses_a_window_outside_the_record():
    with pytest.raises(MeasureError):
        measure.average(np.linspace(0, 1e-9, 11), np.zeros(11), 0.5e-9, 2e-9)


def test_read_table_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk) i(vdda)\n0 0.1 -1e-3\n1e-12 0.2 -2e-3\n")
    table = measure.read_table(path, ["time", "i(vdda)"])
    assert list(table["i(vdda)"]) == [-1e-3, -2e-3]


@pytest.mark.parametrize("text", ["", "time v(clk)\n", "time v(clk)\n0 0.1\n1e-12 x\n", "time v(clk)\n0 0.1 7\n",
                                  "time v(clk)\n0 nan\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["time", "v(clk)"])


def test_read_table_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0.1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["time", "v(vctrl)"])


# least-squares frequency

# The modulator's first 64 words with the benches' seeds, from rtl/sigma_delta.sv in Icarus
RTL_MODULI = [11, 12, 12, 12, 13, 11, 12, 12, 13, 10, 14, 11, 12, 12, 13, 11, 12, 12, 12, 13, 10, 14, 11, 13, 10, 14,
              11, 12, 12, 12, 13, 11, 12, 12, 12, 13, 11, 12, 12, 12, 13, 10, 14, 11, 13, 10, 14, 11, 12, 12, 13, 10,
              14, 11, 12, 13, 10, 14, 11, 12, 13, 10, 14, 11]


def dithered_edges(offset_ppm, wander_ps, cycles=64):
    """Oscillator edges over the given reference cycles at TARGET(1 + offset), each moved by the modulator's
    wander: the running sum of its steps (from the RTL's own sequence), wander_ps for each oscillator period."""
    period = 1 / (TARGET * (1 + offset_ppm * 1e-6))
    steps = np.array(RTL_MODULI[:cycles]) - 12
    wander = np.repeat(np.cumsum(steps), 12)[:cycles * 12] * wander_ps * 1e-12
    return 1e-6 + np.arange(cycles * 12) * period + wander


@pytest.mark.parametrize("offset", [15.0, -15.0, 40.0])
def test_fitted_frequency_reads_a_dithered_clock(offset):
    edges = dithered_edges(offset, 2.0)
    found = measure.offset_ppm(measure.fitted_frequency(edges, 0, 1), TARGET)
    assert found == pytest.approx(offset, abs=2.0)


def test_fitted_frequency_beats_first_to_last_on_the_same_wander():
    edges = dithered_edges(0.0, 2.0)
    fitted, first_to_last = [], []
    for end in range(40, 64):
        window = edges[:end * 12]
        fitted.append(abs(measure.offset_ppm(measure.fitted_frequency(window, 0, 1), TARGET)))
        first_to_last.append(abs(measure.offset_ppm(measure.frequency(window, 0, 1), TARGET)))
    assert max(fitted) < 2 and max(first_to_last) > 3 * max(fitted)


def test_fitted_frequency_keeps_to_its_window():
    slow = 1e-6 + np.arange(600) / (TARGET * 0.99)
    fast = slow[-1] + np.arange(1, 601) / TARGET
    edges = np.concatenate((slow, fast))
    assert measure.offset_ppm(measure.fitted_frequency(edges, fast[0], fast[-1]), TARGET) == pytest.approx(0, abs=0.01)
    assert measure.offset_ppm(measure.fitted_frequency(edges, 0, slow[-1]), TARGET) == pytest.approx(-10000, rel=1e-4)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9]])
def test_fitted_frequency_refuses_too_few_or_unordered_edges(edges):
    with pytest.raises(MeasureError):
        measure.fitted_frequency(np.array(edges), 0, 1)


def test_offset_ppm_keeps_its_sign():
    assert measure.offset_ppm(TARGET * (1 - 35e-6), TARGET) == pytest.approx(-35, rel=1e-6)
    assert measure.offset_ppm(TARGET * (1 + 20e-6), TARGET) == pytest.approx(20, rel=1e-6)


# phase errors

def test_phase_errors_are_feedback_minus_reference():
    reference = np.arange(20) * 3.2e-9
    feedback = reference + np.where(np.arange(20) < 10, 300e-12, -120e-12)
    errors = measure.phase_errors(reference, feedback, 5 * 3.2e-9 - 0.1e-9, 8)
    assert np.allclose(errors, [300e-12] * 5 + [-120e-12] * 3, atol=1e-15)


def test_phase_errors_pair_the_nearest_feedback_edge():
    reference = np.arange(10) * 3.2e-9
    feedback = np.sort(np.concatenate((reference[1:] - 50e-12, [0.5e-12])))
    errors = measure.phase_errors(reference, feedback, 0, 4)
    assert np.allclose(errors, [0.5e-12, -50e-12, -50e-12, -50e-12], atol=1e-15)


def test_phase_errors_refuse_a_cycle_slip_or_too_few_edges():
    reference = np.arange(10) * 3.2e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, reference + 1.5e-9, 0, 4)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, reference, 5e-9, 20)


# counts and sequences

def test_edges_per_cycle_counts_each_interval_closed_on_the_right():
    edges = np.arange(1, 40) * 1.0
    assert list(measure.edges_per_cycle(edges, [0.5, 12.0, 21.5, 30.0])) == [12, 9, 9]


def test_edges_per_cycle_refuses_unordered_boundaries():
    with pytest.raises(MeasureError):
        measure.edges_per_cycle(np.arange(10.0), [5.0, 2.0, 8.0])


def test_mismatches_find_each_differing_place_and_refuse_unequal_lengths():
    assert list(measure.mismatches([12, 11, 13, 12], [12, 13, 11, 12])) == [1, 2]
    assert measure.mismatches([12, 11], [12, 11]).size == 0
    with pytest.raises(MeasureError):
        measure.mismatches([12, 11, 13], [12, 11])


# sign of the correction

def levels(plus, minus, still=0.300):
    return {0.0: still, 100e-12: still + plus, -100e-12: still + minus}


def test_stepped_runs_are_set_against_the_run_with_no_step():
    changes = measure.against_unstepped({0.0: [1.0, 2.0], 100e-12: [1.5, 2.25], -100e-12: [0.0, 2.0]})
    assert set(changes) == {100e-12, -100e-12}
    assert list(changes[100e-12]) == pytest.approx([0.5, 0.25])
    assert list(changes[-100e-12]) == pytest.approx([-1.0, 0.0])


def test_wrong_sign_corrections_follow_the_step():
    assert measure.wrong_sign_corrections(levels(300e-6, -280e-6), 20e-6) == 0
    assert measure.wrong_sign_corrections(levels(-300e-6, -280e-6), 20e-6) == 1
    assert measure.wrong_sign_corrections(levels(300e-6, 280e-6), 20e-6) == 1
    assert measure.wrong_sign_corrections(levels(-300e-6, 280e-6), 20e-6) == 2


def test_a_side_that_barely_acts_is_a_wrong_sign_correction():
    assert measure.wrong_sign_corrections(levels(1800e-6, -5e-6), 20e-6) == 1
    assert measure.wrong_sign_corrections(levels(5e-6, -1800e-6), 20e-6) == 1


def test_wrong_sign_corrections_read_the_same_in_either_order():
    first = {-100e-12: 0.3018, 0.0: 0.3000, 100e-12: 0.2995}
    second = {100e-12: 0.2995, 0.0: 0.3000, -100e-12: 0.3018}
    assert measure.wrong_sign_corrections(first, 20e-6) == 2
    assert measure.wrong_sign_corrections(second, 20e-6) == 2
    assert measure.wrong_sign_corrections({-100e-12: 0.2982, 0.0: 0.3000, 100e-12: 0.2995}, 20e-6) == 1
    assert measure.wrong_sign_corrections({100e-12: 0.3018, 0.0: 0.3000, -100e-12: 0.3005}, 20e-6) == 1


def test_wrong_sign_corrections_take_the_change_from_the_run_with_no_step():
    # the run with no step drifts up by 3 mV, so the +100 ps run's rise of 1.8 mV is a fall against it
    assert measure.wrong_sign_corrections({0.0: 0.3030, 100e-12: 0.3018, -100e-12: 0.2990}, 20e-6) == 1
    assert measure.wrong_sign_corrections({0.0: 0.3010, 100e-12: 0.3018, -100e-12: 0.2990}, 20e-6) == 0


def test_a_correction_below_the_floor_counts_as_wrong():
    assert measure.wrong_sign_corrections(levels(19e-6, -280e-6), 20e-6) == 1
    assert measure.wrong_sign_corrections(levels(21e-6, -280e-6), 20e-6) == 0


@pytest.mark.parametrize("changes", [
    {}, {0.0: 0.3}, {100e-12: 0.3018, -100e-12: 0.2982}, {0.0: 0.3, 100e-12: math.nan},
    {0.0: math.nan, 100e-12: 0.3018}, {0.0: 0.3, math.inf: 0.3018}, {0.0: [0.3, 0.3], 100e-12: [0.31, 0.31]}])
def test_wrong_sign_corrections_refuse_what_they_cannot_judge(changes):
    with pytest.raises(MeasureError):
        measure.wrong_sign_corrections(changes, 20e-6)


# model against transistors

def response(step, rate, cycles=11):
    return step * np.exp(-rate * np.arange(cycles))


def stepped_runs(rate, lead=3e-12, drift=0.8e-12, steps=(100e-12, -100e-12)):
    still = lead + drift * np.arange(11)
    return {0.0: still, **{step: still + response(step, rate) for step in steps}}


def test_model_error_is_the_largest_difference_over_the_correction():
    transistors = stepped_runs(0.05)
    model = {step: values + np.where((np.arange(11) == 4) & (step != 0), 3e-12, 0)
             for step, values in transistors.items()}
    correction = 100e-12 * (1 - math.exp(-0.5))
    assert measure.model_error_pct(model, transistors) == pytest.approx(3e-12 / correction * 100, rel=1e-9)


def test_model_error_counts_a_difference_in_the_run_with_no_step_against_each_step():
    transistors = stepped_runs(0.05)
    model = {step: values.copy() for step, values in transistors.items()}
    model[0.0][4] += 3e-12
    correction = 100e-12 * (1 - math.exp(-0.5))
    assert measure.model_error_pct(model, transistors) == pytest.approx(3e-12 / correction * 100, rel=1e-9)


def test_model_error_ignores_a_lead_and_drift_that_every_run_shares():
    transistors = stepped_runs(0.05)
    assert measure.model_error_pct(stepped_runs(0.05, lead=-20e-12, drift=-2e-12), transistors) == pytest.approx(0, abs=1e-9)


def test_model_error_takes_the_worse_step_in_either_order():
    transistors = stepped_runs(0.05)
    small, large = 1e-12, 6e-12
    first = {0.0: transistors[0.0], 100e-12: transistors[100e-12] + small, -100e-12: transistors[-100e-12] - large}
    second = {0.0: transistors[0.0], 100e-12: transistors[100e-12] + large, -100e-12: transistors[-100e-12] - small}
    expected = large / (100e-12 * (1 - math.exp(-0.5))) * 100
    assert measure.model_error_pct(first, transistors) == pytest.approx(expected, rel=1e-9)
    assert measure.model_error_pct(second, transistors) == pytest.approx(expected, rel=1e-9)


def test_model_error_tells_a_model_twice_as_fast():
    transistors = stepped_runs(0.05, steps=(100e-12,))
    assert measure.model_error_pct(stepped_runs(0.10, steps=(100e-12,)), transistors) > 50


def test_model_error_tells_a_model_whose_one_side_barely_acts():
    # half the difference of two opposite steps would read 50% here
    transistors = stepped_runs(0.05)
    model = {**transistors, -100e-12: transistors[0.0] + response(-100e-12, 0.0)}
    assert measure.model_error_pct(model, transistors) == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("model", [
    {}, {0.0: np.zeros(11)}, {100e-12: response(100e-12, 0.05)},
    {0.0: np.zeros(5), 100e-12: response(100e-12, 0.05)[:5]},
    {0.0: np.zeros(11), 100e-12: np.full(11, math.nan)}, {0.0: np.full(11, math.nan), 100e-12: np.zeros(11)}])
def test_model_error_refuses_missing_or_garbled_runs(model):
    with pytest.raises(MeasureError):
        measure.model_error_pct(model, {0.0: np.zeros(11), 100e-12: response(100e-12, 0.05)})


def test_model_error_refuses_transistor_runs_without_the_run_with_no_step():
    transistors = {100e-12: response(100e-12, 0.05), -100e-12: response(-100e-12, 0.05)}
    with pytest.raises(MeasureError):
        measure.model_error_pct(dict(transistors), transistors)


def test_model_error_refuses_a_transistor_run_without_correction():
    runs = {0.0: np.zeros(11), 100e-12: np.full(11, 100e-12)}
    with pytest.raises(MeasureError):
        measure.model_error_pct(runs, runs)


def settling_trace(step=300e-12, cycles=312, tau=40):
    return step * np.exp(-np.arange(cycles + 1) / tau) * np.cos(np.arange(cycles + 1) / 25)


def test_settling_error_of_identical_traces_is_zero():
    trace = settling_trace()
    assert measure.settling_model_error_pct(trace, trace.copy(), 312) == 0


def test_settling_error_of_one_cycle_off_by_a_tenth_of_the_step():
    settling = settling_trace()
    model = settling.copy()
    model[57] -= 30e-12
    assert measure.settling_model_error_pct(model, settling, 312) == pytest.approx(10, rel=1e-9)
    assert measure.settling_model_error_pct(settling, model, 312) == pytest.approx(10, rel=1e-9)


def test_settling_error_is_a_share_of_the_starting_step():
    # The trace overshoots to 450 ps, so a share of its largest error would read 10 % here
    settling = settling_trace()
    settling[3] = 450e-12
    model = settling.copy()
    model[100] += 45e-12
    assert measure.settling_model_error_pct(model, settling, 312) == pytest.approx(15, rel=1e-9)


def test_settling_error_takes_the_largest_difference_in_either_sign():
    settling = settling_trace()
    model = settling.copy()
    model[10] += 6e-12
    model[200] -= 15e-12
    assert measure.settling_model_error_pct(model, settling, 312) == pytest.approx(5, rel=1e-9)
    model[10] += 30e-12
    assert measure.settling_model_error_pct(model, settling, 312) == pytest.approx(12, rel=1e-9)


def test_settling_error_reads_only_the_cycles_asked_for():
    settling = settling_trace()
    model = settling.copy()
    model[-1] += 150e-12
    assert measure.settling_model_error_pct(model, settling, 311) == 0


@pytest.mark.parametrize("model, settling", [
    (settling_trace()[:200], settling_trace()), (settling_trace(), settling_trace()[:312]), ([], settling_trace()),
    (np.full(313, math.nan), settling_trace()), (settling_trace(), settling_trace(step=0.0))])
def test_settling_error_refuses_a_short_garbled_or_stepless_record(model, settling):
    with pytest.raises(MeasureError):
        measure.settling_model_error_pct(model, settling, 312)


# event logs of the co-simulated logic

def test_read_events_in_seconds(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("reset 9014.250 12\nosc 10266.766\ndiv 13200.099 12\nclock 13200.100 1 11\n")
    events = measure.read_events(path)
    assert events["reset"].tolist() == [[pytest.approx(9014.25e-12), 12]]
    assert events["osc"][:, 0] == pytest.approx([10266.766e-12])
    assert events["clock"].tolist() == [[pytest.approx(13200.100e-12), 1, 11]]
    assert events["div"].shape == (1, 2)


@pytest.mark.parametrize("text", ["", "osc\n", "clock 1.0 1 x\n", "div 1.0\n", "tick 1.0\n", "osc nan\n"])
def test_read_events_refuses_a_garbled_log(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_events(path)


def test_read_events_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_events(tmp_path / "none.txt")
