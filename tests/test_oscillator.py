import math

import numpy as np
import pytest

from pllbench import oscillator
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

VDD = 0.7
CONTROLS = np.array(oscillator.WINDOW_CODES) / 64 * VDD


def geometric_grid(bottom=2.8e9, step=1.05, fine=1.2, bands=16):
    """Bands a fixed step apart, each rising linearly by the fine range over the window."""
    low = bottom * step ** np.arange(bands)
    rise = (CONTROLS - CONTROLS[0]) / (CONTROLS[-1] - CONTROLS[0])
    return oscillator.Grid(CONTROLS, low[:, None] * (1 + (fine - 1) * rise[None, :]))


# grid figures

def test_overlap_of_a_geometric_bank():
    grid = geometric_grid(step=1.05, fine=1.2)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.05 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("pair", [2, 12])
def test_overlap_takes_the_worst_pair_wherever_it_lies(pair):
    grid = geometric_grid(step=1.05, fine=1.2)
    frequencies = grid.frequencies.copy()
    frequencies[pair + 1:] *= 1.1
    grid = oscillator.Grid(CONTROLS, frequencies)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.05 / 1.1 - 1) * 100, rel=1e-9)


def test_overlap_of_a_gap_is_negative():
    grid = geometric_grid(step=1.3, fine=1.2)
    assert oscillator.overlap_pct(grid) == pytest.approx((1.2 / 1.3 - 1) * 100, rel=1e-9)


def test_band_steps_are_read_at_the_window_centre():
    grid = geometric_grid(step=1.06)
    assert oscillator.band_steps_pct(grid) == pytest.approx(np.full(15, 6.0), rel=1e-9)


@pytest.mark.parametrize("band", [1, 14])
def test_a_fold_in_the_bank_shows_as_a_negative_step(band):
    frequencies = geometric_grid(step=1.04).frequencies.copy()
    frequencies[band] = frequencies[band - 1] * 0.98
    steps = oscillator.band_steps_pct(oscillator.Grid(CONTROLS, frequencies))
    assert steps.min() == pytest.approx(-2.0, rel=1e-9)
    assert steps.argmin() == band - 1


def test_fine_range_of_each_band():
    frequencies = geometric_grid(fine=1.2).frequencies.copy()
    frequencies[5] = np.linspace(3.0e9, 3.45e9, 7)
    fine = oscillator.fine_range_pct(oscillator.Grid(CONTROLS, frequencies))
    assert fine.min() == pytest.approx(15.0, rel=1e-9)
    assert fine.argmin() == 5
    assert fine.max() == pytest.approx(20.0, rel=1e-9)


# gain

def test_trim_slope_is_the_secant_between_codes_24_and_40():
    frequencies = 3.0e9 + 2.7e9 * (CONTROLS - CONTROLS[0]) + 4e9 * (CONTROLS - CONTROLS[3]) ** 2
    expected = (frequencies[5] - frequencies[1]) / (CONTROLS[5] - CONTROLS[1])
    assert oscillator.trim_slope(CONTROLS, frequencies) == pytest.approx(expected, rel=1e-12)


def test_a_straight_curve_has_no_spread_and_a_factor_of_two_is_seen():
    straight = 3.0e9 + 2.7e9 * (CONTROLS - CONTROLS[0])
    assert oscillator.segment_deviation_pct(CONTROLS, straight) == pytest.approx(np.zeros(6), abs=1e-9)
    bent = straight.copy()
    bent[1:] += 2.7e9 * (CONTROLS[1] - CONTROLS[0])
    deviation = oscillator.segment_deviation_pct(CONTROLS, bent)
    assert deviation[0] == pytest.approx(100.0, rel=1e-9)
    assert deviation[1:] == pytest.approx(np.zeros(5), abs=1e-9)


def test_a_square_law_curve_departs_by_the_known_amount():
    # f = a v^2: each segment's slope is a (v1 + v0), the trim's is a (v24 + v40)
    frequencies = 1e10 * CONTROLS ** 2
    expected = ((CONTROLS[1:] + CONTROLS[:-1]) / (CONTROLS[1] + CONTROLS[5]) - 1) * 100
    assert oscillator.segment_deviation_pct(CONTROLS, frequencies) == pytest.approx(expected, rel=1e-9)
    assert expected[0] == pytest.approx(-31.25, rel=1e-9) and expected[-1] == pytest.approx(31.25, rel=1e-9)


