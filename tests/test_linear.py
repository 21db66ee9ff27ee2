import math
from dataclasses import replace

import numpy as np
import pytest

from pllbench import linear
from pllbench.linear import LinearModelError, Loop

CENTRE = Loop(icp=25e-6, kvco=2.6e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12)
VDD = 0.7
CONTROLS = np.arange(20, 45, 4) / 64 * VDD
# vctrl of the two holds, 25 uA through 3.52 kohm either side of the preset
PRESET = 32
HOLDS = ((PRESET + 8.05) / 64 * VDD, (PRESET - 8.05) / 64 * VDD)
POINTS = {name: code / 64 * VDD for name, code in linear.WINDOW_POINTS.items()}
CURRENTS = 25e-6 * 1.1 ** (np.arange(16) - 8)


def close(value, expected, fraction):
    return abs(value / expected - 1) <= fraction


def straight_band(centre_hz, slope):
    return centre_hz + slope * (CONTROLS - 32 / 64 * VDD)


def run(table, currents=CURRENTS):
    return linear.over_bands(CONTROLS, table, HOLDS, PRESET, currents, 3.3e3, 50e-12, 2e-12, POINTS)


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


def test_step_thresholds_are_the_logics_constants():
    assert linear.THRESHOLDS[0] == 29150 and linear.THRESHOLDS[8] == 62486 and linear.THRESHOLDS[9] == 68735
    assert linear.THRESHOLDS[-1] == 133945 and len(linear.THRESHOLDS) == 17


@pytest.mark.parametrize("delta, trim, clamped", [(45, 8, False), (41, 9, False), (50, 7, False), (23, 15, False),
                                                  (22, 15, True), (5, 15, True), (100, 0, False), (102, 0, True)])
def test_trim_code_follows_the_rule(delta, trim, clamped):
    chosen = linear.trim_code(360 + delta, 360, PRESET, target=45)
    assert (chosen.trim, chosen.trim_clamped) == (trim, clamped)


@pytest.mark.parametrize("target, trim", [(68735, 9), (68734, 8), (62486, 8), (62485, 7)])
def test_trim_code_at_a_step_edge(target, trim):
    # 65536 T equals delta F(8) or F(7) exactly, and equality counts the step
    assert linear.trim_code(65536 + 1000, 1000, PRESET, target=target).trim == trim


@pytest.mark.parametrize("count_up, count_dn", [(360, 360), (360, 405)])
def test_trim_refuses_holds_that_do_not_move_the_ring_up(count_up, count_dn):
    with pytest.raises(LinearModelError):
        linear.trim_code(count_up, count_dn, PRESET)


@pytest.mark.parametrize("sum_, delta, offset", [(767, 47, 0), (701, 45, 12), (799, 45, -6), (764, 66, 1),
                                                 (766, 66, 0), (772, 66, 0), (774, 66, -1)])
def test_preset_offset_rounds_to_the_nearest_code(sum_, delta, offset):
    # K (768 - sum) / (8 delta) is 0.5 at a sum of 764 and -0.5 at 772 with delta 66, both rounded up
    count_up = (sum_ + delta) // 2
    assert 2 * count_up - sum_ == delta
    chosen = linear.trim_code(count_up, sum_ - count_up, PRESET, k=66)
    assert (chosen.code, chosen.preset_clamped) == (PRESET + offset, False)


def test_preset_code_scales_with_k():
    assert linear.trim_code(372, 328, 32, k=66).code == 32 + 12
    assert linear.trim_code(372, 328, 25, k=33).code == 25 + 6


@pytest.mark.parametrize("preset, sum_, code", [(29, 701, 41), (35, 701, 44), (22, 799, 20), (20, 767, 20)])
def test_preset_code_is_held_to_the_window(preset, sum_, code):
    count_up = (sum_ + 45) // 2
    chosen = linear.trim_code(count_up, sum_ - count_up, preset, k=66)
    assert chosen.code == code
    assert chosen.preset_clamped == (code != preset + round(66 * (768 - sum_) / (8 * 45)))


