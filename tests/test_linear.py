import math

import numpy as np
import pytest

from pllbench import linear
from pllbench.linear import LinearModelError, Loop

CENTRE = Loop(icp=25e-6, kvco=2.6e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12)
VDD = 0.7
CONTROLS = np.arange(20, 45, 4) / 64 * VDD
TRIM_LEVELS = (24 / 64 * VDD, 40 / 64 * VDD)
POINTS = {name: code / 64 * VDD for name, code in linear.WINDOW_POINTS.items()}
CURRENTS = 25e-6 * 1.1 ** (np.arange(16) - 8)


def close(value, expected, fraction):
    return abs(value / expected - 1) <= fraction


def straight_band(centre_hz, slope):
    return centre_hz + slope * (CONTROLS - 32 / 64 * VDD)


def run(table, currents=CURRENTS):
    return linear.over_bands(CONTROLS, table, TRIM_LEVELS, currents, 3.3e3, 50e-12, 2e-12, POINTS)


# The plan's centre band and its passive spread

def test_centre_band_gives_the_plans_figures():
    figures = linear.figures(CENTRE)
    assert close(figures["crossover_hz"], 2.8e6, 0.03)
    assert close(figures["bandwidth_hz"], 4.0e6, 0.02)
    assert abs(figures["phase_margin_deg"] - 65) < 1.0
    assert abs(figures["peaking_db"] - 1.8) < 0.1


def test_centre_band_agrees_with_the_second_reading():
    figures = linear.figures(CENTRE)
    assert close(figures["crossover_hz"], 2.87e6, 0.005)
    assert close(figures["bandwidth_hz"], 4.04e6, 0.005)
    assert abs(figures["phase_margin_deg"] - 64.9) < 0.1


def test_fast_passives_with_icp_r1_held():
    figures = linear.figures(linear.with_spread(CENTRE, 0.8, 0.8))
    assert close(figures["bandwidth_hz"], 4.3e6, 0.02)
    assert abs(figures["phase_margin_deg"] - 59) < 1.0


def test_slow_passives_with_icp_r1_held():
    figures = linear.figures(linear.with_spread(CENTRE, 1.2, 1.2))
    assert close(figures["bandwidth_hz"], 3.9e6, 0.02)
    assert abs(figures["phase_margin_deg"] - 67) < 1.0


def test_crossover_is_where_the_textbook_gain_is_one():
    omega = 2 * math.pi * linear.crossover_hz(CENTRE)
    series = CENTRE.c1 * CENTRE.c2 / (CENTRE.c1 + CENTRE.c2)
    impedance = (1 + 1j * omega * CENTRE.r1 * CENTRE.c1) / (
        1j * omega * (CENTRE.c1 + CENTRE.c2) * (1 + 1j * omega * CENTRE.r1 * series))
    gain = CENTRE.icp / (2 * math.pi) * impedance * 2 * math.pi * CENTRE.kvco / (1j * omega) / CENTRE.ratio
    assert abs(abs(gain) - 1) < 1e-6
    margin = math.degrees(math.atan(omega * CENTRE.r1 * CENTRE.c1) - math.atan(omega * CENTRE.r1 * series))
    assert abs(linear.phase_margin_deg(CENTRE) - margin) < 1e-3


def test_doubled_pump_current_moves_the_bandwidth():
    doubled = Loop(icp=50e-6, kvco=2.6e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12)
    assert linear.bandwidth_hz(doubled) > 1.5 * linear.bandwidth_hz(CENTRE)
    halved_ratio = Loop(icp=25e-6, kvco=2.6e9, ratio=24, r1=3.3e3, c1=50e-12, c2=2e-12)
    assert linear.bandwidth_hz(halved_ratio) < 0.7 * linear.bandwidth_hz(CENTRE)


@pytest.mark.parametrize("field", ["icp", "kvco", "ratio", "r1", "c1", "c2"])
@pytest.mark.parametrize("value", [-1.0, 0.0, math.nan, "25u"])
def test_a_loop_refuses_a_bad_parameter(field, value):
    parameters = dict(icp=25e-6, kvco=2.6e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12)
    parameters[field] = value
    with pytest.raises(LinearModelError):
        Loop(**parameters)


# The logic's trim

def test_counter_rounds_down():
    assert linear.counter_reading(3.75e9) == 384
    assert linear.counter_reading(3.7499e9) == 383
    assert linear.counter_reading(3.7509e9) == 384


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan, math.inf])
def test_counter_refuses_an_oscillator_that_does_not_run(frequency):
    with pytest.raises(LinearModelError):
        linear.counter_reading(frequency)


@pytest.mark.parametrize("delta, trim", [(47, 8), (43, 9), (52, 7), (23, 15), (5, 15), (500, 0)])
def test_trim_code_follows_the_rule(delta, trim):
    assert linear.trim_code(360, 360 + delta) == trim


@pytest.mark.parametrize("count40", [360, 350])
def test_trim_refuses_a_band_that_does_not_tune_upwards(count40):
    with pytest.raises(LinearModelError):
        linear.trim_code(360, count40)


# Over the bands

def test_a_plan_band_keeps_the_centre_figures_at_every_point():
    rows = run([straight_band(3.75e9, 2.6e9)])
    assert [row["point"] for row in rows] == ["low", "centre", "high"]
    for row in rows:
        assert (row["count24"], row["count40"], row["trim"]) == (360, 407, 8)
        assert close(row["kvco"], 2.6e9, 1e-9)
        assert close(row["bandwidth_hz"], 4.04e6, 0.005)
    figures = linear.summary(rows)
    assert close(figures["bw_min_mhz"], 4.04, 0.005) and close(figures["bw_max_mhz"], 4.04, 0.005)
    assert abs(figures["pm_min_deg"] - 64.9) < 0.1