def test_a_falling_curve_has_no_trim_slope():
    with pytest.raises(MeasureError):
        oscillator.trim_slope(CONTROLS, 4e9 - 2.7e9 * CONTROLS)


@pytest.mark.parametrize("worst", [0, 15])
def test_kvco_spread_takes_the_worst_band_in_either_order(worst):
    frequencies = geometric_grid().frequencies.copy()
    frequencies[worst] = 1e10 * CONTROLS ** 2
    grid = oscillator.Grid(CONTROLS, frequencies)
    assert oscillator.kvco_spread_pct(grid) == pytest.approx(31.25, rel=1e-9)
    others = [band for band in range(16) if band != worst]
    assert oscillator.kvco_spread_pct(grid, others) == pytest.approx(0.0, abs=1e-9)


def test_bands_in_range_are_those_reaching_the_output_range():
    grid = geometric_grid(bottom=2.0e9, step=1.08, fine=1.2)
    inside = oscillator.bands_in_range(grid)
    assert inside == [band for band in range(16) if grid.high[band] >= 3.2e9 and grid.low[band] <= 4.4e9]
    assert inside[0] > 0 and inside[-1] < 15


# grid input

@pytest.mark.parametrize("change", ["nan", "zero", "short", "order"])
def test_a_garbled_grid_is_refused(change):
    frequencies = geometric_grid().frequencies.copy()
    controls = CONTROLS.copy()
    if change == "nan":
        frequencies[3, 4] = math.nan
    elif change == "zero":
        frequencies[0, 0] = 0.0
    elif change == "short":
        frequencies = frequencies[:, :6]
    else:
        controls = controls[::-1]
    with pytest.raises(MeasureError):
        oscillator.Grid(controls, frequencies)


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
    assert deck.count("\ntran ") == 7 and deck.count("\nreset\n") == 7
    assert "stop_6" in deck and "stop_7" not in deck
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
    assert [given[name] for name in ("en", "en_vco", "en_pump", "preset")] == ["vdd_tie", "vdd_tie", "0", "vdd_tie"]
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


# grid cache shared by the oscillator and blocks benches

def cached_corner(folder, cwire="1.5e-16", title="* ss"):
    from pllbench.corner import Corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"{title}\n.temp 110\n.param cwire={cwire}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {folder.name}\n.subckt cell a b\n.ends\n")
    return Corner(folder / "header.spice", folder / "cells.spice", folder, 0.665, 110, "ss")


def counting_grid(monkeypatch):
    calls = []

    def measured(corner, folder, nodeset):
        calls.append(folder)
        return geometric_grid(step=1.05 + 0.01 * len(calls))

    monkeypatch.setattr(oscillator, "measured_grid", measured)
    return calls


def test_grid_is_measured_once_for_two_benches_at_the_same_point(tmp_path, monkeypatch):
    calls = counting_grid(monkeypatch)
    monkeypatch.setenv("PLLBENCH_GRID_CACHE", str(tmp_path / "cache"))
    first = oscillator.tuning_grid(cached_corner(tmp_path / "oscillator", title="* ss temp=110"), tmp_path, "v(a)=1")
    second = oscillator.tuning_grid(cached_corner(tmp_path / "blocks"), tmp_path, "v(a)=1")
    assert len(calls) == 1
    assert np.array_equal(first.frequencies, second.frequencies)


@pytest.mark.parametrize("change", ["cwire", "nodeset"])
def test_grid_is_measured_again_when_its_inputs_differ(tmp_path, monkeypatch, change):
    calls = counting_grid(monkeypatch)
    monkeypatch.setenv("PLLBENCH_GRID_CACHE", str(tmp_path / "cache"))
    first = oscillator.tuning_grid(cached_corner(tmp_path / "oscillator"), tmp_path, "v(a)=1")
    other = cached_corner(tmp_path / "blocks", cwire="3e-16" if change == "cwire" else "1.5e-16")
    second = oscillator.tuning_grid(other, tmp_path, "v(a)=2" if change == "nodeset" else "v(a)=1")
    assert len(calls) == 2
    assert not np.array_equal(first.frequencies, second.frequencies)


def test_grid_without_the_cache_is_always_measured(tmp_path, monkeypatch):
    calls = counting_grid(monkeypatch)
    monkeypatch.delenv("PLLBENCH_GRID_CACHE", raising=False)
    for _ in range(2):
        oscillator.tuning_grid(cached_corner(tmp_path / "oscillator"), tmp_path, "v(a)=1")
    assert len(calls) == 2
    assert not (tmp_path / "cache").exists()