@pytest.mark.parametrize("count_up, count_dn, preset", [(407.0, 360, 29), (407, -1, 29), (407, 360, 64),
                                                        (True, 0, 29), ("407", 360, 29)])
def test_trim_refuses_garbled_counts(count_up, count_dn, preset):
    with pytest.raises(LinearModelError):
        linear.trim_code(count_up, count_dn, preset)


def test_hold_voltages_move_either_way_by_each_side():
    up, down = linear.hold_voltages(0.32, 3.5e3, 26e-6, 24e-6)
    assert up == pytest.approx(0.32 + 0.091) and down == pytest.approx(0.32 - 0.084)
    with pytest.raises(LinearModelError):
        linear.hold_voltages(0.32, 3.5e3, -26e-6, 24e-6)


def test_k_is_the_sum_in_quarter_codes():
    assert linear.quarter_codes(3.52e3, 25.63e-6, 25.63e-6, 0.7) == 66
    assert linear.quarter_codes(3.52e3, 12.8e-6, 12.8e-6, 0.7) == 33


# Over the bands

def test_a_plan_band_keeps_the_centre_figures_at_every_point():
    rows = run([straight_band(3.75e9, 2.6e9)])
    assert [row["point"] for row in rows] == ["low", "centre", "high"]
    for row in rows:
        assert (row["count_up"], row["count_dn"], row["trim"], row["trim_clamped"]) == (407, 360, 8, False)
        assert (row["code"], row["preset_clamped"]) == (PRESET, False)
        assert close(row["kvco"], 2.6e9, 1e-9)
        assert close(row["bandwidth_hz"], 4.04e6, 0.005)
    figures = linear.summary(rows)
    assert close(figures["bw_min_mhz"], 4.04, 0.005) and close(figures["bw_max_mhz"], 4.04, 0.005)
    assert abs(figures["pm_min_deg"] - 64.9) < 0.1


def test_a_weak_band_gets_a_high_trim():
    rows = run([straight_band(3.75e9, 1.2e9)])
    assert {row["trim"] for row in rows} == {15}
    assert {row["trim_clamped"] for row in rows} == {True}
    expected = linear.bandwidth_hz(Loop(icp=CURRENTS[15], kvco=1.2e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12))
    assert close(rows[0]["bandwidth_hz"], expected, 1e-6)
    assert rows[0]["bandwidth_hz"] < linear.bandwidth_hz(CENTRE)


def test_the_ends_of_the_ratios_keep_the_bandwidth():
    table = [straight_band(3.2e9, 2.6e9), straight_band(4.4e9, 2.6e9)]
    for ratio, band, moved in ((10.24, 0, -1), (14.08, 1, +1)):
        rows = linear.over_bands(CONTROLS, table, HOLDS, PRESET, CURRENTS, 3.3e3, 50e-12, 2e-12, POINTS,
                                 ratio=ratio, holding=True)
        assert {row["band"] for row in rows} == {band}
        # log(14.08 / 12) / log(1.1) = 1.68 steps, and 10.24 is as far below
        assert {math.copysign(1, row["trim"] - 8) for row in rows} == {moved}
        assert all(1 <= abs(row["trim"] - 8) <= 2 for row in rows)
        for row in rows:
            assert close(row["bandwidth_hz"], 4.04e6, 0.06)
        unscaled = linear.bandwidth_hz(Loop(icp=CURRENTS[8], kvco=2.6e9, ratio=ratio, r1=3.3e3, c1=50e-12, c2=2e-12))
        assert not close(unscaled, 4.04e6, 0.06)


def test_holding_leaves_out_the_bands_that_miss_the_ratio():
    table = [straight_band(3.75e9, 2.6e9), straight_band(4.4e9, 2.6e9)]
    rows = linear.over_bands(CONTROLS, table, HOLDS, PRESET, CURRENTS, 3.3e3, 50e-12, 2e-12, POINTS, ratio=14.08,
                             holding=True)
    assert {row["band"] for row in rows} == {1}
    with pytest.raises(LinearModelError, match="no band holds 3.200 GHz"):
        linear.over_bands(CONTROLS, table, HOLDS, PRESET, CURRENTS, 3.3e3, 50e-12, 2e-12, POINTS, ratio=10.24,
                          holding=True)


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
        linear.over_bands(controls, table, HOLDS, PRESET, currents, 3.3e3, 50e-12, 2e-12, points)