def test_a_weak_band_gets_a_high_trim():
    rows = run([straight_band(3.75e9, 1.3e9)])
    assert {row["trim"] for row in rows} == {15}
    expected = linear.bandwidth_hz(Loop(icp=CURRENTS[15], kvco=1.3e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12))
    assert close(rows[0]["bandwidth_hz"], expected, 1e-6)
    assert rows[0]["bandwidth_hz"] < linear.bandwidth_hz(CENTRE)


def test_slope_of_a_curved_band_comes_from_its_segments():
    a, b, c = 2.0e9, 2.0e9, 2.0e9
    rows = run([a + b * CONTROLS + c * CONTROLS ** 2])
    slopes = {row["point"]: row["kvco"] for row in rows}
    assert close(slopes["low"], b + c * (CONTROLS[0] + CONTROLS[1]), 1e-9)
    assert close(slopes["centre"], b + 2 * c * POINTS["centre"], 1e-9)
    assert close(slopes["high"], b + c * (CONTROLS[-2] + CONTROLS[-1]), 1e-9)
    assert slopes["high"] > slopes["centre"] > slopes["low"]


def test_a_band_flat_at_its_foot_keeps_a_positive_slope():
    # band 7 of the square-law ring at tt, from the oscillator grid of an earlier run
    band = np.array([3.4586, 3.4805, 3.5464, 3.68, 3.8838, 4.1433, 4.4364]) * 1e9
    rows = run([band])
    assert all(row["kvco"] > 0 for row in rows)
    assert close(rows[0]["kvco"], (band[1] - band[0]) / (CONTROLS[1] - CONTROLS[0]), 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bands_are_found_in_either_order(order):
    bands = [straight_band(3.6e9, 2.2e9), straight_band(3.9e9, 3.1e9)]
    rows = run(bands[::order])
    by_band = {}
    for row in rows:
        by_band.setdefault(row["band"], []).append(row["bandwidth_hz"])
    figures = linear.summary(rows)
    assert figures["bw_min_mhz"] == min(min(values) for values in by_band.values()) / 1e6
    assert figures["bw_max_mhz"] == max(max(values) for values in by_band.values()) / 1e6
    assert figures["bw_max_mhz"] > figures["bw_min_mhz"]
    assert figures["pm_min_deg"] == min(row["phase_margin_deg"] for row in rows)


def test_bands_outside_the_output_range_are_left_out():
    table = [straight_band(2.6e9, 2.6e9), straight_band(3.75e9, 2.6e9), straight_band(5.5e9, 2.6e9),
             np.full(CONTROLS.size, math.nan)]
    assert {row["band"] for row in run(table)} == {1}


def test_a_band_that_stops_inside_the_range_fails():
    band = straight_band(3.75e9, 2.6e9)
    band[0] = math.nan
    with pytest.raises(LinearModelError):
        run([band])


def test_no_band_in_range_fails():
    with pytest.raises(LinearModelError):
        run([straight_band(6e9, 2.6e9)])


def test_a_band_that_tunes_downwards_fails():
    with pytest.raises(LinearModelError):
        run([straight_band(3.75e9, -2.6e9)])


@pytest.mark.parametrize("garble", ["short_table", "short_currents", "falling_grid", "point_outside", "bad_current"])
def test_garbled_tables_fail(garble):
    controls, table, currents, points = CONTROLS, [straight_band(3.75e9, 2.6e9)], CURRENTS, POINTS
    if garble == "short_table":
        table = [straight_band(3.75e9, 2.6e9)[:-1]]
    elif garble == "short_currents":
        currents = CURRENTS[:-1]
    elif garble == "falling_grid":
        controls = CONTROLS[::-1]
    elif garble == "point_outside":
        points = {**POINTS, "high": 0.6}
    elif garble == "bad_current":
        currents = CURRENTS.copy()
        currents[3] = math.nan
    with pytest.raises(LinearModelError):
        linear.over_bands(controls, table, TRIM_LEVELS, currents, 3.3e3, 50e-12, 2e-12, points)


def test_pump_current_can_differ_between_points():
    band = [straight_band(3.75e9, 2.6e9)]
    currents = {"low": CURRENTS, "centre": CURRENTS, "high": 2 * CURRENTS}
    rows = linear.over_bands(CONTROLS, band, TRIM_LEVELS, currents, 3.3e3, 50e-12, 2e-12, POINTS)
    by_point = {row["point"]: row for row in rows}
    assert by_point["high"]["icp"] == pytest.approx(2 * by_point["low"]["icp"])
    assert by_point["high"]["bandwidth_hz"] > 1.5 * by_point["centre"]["bandwidth_hz"]


def test_pump_currents_must_name_every_point():
    with pytest.raises(LinearModelError):
        linear.over_bands(CONTROLS, [straight_band(3.75e9, 2.6e9)], TRIM_LEVELS, {"low": CURRENTS}, 3.3e3,
                          50e-12, 2e-12, POINTS)


def test_summary_of_nothing_fails():
    with pytest.raises(LinearModelError):
        linear.summary([])


def test_band_trim_reads_the_counts_at_both_levels_in_order():
    controls = np.array([0.2, 0.3, 0.4])
    frequencies = np.array([3.4e9, 3.6e9, 3.8e9])
    trim, count24, count40 = linear.band_trim(controls, frequencies, (0.25, 0.35))
    assert (count24, count40) == (linear.counter_reading(3.5e9), linear.counter_reading(3.7e9))
    assert trim == linear.trim_code(count24, count40)
    with pytest.raises(linear.LinearModelError):
        linear.band_trim(controls, frequencies, (0.35, 0.25))
