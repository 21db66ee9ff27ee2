import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllbench import oscillator
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

VDD = 0.7
CODES = oscillator.GRID_CODES
CONTROLS = np.array(CODES) / 64 * VDD


def grid_of(frequencies, controls=CONTROLS, codes=CODES):
    return oscillator.Grid(codes, controls, frequencies)


def geometric_grid(bottom=2.8e9, step=1.05, fine=1.2, bands=16):
    """Bands a fixed step apart, each rising linearly by the fine range over the window."""
    low = bottom * step ** np.arange(bands)
    rise = (CONTROLS - CONTROLS[0]) / (CONTROLS[-1] - CONTROLS[0])
    return grid_of(low[:, None] * (1 + (fine - 1) * rise[None, :]))


# range

def test_range_of_a_monotonic_bank_is_at_its_end_bands():
    grid = geometric_grid(bottom=2.8e9, step=1.05, fine=1.2)
    assert oscillator.range_low_hz(grid) == pytest.approx(2.8e9, rel=1e-12)
    assert oscillator.range_high_hz(grid) == pytest.approx(2.8e9 * 1.05 ** 15 * 1.2, rel=1e-12)


@pytest.mark.parametrize("lowest, highest", [(3, 9), (12, 1)])
def test_range_takes_every_band_not_the_end_bands(lowest, highest):
    # the bank spans 2.8 to 5.24 GHz, and one band below it and one above are planted inside it
    frequencies = geometric_grid(bottom=2.8e9, step=1.03, fine=1.2).frequencies.copy()
    frequencies[lowest] = np.array([2.5e9, 2.6e9, 2.9e9, 3.0e9])
    frequencies[highest] = np.array([5.0e9, 5.1e9, 5.4e9, 5.5e9])
    grid = grid_of(frequencies)
    assert oscillator.range_low_hz(grid) == pytest.approx(2.5e9, rel=1e-12)
    assert oscillator.range_high_hz(grid) == pytest.approx(5.5e9, rel=1e-12)


def test_target_bands_counts_the_windows_that_hold_the_target():
    # 2.8 GHz x 1.05^n up to 1.2 times that: 3.75 GHz lies in the windows of bands 3 to 5
    grid = geometric_grid(bottom=2.8e9, step=1.05, fine=1.2)
    assert oscillator.target_bands(grid) == 3
    assert oscillator.target_bands(geometric_grid(bottom=3.8e9)) == 0
    assert oscillator.target_bands(geometric_grid(bottom=1.0e9, step=1.02)) == 0


# grid figures

def test_overlap_of_a_geometric_bank():
    grid = geometric_grid(step=1.05, fine=1.2)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.05 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("pair", [2, 12])
def test_overlap_takes_the_worst_pair_wherever_it_lies(pair):
    grid = geometric_grid(step=1.05, fine=1.2)
    frequencies = grid.frequencies.copy()
    frequencies[pair + 1:] *= 1.1
    grid = grid_of(frequencies)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.05 / 1.1 - 1) * 100, rel=1e-9)


def test_overlap_of_a_gap_is_negative():
    grid = geometric_grid(step=1.3, fine=1.2)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.3 - 1) * 100, rel=1e-9)


def test_band_steps_are_read_at_the_window_centre():
    grid = geometric_grid(step=1.06)
    assert oscillator.band_steps_pct(grid) == pytest.approx(np.full(15, 6.0), rel=1e-9)


def test_centre_is_the_mean_of_the_inner_codes():
    frequencies = geometric_grid().frequencies.copy()
    frequencies[4] = [3.0e9, 3.1e9, 3.5e9, 3.9e9]
    assert grid_of(frequencies).centre[4] == pytest.approx(3.3e9, rel=1e-12)


@pytest.mark.parametrize("band", [1, 14])
def test_a_fold_in_the_bank_shows_as_a_negative_step(band):
    frequencies = geometric_grid(step=1.04).frequencies.copy()
    frequencies[band] = frequencies[band - 1] * 0.98
    steps = oscillator.band_steps_pct(grid_of(frequencies))
    assert steps.min() == pytest.approx(-2.0, rel=1e-9)
    assert steps.argmin() == band - 1