def test_pump_current_can_differ_between_points():
    band = [straight_band(3.75e9, 2.6e9)]
    currents = {"low": CURRENTS, "centre": CURRENTS, "high": 2 * CURRENTS}
    rows = linear.over_bands(CONTROLS, band, HOLDS, PRESET, currents, 3.3e3, 50e-12, 2e-12, POINTS)
    by_point = {row["point"]: row for row in rows}
    assert by_point["high"]["icp"] == pytest.approx(2 * by_point["low"]["icp"])
    assert by_point["high"]["bandwidth_hz"] > 1.5 * by_point["centre"]["bandwidth_hz"]


def test_pump_currents_must_name_every_point():
    with pytest.raises(LinearModelError):
        linear.over_bands(CONTROLS, [straight_band(3.75e9, 2.6e9)], HOLDS, PRESET, {"low": CURRENTS},
                          3.3e3, 50e-12, 2e-12, POINTS)


def test_summary_of_nothing_fails():
    with pytest.raises(LinearModelError):
        linear.summary([])


def test_band_trim_reads_the_counts_at_both_holds_in_order():
    controls = np.array([0.2, 0.3, 0.4])
    frequencies = np.array([3.4e9, 3.6e9, 3.8e9])
    chosen = linear.band_trim(controls, frequencies, (0.35, 0.25), 30)
    assert (chosen["count_up"], chosen["count_dn"]) == (linear.counter_reading(3.7e9), linear.counter_reading(3.5e9))
    assert chosen == {"count_up": 378, "count_dn": 358, **vars(linear.trim_code(378, 358, 30))}
    with pytest.raises(linear.LinearModelError):
        linear.band_trim(controls, frequencies, (0.25, 0.35), 30)


# The trim's target

@pytest.fixture(scope="module")
def plan_target():
    return linear.trim_target(CENTRE, ladder_ratio=1.071)


def test_gain_window_is_set_by_ss_below_and_ff_above(plan_target):
    low, high = plan_target["gain_window"]
    assert low == pytest.approx(0.749, abs=0.002) and high == pytest.approx(1.186, abs=0.002)
    assert linear.bandwidth_hz(linear.with_spread(replace(CENTRE, icp=CENTRE.icp * low), 1.2, 1.2)) \
        == pytest.approx(3e6, rel=1e-4)
    assert linear.bandwidth_hz(linear.with_spread(replace(CENTRE, icp=CENTRE.icp * high), 0.8, 0.8)) \
        == pytest.approx(5e6, rel=1e-4)


def test_target_is_the_windows_middle_in_counts(plan_target):
    # 25 uA x 3.3 kohm x 2.6 GHz/V x 2 x 1.071 over 9.765625 MHz a count is 47.05 at a gain of one
    low, high = plan_target["window"]
    assert low == pytest.approx(0.7489 * 47.05, rel=2e-3) and high == pytest.approx(1.1862 * 47.05, rel=2e-3)
    assert plan_target["target"] == 46 == linear.TRIM_TARGET


def test_target_leaves_the_window_with_too_large_an_error():
    assert linear.centred_target((35.1, 55.6)) == 45
    assert linear.centred_target((55.6 * 0.5, 55.6)) == 42
    with pytest.raises(LinearModelError):
        linear.centred_target((35.1, 55.6), error=0.25)
    with pytest.raises(LinearModelError):
        linear.centred_target((40.0, 55.6))


def test_no_gain_meets_rows_that_are_too_narrow():
    with pytest.raises(LinearModelError):
        linear.gain_window(CENTRE, bandwidth=(4.0e6, 4.1e6))
