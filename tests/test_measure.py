import math

import numpy as np
import pytest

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
    def profile(first, second):
        def f(t):
            if 100e-9 <= t < 150e-9:
                return TARGET * (1 + first)
            if 400e-9 <= t < 450e-9:
                return TARGET * (1 + second)
            return TARGET
        return f
    window = 50e-9
    late_small = measure.settle_time(edges_of(profile(2000e-6, 400e-6), 0, 1e-6), 0, TARGET, 100, window)
    late_large = measure.settle_time(edges_of(profile(400e-6, 2000e-6), 0, 1e-6), 0, TARGET, 100, window)
    assert late_small == pytest.approx(450e-9 + window * 0.75, abs=1e-9)
    assert late_large == pytest.approx(450e-9 + window * 0.95, abs=1e-9)


def test_settle_time_counts_from_the_start_given():
    edges = edges_of(lambda t: TARGET * (1 - 500e-6) if t < 300e-9 else TARGET, 0, 1e-6)
    assert measure.settle_time(edges, 100e-9, TARGET, 100, 100e-9) == pytest.approx(280e-9, abs=1e-9)


def test_settle_time_is_nan_when_the_frequency_never_settles():
    edges = edges_of(lambda t: TARGET * (1 + 300e-6), 0, 1e-6)
    assert math.isnan(measure.settle_time(edges, 0, TARGET, 100, 100e-9))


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