def test_fine_range_of_each_band():
    frequencies = geometric_grid(fine=1.2).frequencies.copy()
    frequencies[5] = np.linspace(3.0e9, 3.45e9, 4)
    fine = oscillator.fine_range_pct(grid_of(frequencies))
    assert fine.min() == pytest.approx(15.0, rel=1e-9)
    assert fine.argmin() == 5
    assert fine.max() == pytest.approx(20.0, rel=1e-9)


# gain

def test_inner_slope_is_the_secant_between_codes_24_and_40():
    frequencies = 3.0e9 + 2.7e9 * (CONTROLS - CONTROLS[0]) + 4e9 * (CONTROLS - CONTROLS[1]) ** 2
    expected = (frequencies[2] - frequencies[1]) / (CONTROLS[2] - CONTROLS[1])
    assert oscillator.inner_slope(CONTROLS, frequencies, CODES) == pytest.approx(expected, rel=1e-12)


def test_inner_slope_of_a_curve_at_the_inner_codes_alone():
    controls = np.array(oscillator.INNER_CODES) / 64 * VDD
    assert oscillator.inner_slope(controls, [3.5e9, 4.0e9]) == pytest.approx(0.5e9 / (16 / 64 * VDD), rel=1e-12)
    with pytest.raises(MeasureError):
        oscillator.inner_slope(CONTROLS, 3.0e9 + 2.7e9 * CONTROLS)
    with pytest.raises(MeasureError):
        oscillator.inner_slope(CONTROLS[:3], [3.0e9, 3.1e9, 3.5e9], (20, 24, 44))


def test_a_straight_curve_has_no_spread_and_a_factor_of_two_is_seen():
    straight = 3.0e9 + 2.7e9 * (CONTROLS - CONTROLS[0])
    assert oscillator.segment_deviation_pct(CONTROLS, straight, CODES) == pytest.approx(np.zeros(3), abs=1e-9)
    bent = straight.copy()
    bent[1:] += 2.7e9 * (CONTROLS[1] - CONTROLS[0])
    deviation = oscillator.segment_deviation_pct(CONTROLS, bent, CODES)
    assert deviation[0] == pytest.approx(100.0, rel=1e-9)
    assert deviation[1:] == pytest.approx(np.zeros(2), abs=1e-9)


def test_a_square_law_curve_departs_by_the_known_amount():
    # f = a v^2: each segment's slope is a (v1 + v0), the inner one is a (v24 + v40), so (20 + 24) / 64 - 1 below
    frequencies = 1e10 * CONTROLS ** 2
    deviation = oscillator.segment_deviation_pct(CONTROLS, frequencies, CODES)
    assert deviation == pytest.approx([-31.25, 0.0, 31.25], abs=1e-9)


def test_a_falling_curve_has_no_inner_slope():
    with pytest.raises(MeasureError):
        oscillator.inner_slope(CONTROLS, 4e9 - 2.7e9 * CONTROLS, CODES)


@pytest.mark.parametrize("worst", [0, 15])
def test_kvco_spread_takes_the_worst_band_in_either_order(worst):
    frequencies = geometric_grid().frequencies.copy()
    frequencies[worst] = 1e10 * CONTROLS ** 2
    grid = grid_of(frequencies)
    assert oscillator.kvco_spread_pct(grid) == pytest.approx(31.25, rel=1e-9)
    others = [band for band in range(16) if band != worst]
    assert oscillator.kvco_spread_pct(grid, others) == pytest.approx(0.0, abs=1e-9)


def test_bands_in_range_are_those_reaching_the_output_range():
    grid = geometric_grid(bottom=2.0e9, step=1.08, fine=1.2)
    inside = oscillator.bands_in_range(grid)
    assert inside == [band for band in range(16) if grid.high[band] >= 3.2e9 and grid.low[band] <= 4.4e9]
    assert inside[0] > 0 and inside[-1] < 15


# grid input

@pytest.mark.parametrize("change", ["nan", "zero", "short", "order", "no threshold", "one band"])
def test_a_garbled_grid_is_refused(change):
    frequencies = geometric_grid().frequencies.copy()
    controls, codes = CONTROLS.copy(), CODES
    if change == "nan":
        frequencies[3, 2] = math.nan
    elif change == "zero":
        frequencies[0, 0] = 0.0
    elif change == "short":
        frequencies = frequencies[:, :3]
    elif change == "order":
        controls = controls[::-1]
    elif change == "no threshold":
        codes = (16, 24, 40, 44)
    else:
        frequencies = frequencies[:1]
    with pytest.raises(MeasureError):
        oscillator.Grid(codes, controls, frequencies)


def test_a_range_grid_gives_the_range_and_refuses_the_gain():
    full = geometric_grid()
    ends = [CODES.index(code) for code in oscillator.RANGE_CODES]
    grid = oscillator.Grid(oscillator.RANGE_CODES, CONTROLS[ends], full.frequencies[:, ends])
    assert not grid.inner and full.inner
    assert oscillator.range_low_hz(grid) == oscillator.range_low_hz(full)
    assert oscillator.overlap_pct(grid) == oscillator.overlap_pct(full)
    for figure in (oscillator.band_steps_pct, oscillator.kvco_spread_pct):
        with pytest.raises(MeasureError):
            figure(grid)


def test_a_grid_file_reads_back_and_a_garbled_one_fails(tmp_path):
    grid = geometric_grid()
    oscillator.write_grid(grid, tmp_path / "grid.csv")
    again = oscillator.read_grid(tmp_path / "grid.csv")
    assert again.codes == CODES
    assert again.frequencies == pytest.approx(grid.frequencies, rel=1e-8)
    text = (tmp_path / "grid.csv").read_text().splitlines()
    cases = {"missing": None, "header": ["vctrl_v,band0_hz"] + text[1:], "short": text[:2],
             "code": [text[0], text[1].replace("20,", "20.5,", 1)] + text[2:], "word": text + ["44,0.48,x"]}
    for name, lines in cases.items():
        path = tmp_path / f"{name}.csv"
        if lines is not None:
            path.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            oscillator.read_grid(path)


# search

def table_search(table, target=3.75e9):
    return oscillator.search(lambda band: table[band], target)


@pytest.mark.parametrize("step", [1.04, 1.06])
def test_search_keeps_the_band_nearest_the_target(step):
    table = {band: 2.9e9 * step ** band for band in range(16)}
    band, seen = table_search(table)
    assert band == min(range(16), key=lambda value: abs(table[value] - 3.75e9))
    assert len(seen) <= 5


def test_search_walks_the_bits_most_significant_first():
    table = {band: 3.0e9 + 0.1e9 * band for band in range(16)}
    band, seen = table_search(table)
    assert list(seen)[:4] == [8, 4, 6, 7] and band == 7


def test_search_takes_the_upper_neighbour_when_it_is_nearer():
    table = {band: 3.0e9 + 0.1e9 * band for band in range(16)}
    table[8] = 3.78e9
    band, _ = oscillator.search(lambda value: table[value], 3.77e9)
    assert band == 8
    table[8] = 3.85e9
    band, _ = oscillator.search(lambda value: table[value], 3.77e9)
    assert band == 7


def test_search_ends_in_the_bottom_or_top_band():
    low = {band: 4.0e9 + 0.1e9 * band for band in range(16)}
    assert table_search(low)[0] == 0
    high = {band: 2.0e9 + 0.1e9 * band for band in range(16)}
    assert table_search(high)[0] == 15


def test_search_refuses_a_bank_that_never_runs():
    with pytest.raises(MeasureError):
        table_search({band: math.nan for band in range(16)})


# lock voltage

def test_lock_voltage_on_a_straight_curve():
    frequencies = 3.75e9 + 2.7e9 * (CONTROLS - 0.33)
    vlock, slope = oscillator.lock_voltage(CONTROLS, frequencies)
    assert vlock == pytest.approx(0.33, abs=1e-9)
    assert slope == pytest.approx(2.7e9, rel=1e-9)


@pytest.mark.parametrize("frequencies", [[3.0e9, 3.2e9, 3.4e9, 3.6e9], [3.9e9, 4.0e9, 4.1e9, 4.2e9],
                                         [3.0e9, 4.0e9, 3.8e9, 4.2e9], [4.5e9, 4.0e9, 3.5e9, 3.0e9]])
def test_lock_voltage_refuses_a_band_that_can_not_lock(frequencies):
    with pytest.raises(MeasureError):
        oscillator.lock_voltage(np.linspace(0.2, 0.5, 4), np.array(frequencies))


# drift and context

def test_drift_is_signed_from_the_cold_end():
    assert oscillator.drift_pct(4.0e9, 3.8e9) == pytest.approx(-5.0, rel=1e-12)
    assert oscillator.drift_pct(3.8e9, 4.0e9) == pytest.approx(5.2631578947, rel=1e-9)


def test_context_error_against_the_table():
    assert oscillator.context_error_pct(3.7e9, 3.75e9) == pytest.approx(-1.3333333, rel=1e-6)
    assert oscillator.context_error_pct(3.75e9, 3.7e9) == pytest.approx(1.3513514, rel=1e-6)


@pytest.mark.parametrize("pair", [(math.nan, 3.7e9), (3.7e9, 0.0), (-1.0, 3.7e9)])
def test_drift_and_context_refuse_a_ring_that_does_not_run(pair):
    with pytest.raises(MeasureError):
        oscillator.drift_pct(*pair)
    with pytest.raises(MeasureError):
        oscillator.context_error_pct(*pair)


# logs

def point_log(*points):
    """A tuning log in ngspice's layout: each point's measures, then its stop line."""
    lines = []
    for index, (first, last, stop) in enumerate(points):
        lines.append("  Measurements for Transient Analysis")
        for name, value in (("first", first), ("last", last)):
            if value is None:
                lines += [f"Error: measure  {name}  when(WHEN) : out of interval",
                          f" .meas tran {name} when v(clk_out)=0.35 rise=2 failed!"]
            else:
                lines.append(f"{name}                =  {value:.6e}")
        lines.append(f"stop_{index} = {stop:.6e}")
    return "\n".join(lines) + "\n"


def test_point_frequencies_from_the_measured_edges():
    periods = oscillator.LAST_EDGE - oscillator.FIRST_EDGE
    text = point_log((0.5e-9, 0.75e-9, 0.76e-9), (0.4e-9, 0.525e-9, 0.53e-9))
    assert oscillator.point_frequencies(text, 2) == pytest.approx([4e9 * periods, 8e9 * periods], rel=1e-9)


def test_a_ring_that_ran_to_the_stop_without_edges_is_nan():
    text = point_log((0.5e-9, 0.75e-9, 0.76e-9), (None, None, oscillator.STOP))
    frequencies = oscillator.point_frequencies(text, 2)
    assert frequencies[0] == pytest.approx(4e9 * (oscillator.LAST_EDGE - oscillator.FIRST_EDGE))
    assert math.isnan(frequencies[1])


def test_a_run_stopped_short_without_edges_raises():
    with pytest.raises(SimulationError):
        oscillator.point_frequencies(point_log((0.5e-9, None, 1.5e-9)), 1)


@pytest.mark.parametrize("text", [point_log((0.5e-9, 1.0e-9, 1.01e-9)), "", "stop_1 = 1e-9\nstop_0 = 1e-9\n",
                                  point_log((1.0e-9, 0.5e-9, 1.01e-9), (0.5e-9, 1.0e-9, 1.01e-9))])
def test_a_missing_or_garbled_log_raises(text):
    with pytest.raises(SimulationError):
        oscillator.point_frequencies(text, 2)


def test_a_measure_without_edges_does_not_fail_the_run_but_other_errors_do():
    assert oscillator.failure(point_log((None, None, oscillator.STOP))) is None
    assert oscillator.failure("Error: no such vector v(clk_out)\n") == "Error: no such vector v(clk_out)"
    assert oscillator.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    # an error after a blank line, as ngspice prints a failed operating point of a transient
    assert oscillator.failure("stop_1 = 6.8E-10\n\n  \nError: Transient op failed, timestep too small\n") == \
        "Error: Transient op failed, timestep too small"


def test_bias_nodes_become_a_nodeset(monkeypatch):
    log = "vdd = 7.0e-01\nxbias.gate_n = 2.61118e-01\nxbias.mirror = 2.6e-01\nibias_vco = 0.39\n"
    monkeypatch.setattr(oscillator.ngspice, "run", lambda deck, folder, name: log)

    class Hand:
        header, netlist = "header.spice", "cells.spice"

    assert oscillator.bias_nodes(Hand(), None) == "v(xbias.gate_n)=2.61118e-01 v(xbias.mirror)=2.6e-01"
    assert oscillator.bias_nodes(Hand(), None, "xcore.xbias").startswith("v(xcore.xbias.gate_n)=")
    monkeypatch.setattr(oscillator.ngspice, "run", lambda deck, folder, name: "vdd = 0.7\n")
    with pytest.raises(SimulationError):
        oscillator.bias_nodes(Hand(), None)


# decks

class Corner:
    vdd, temp, name = 0.7, 25.0, "tt"

    def includes(self):
        return ".include header.spice\n"


def test_tuning_deck_runs_each_control_voltage_once_from_a_fresh_state():
    deck = oscillator.tuning_deck(Corner(), 5, CONTROLS, "v(xbias.gate_n)=0.26")
    assert deck.count("\ntran ") == 4 and deck.count("\nreset\n") == 4
    assert "stop_3" in deck and "stop_4" not in deck
    for value in CONTROLS:
        assert f"alterparam control = {value:.6f}" in deck
    assert "xoscillator vdd 0 en vctrl ibias_vco 0 vdd_tie 0 vdd_tie 0 0 clk_out" in deck
    assert ".temp" not in deck
    hot = oscillator.tuning_deck(Corner(), 5, CONTROLS[:1], "", temp=110)
    assert hot.index(".temp 110") > hot.index(".include header.spice")


def test_a_failed_operating_point_is_retried_with_the_next_aids():
    tried = []

    def run(options):
        tried.append(options)
        if len(tried) < 3:
            raise oscillator.OperatingPointError("no operating point")
        return "done"

    assert oscillator.converged(run, ("a", "b", "c")) == "done" and tried == ["a", "b", "c"]
    tried.clear()
    with pytest.raises(oscillator.OperatingPointError):
        oscillator.converged(run, ("a", "b"))


def test_other_failures_are_not_retried():
    tried = []

    def run(options):
        tried.append(options)
        raise SimulationError("Timestep too small at 3 ns")

    with pytest.raises(SimulationError):
        oscillator.converged(run, ("a", "b"))
    assert tried == ["a"]


def test_core_deck_drives_every_pin_of_pll_core():
    deck = oscillator.core_deck(Corner(), 9, 33, "v(xcore.xbias.gate_n)=0.26")
    line = next(text for text in deck.splitlines() if text.startswith("xcore "))
    core = (oscillator.ROOT / "netlist" / "pll_core.sp").read_text().replace("\n+", " ")
    ports = next(text for text in core.splitlines() if text.startswith(".subckt pll_core")).split()[2:]
    pins = line.split()[1:-1]
    assert len(pins) == len(ports)
    given = dict(zip(ports, pins))
    assert [given[name] for name in ("en", "en_vco", "en_pump", "preset_vc1", "preset_vctrl", "hold_up", "hold_dn",
                                       "track")] == ["vdd_tie", "vdd_tie", "0", "vdd_tie", "vdd_tie", "0", "0", "vdd_tie"]
    assert [given[f"code{index}"] for index in range(5, -1, -1)] == ["vdd_tie", "0", "0", "0", "0", "vdd_tie"]
    assert [given[f"band{index}"] for index in range(3, -1, -1)] == ["vdd_tie", "0", "0", "vdd_tie"]
    assert [given[f"p{index}"] for index in range(4, -1, -1)] == ["0", "vdd_tie", "vdd_tie", "0", "0"]


def test_preset_code_follows_the_temperature_register():
    assert [oscillator.preset_code(temp) for temp in (0, 25, 27.4, 27.6, 60, 85, 110)] == [29, 29, 29, 31, 33, 35, 35]


def test_core_check_reads_the_frequency_and_the_mean_control_voltage(monkeypatch):
    log = point_log((0.5e-9, 0.7666667e-9, 0.77e-9)).replace(
        "stop_0", "vctrl_first = 3.05e-01\nvctrl_last = 3.07e-01\nstop_0")
    monkeypatch.setattr(oscillator, "simulate", lambda deck, folder, name: log)
    vctrl, frequency = oscillator.core_check(Corner(), 7, 28, None, "")
    assert vctrl == pytest.approx(0.306, abs=1e-9)
    assert frequency == pytest.approx(1 / 0.2666667e-9 * (oscillator.LAST_EDGE - oscillator.FIRST_EDGE), rel=1e-6)


def test_core_check_refuses_a_log_without_the_control_voltage(monkeypatch):
    monkeypatch.setattr(oscillator, "simulate", lambda deck, folder, name: point_log((0.5e-9, 0.77e-9, 0.78e-9)))
    with pytest.raises(SimulationError):
        oscillator.core_check(Corner(), 7, 28, None, "")


def test_oscillator_nodes_leave_out_the_ring_loop(monkeypatch):
    log = ("xoscillator.ring = 3.4e-01\nxoscillator.xvco.n1 = 0.3\nxoscillator.xvco.hp2 = 0.6\n"
           "xoscillator.xvco.x = 2.5e-01\nxoscillator.xvco.nref = 0.29\nxoscillator.xbuffer.x1 = 0.35\n")
    monkeypatch.setattr(oscillator, "simulate", lambda deck, folder, name: log)
    nodes = oscillator.oscillator_nodes(Corner(), 7, 0.3, None, "")
    assert nodes == "v(xcore.xoscillator.xvco.x)=2.5e-01 v(xcore.xoscillator.xvco.nref)=0.29"
    monkeypatch.setattr(oscillator, "simulate", lambda deck, folder, name: "vdd = 0.7\n")
    with pytest.raises(SimulationError):
        oscillator.oscillator_nodes(Corner(), 7, 0.3, None, "")


# the corner's own passives and wire load

LIMITS = ('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.665\ntemp = 110\n'
          'params = { rspread = 1.2, cspread = 1.2, cwire = 0.15e-15 }\n')


def limited_corner(name="ss", **params):
    from pllbench.corner import Corner
    return Corner("h", "n", ".", 0.665, 110, name, {"rspread": 1.2, "cspread": 1.2, "cwire": 1.5e-16, **params})


@pytest.mark.parametrize("params", [{"rspread": 0.8, "cspread": 0.8}, {"cspread": 0.8}, {"rspread": 1.44},
                                    {"cwire": 3e-16}])
def test_own_parameters_are_read_from_the_limits(tmp_path, params):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert oscillator.at_own_parameters(limited_corner(), limits)
    assert not oscillator.at_own_parameters(limited_corner(**params), limits)
    assert oscillator.at_own_parameters(limited_corner("late", **params), limits)


def test_own_parameters_need_every_parameter(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    corner = limited_corner()
    del corner.params["cspread"]
    with pytest.raises(MeasureError):
        oscillator.at_own_parameters(corner, limits)
    limits.write_text(LIMITS.replace(", cwire = 0.15e-15", ""))
    with pytest.raises(MeasureError):
        oscillator.at_own_parameters(limited_corner(), limits)


# each grid from its own decks

def fake_ngspice(args, cwd, stdout, **_):
    """ngspice for tuning decks: band B at control V runs at 3 GHz x 1.05^B x (1 + V)."""
    deck = (Path(cwd) / args[-1]).read_text()
    band = int(re.search(r"band (\d+)", deck).group(1))
    controls = [float(value) for value in re.findall(r"alterparam control = ([-0-9.]+)", deck)]
    for index, vctrl in enumerate(controls):
        period = 1 / (3e9 * 1.05 ** band * (1 + vctrl))
        stdout.write(f"first = {0.5e-9:.9e}\nlast = {0.5e-9 + period:.9e}\nstop_{index} = 4e-9\n")
    stdout.flush()
    return subprocess.CompletedProcess(args, 0)


def test_each_grid_is_simulated_in_the_folder_it_is_given(tmp_path, monkeypatch):
    from pllbench.corner import Corner
    monkeypatch.setattr(oscillator.subprocess, "run", fake_ngspice)
    cache = tmp_path / "cache"
    cache.mkdir()
    monkeypatch.setenv("PLLBENCH_GRID_CACHE", str(cache))
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD, 25, "tt", {})
    grids = {}
    for name in ("first", "second"):
        folder = tmp_path / name
        grids[name] = oscillator.tuning_grid(corner, folder, "v(xbias.gate_n)=0.26")
        assert sorted(path.name for path in folder.glob("*.sp")) == [f"band{band:02d}.sp" for band in range(16)]
    assert list(cache.iterdir()) == []
    expected = 3e9 * 1.05 ** np.arange(16)[:, None] * (1 + CONTROLS[None, :])
    for grid in grids.values():
        assert grid.codes == CODES
        assert grid.frequencies == pytest.approx(expected, rel=1e-6)


def test_the_blocks_grid_is_its_own_and_holds_its_codes(tmp_path, monkeypatch):
    from pllbench import blocks
    from pllbench.corner import Corner
    monkeypatch.setattr(oscillator.subprocess, "run", fake_ngspice)
    monkeypatch.setattr(oscillator, "bias_nodes", lambda corner, folder: "v(xbias.gate_n)=0.26")
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD, 25, "tt", {})
    controls, table, nodeset = blocks.tuning_grid(corner, tmp_path / "blocks")
    assert controls == pytest.approx(np.array(blocks.GRID_CODES) / 64 * VDD)
    assert table.shape == (16, len(blocks.GRID_CODES))
    assert len(list((tmp_path / "blocks").glob("band*.sp"))) == 16
    assert oscillator.read_grid(tmp_path / "blocks" / "grid.csv").codes == blocks.GRID_CODES


# the bench's own run

def bench(monkeypatch, own, search_fails=False):
    monkeypatch.setattr(oscillator.corners, "from_environment", lambda: limited_corner())
    monkeypatch.setattr(oscillator, "at_own_parameters", lambda corner: own)
    monkeypatch.setattr(oscillator, "bias_nodes", lambda corner, folder: "")
    grid = geometric_grid(bottom=2.8e9, step=1.05, fine=1.2)
    ends = [CODES.index(code) for code in oscillator.RANGE_CODES]
    searched = []

    def tuning_grid(corner, folder, nodeset, codes):
        searched.append(codes)
        return grid if codes == CODES else oscillator.Grid(codes, grid.controls[ends], grid.frequencies[:, ends])

    monkeypatch.setattr(oscillator, "tuning_grid", tuning_grid)

    def lock_figures(corner, grid, folder, nodeset):
        searched.append(corner)
        if search_fails:
            raise MeasureError("the band spans 4.111 to 4.959 GHz, not 3.750 GHz")

    monkeypatch.setattr(oscillator, "lock_figures", lock_figures)
    monkeypatch.setattr(oscillator.sys, "argv", ["oscillator"])
    return oscillator.main(), searched


def printed(capsys):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))


@pytest.mark.parametrize("own, search_fails, status, searched", [(True, False, 0, 1), (True, True, 1, 1),
                                                                 (False, False, 0, 0)])
def test_range_figures_are_printed_whatever_follows(monkeypatch, capsys, own, search_fails, status, searched):
    result, calls = bench(monkeypatch, own, search_fails)
    figures = printed(capsys)
    assert result == status and len(calls) == searched + 1
    assert calls[0] == (CODES if own else oscillator.RANGE_CODES)
    assert ("kvco_spread_pct" in figures) == own
    assert float(figures["f_min_ghz"]) == pytest.approx(2.8, rel=1e-5)
    assert float(figures["target_bands"]) == 3
    assert float(figures["cpu_min"]) >= 0
