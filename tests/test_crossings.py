import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import corner, measure
from pllbench.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
crossings = importlib.import_module("crossings")
spec = importlib.util.spec_from_file_location("run_deck", ROOT / "tools" / "run_deck.py")
run_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_deck)

VDD = 0.7
PERIOD = 1 / 5.0e9


# Divider record

def divider_waves(words, period=PERIOD, step=5e-12, lengths=None):
    """div_clk rising at the end of each word's cycle, high for two periods, and the word on the pins from 0.1 ns
    after each edge. lengths overrides the cycle lengths, in periods."""
    lengths = list(words) if lengths is None else list(lengths)
    edges = 1e-9 + period * np.concatenate(([0], np.cumsum(lengths)))
    time = np.arange(0, edges[-1] + 4 * period, step)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 2 * period)] = VDD
    pins = {f"v(p{bit})": np.zeros_like(time) for bit in range(5)}
    for index, edge in enumerate(edges):
        word = words[min(index + 1, len(words) - 1)]
        after = time >= edge + 0.1e-9
        for bit in range(5):
            pins[f"v(p{bit})"][after] = VDD * ((word >> bit) & 1)
    first = time < edges[0] + 0.1e-9
    for bit in range(5):
        pins[f"v(p{bit})"][first] = VDD * ((words[0] >> bit) & 1)
    return {"time": time, "v(div_clk)": clock, **pins}


WORDS = [12, 12, 12, 12, 16, 8, 16, 12, 9, 15, 6, 31]


def test_every_cycle_counts_its_word():
    cycles, misses, ratios = crossings.count_cycles(divider_waves(WORDS), PERIOD, VDD, 5)
    assert misses == []
    assert ratios == sorted(set(WORDS[5:]) | {16})
    assert cycles == len(WORDS) - 5


@pytest.mark.parametrize("index", [6, 9])
def test_a_cycle_one_period_long_is_a_miss(index):
    lengths = list(WORDS)
    lengths[index] += 1
    cycles, misses, _ = crossings.count_cycles(divider_waves(WORDS, lengths=lengths), PERIOD, VDD, 5)
    assert [miss[0] for miss in misses] == [index]
    assert misses[0][1] == WORDS[index]
    assert misses[0][2] == pytest.approx(WORDS[index] + 1, abs=0.05)


def test_a_clock_of_twice_the_period_misses_every_cycle():
    cycles, misses, _ = crossings.count_cycles(divider_waves(WORDS), PERIOD / 2, VDD, 5)
    assert len(misses) == cycles


def test_a_record_with_too_few_edges_fails():
    with pytest.raises(MeasureError):
        crossings.count_cycles(divider_waves([12, 12, 12]), PERIOD, VDD, 5)


def write_table(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))


def test_the_written_record_reads_back_with_a_known_count(tmp_path):
    path = tmp_path / "divider.txt"
    write_table(path, divider_waves(WORDS))
    waves = measure.read_table(path, ["time", "v(div_clk)", "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"])
    cycles, misses, _ = crossings.count_cycles(waves, PERIOD, VDD, 5)
    assert (cycles, misses) == (len(WORDS) - 5, [])


@pytest.mark.parametrize("garble", ["nan", "column", "empty"])
def test_a_garbled_record_fails(tmp_path, garble):
    path = tmp_path / "divider.txt"
    write_table(path, divider_waves(WORDS))
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[40] = " ".join(["nan"] * 7)
    elif garble == "column":
        lines[0] = lines[0].replace(" v(p0)", "")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        waves = measure.read_table(path, ["time", "v(div_clk)", "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"])
        crossings.count_cycles(waves, PERIOD, VDD, 5)


# Divider deck

def test_the_deck_runs_at_the_given_clock_without_its_control_section():
    title, circuit = crossings.divider_netlist(crossings.DIVIDER_DECK.read_text(), 5.5e9)
    assert ".param fclk=5.500000e+09" in circuit
    assert ".param tword=1.000000e-10" in circuit
    assert ".control" not in circuit and "Xdivider" in circuit


@pytest.mark.parametrize("garble", ["no control", "fclk twice", "no tword"])
def test_a_garbled_deck_fails(garble):
    text = crossings.DIVIDER_DECK.read_text()
    if garble == "no control":
        text = text.replace(".control", "")
    elif garble == "fclk twice":
        text = text.replace(".param fclk=10e9", ".param fclk=10e9\n.param fclk=9e9")
    else:
        text = text.replace(".param tword=0.1n", "")
    with pytest.raises(crossings.CrossingError):
        crossings.divider_netlist(text, 5e9)


def test_word_table_inverts_the_bits_and_holds_the_last_word():
    lines = crossings.word_table([12, 8]).splitlines()
    assert lines[1] == "0 1s 0s 0s 1s 1s 0 -> 1"
    assert lines[3] == "1 1s 0s 1s 1s 1s 0 -> 1"
    with pytest.raises(crossings.CrossingError):
        crossings.word_table([32])


# Oscillator and pump figures

@pytest.mark.parametrize("order", [(10.0, 2.0), (2.0, 10.0)])
def test_least_overlap_in_either_order(order):
    lows = {3: 3.0e9, 4: 3.3e9, 5: 3.6e9}
    highs = {3: 3.3e9 * (1 + order[0] / 100), 4: 3.6e9 * (1 + order[1] / 100), 5: 4.0e9}
    found = crossings.overlaps_pct([3, 4, 5], lows, highs)
    least = min(found, key=found.get)
    assert least == ((3, 4) if order[0] < order[1] else (4, 5))
    assert found[least] == pytest.approx(2.0)


def test_overlap_needs_adjacent_bands():
    with pytest.raises(MeasureError):
        crossings.overlaps_pct([3, 5], {3: 1.0, 5: 1.0}, {3: 1.0, 5: 1.0})


def test_trim_steps_of_a_geometric_trim_are_zero_and_one_short_code_shows():
    means = 12 * 1.1 ** np.arange(16)
    assert np.allclose(crossings.trim_steps_pct(means), 0, atol=1e-9)
    means[9] *= 0.9
    steps = crossings.trim_steps_pct(means)
    assert steps[8] == pytest.approx(-10) and steps[9] == pytest.approx(100 / 90 * 100 - 100)


@pytest.mark.parametrize("means", [np.ones(15), -np.ones(16), np.full(16, math.nan)])
def test_trim_steps_refuse_garbled_currents(means):
    with pytest.raises(MeasureError):
        crossings.trim_steps_pct(means)


def points(gain, offset):
    phases = np.array(crossings.NEAR_ZERO_PS) * 1e-12
    return [{"phase": phase, "current": gain * (phase - offset), "overlap": 60e-12} for phase in phases]


def test_near_zero_figures_of_a_straight_characteristic():
    gain = 25e-6 / crossings.pump.REFERENCE_PERIOD
    found = crossings.near_zero(points(gain, 7e-12))
    assert found["icp_effective_ua"] == pytest.approx(25)
    assert found["offset_ps"] == pytest.approx(7)
    assert found["wrong_sign_points"] == 0
    assert found["reset_overlap_ps"] == pytest.approx(60)


def test_near_zero_refuses_a_swapped_sign():
    with pytest.raises(MeasureError):
        crossings.near_zero(points(-25e-6 / crossings.pump.REFERENCE_PERIOD, 0))


# Judgements

def record(error=None, checks=()):
    return {"crossing": "ss_cold", "block": "pump", "error": error, "checks": list(checks)}


def test_a_stopped_run_is_a_miss():
    assert crossings.status(record("stopped at 3 ns")) == ("stopped", "miss")
    assert crossings.misses([record("stopped at 3 ns")])[0][2] == "run stopped"


def test_a_row_not_met_is_a_miss_and_a_budget_is_listed():
    checks = [{"name": "a", "met": True, "kind": "works", "value": "", "limit": ""},
              {"name": "b", "met": False, "kind": "row", "value": "1", "limit": "0"},
              {"name": "c", "met": False, "kind": "budget", "value": "2", "limit": "1"}]
    assert crossings.status(record(checks=checks)) == ("yes", "miss")
    assert [miss[2] for miss in crossings.misses([record(checks=checks)])] == ["b (row)", "c (budget)"]
    assert crossings.status(record(checks=checks[:1])) == ("yes", "none")


def test_judge_refuses_a_value_that_is_not_a_number():
    assert not crossings.judge(math.nan, maximum=3.2e9)
    assert crossings.judge(3.1e9, maximum=3.2e9) and not crossings.judge(3.3e9, maximum=3.2e9)
    assert crossings.judge(4.5e9, minimum=4.4e9) and not crossings.judge(4.3e9, minimum=4.4e9)


# Corner overrides

def test_overrides_replace_only_the_named_passives():
    entry = {"name": "ss", "params": {"rspread": 1.2, "cspread": 1.2, "cwire": 0.15e-15}}
    found = corner.overridden(entry, {"rspread": "0.8", "cwire": 0.3e-15})
    assert found["params"] == {"rspread": 0.8, "cspread": 1.2, "cwire": 0.3e-15}
    assert entry["params"]["rspread"] == 1.2


@pytest.mark.parametrize("params", [{"vdd": 0.6}, {"rspread": "high"}, {"cspread": 0}, {"cwire": -1e-15},
                                    {"rspread": math.inf}])
def test_overrides_refuse_other_names_and_bad_values(params):
    with pytest.raises(SystemExit):
        corner.overridden({"params": {"rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15}}, params)


def test_crossing_settings_follow_the_corner():
    found = {crossing.name: crossings.settings(crossing) for crossing in crossings.CROSSINGS}
    assert (found["ss_cold"]["temp"], found["ss_cold"]["vdd"], found["ss_cold"]["rspread"]) == (0, 0.665, 1.2)
    assert (found["ff_hot_low_supply"]["temp"], found["ff_hot_low_supply"]["vdd"]) == (110, 0.665)
    assert (found["ss_passives_low"]["temp"], found["ss_passives_low"]["cspread"]) == (110, 0.8)
    assert (found["ff_passives_high"]["temp"], found["ff_passives_high"]["rspread"]) == (0, 1.2)


def test_run_deck_fails_on_an_error_that_ngspice_exits_0_with():
    assert run_deck.outcome(0, "tran done\nfigure = 1\n") == 0
    assert run_deck.outcome(0, "doAnalyses: TRAN:  Timestep too small; time = 7e-08\n") == 1
    assert run_deck.outcome(0, "Warning : IC on non-existent node xdut.nosuch ignored\n") == 1
    assert run_deck.outcome(2, "figure = 1\n") == 2


@pytest.mark.parametrize("text, words", [("runs=2 3", ("runs", ["2", "3"])), ("runs=1", ("runs", ["1"]))])
def test_run_deck_reads_a_list_variable(text, words):
    assert run_deck.variable(text) == words


@pytest.mark.parametrize("text", ["runs=", "=1", "runs 1", "2runs=1", "runs=1;quit"])
def test_run_deck_refuses_a_garbled_list_variable(text):
    with pytest.raises(argparse.ArgumentTypeError):
        run_deck.variable(text)


def test_run_deck_reads_name_equals_value():
    assert run_deck.parameter("rspread=0.8") == ("rspread", "0.8")
    with pytest.raises(Exception):
        run_deck.parameter("rspread")


def test_range_limits_come_from_the_locked_rows():
    assert crossings.RANGE_LOW_MAX == pytest.approx(3.2e9)
    assert crossings.RANGE_HIGH_MIN == pytest.approx(4.4e9)
    assert crossings.OVERLAP_MIN_PCT == pytest.approx(3)
    with pytest.raises(SystemExit):
        crossings.spec_limit("range_low", "min")


# DAC taps

def dac_table(vlo_step=0.0):
    time = np.linspace(0, 64 * crossings.blocks.LEVEL_SLOT, 64 * 40 + 1)
    code = np.minimum(np.floor(time / crossings.blocks.LEVEL_SLOT), 63)
    return {"time": time, "v(vref)": code / 64 * VDD, "v(vlo)": 20 / 64 * VDD + vlo_step * (code == 32),
            "v(vhi)": np.full_like(time, 44 / 64 * VDD), "power": np.full_like(time, 1e-3)}


def test_dac_taps_read_the_levels_and_steady_thresholds():
    taps = crossings.dac_taps(dac_table())
    assert taps["levels"] == pytest.approx(np.arange(64) / 64 * VDD)
    assert taps["vlo"] == pytest.approx(20 / 64 * VDD) and taps["vlo_moves"] == pytest.approx(0)
    assert taps["vlo_limit"] == pytest.approx(1e-3 * 20 / 64 * VDD)


@pytest.mark.parametrize("step", [0.3e-3, -0.3e-3])
def test_dac_taps_show_a_threshold_that_moves_either_way(step):
    taps = crossings.dac_taps(dac_table(step))
    assert taps["vlo_moves"] == pytest.approx(abs(step), rel=1e-6)
    assert taps["vlo_moves"] > taps["vlo_limit"]
    assert taps["vhi_moves"] == pytest.approx(0)


def test_dac_taps_refuse_a_short_or_falling_record():
    table = dac_table()
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasureError):
        crossings.dac_taps(short)
    table["v(vref)"] = table["v(vref)"][::-1].copy()
    with pytest.raises(MeasureError):
        crossings.dac_taps(table)


# Convergence aid

def test_the_aid_goes_before_the_one_tran_line():
    deck = crossings.shunted(lambda: "* title\nR1 a 0 1k\n.tran 1p 2n 0 25p\n.end\n")()
    assert deck.splitlines()[2:4] == [".option rshunt=1e+10", ".tran 1p 2n 0 25p"]
    with pytest.raises(crossings.CrossingError):
        crossings.shunted(lambda: "* title\n.op\n.end\n")()


def test_an_operating_point_failure_is_read_from_the_named_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nError: Transient op failed, timestep too small\n")
    error = crossings.ngspice.SimulationError(f"ngspice exited with 1 on run.sp; see {log}")
    assert crossings.operating_point_failed(error)
    log.write_text("doAnalyses: TRAN:  Timestep too small; trouble with node x\n")
    assert not crossings.operating_point_failed(error)
    assert not crossings.operating_point_failed(crossings.ngspice.SimulationError(f"see {tmp_path / 'none.log'}"))


def test_the_divider_crossing_caps_its_step_as_the_divider_deck_does():
    from types import SimpleNamespace
    deck, _ = crossings.divider_deck(SimpleNamespace(header="h", netlist="n"), crossings.DIVIDER_DECK.read_text(),
                                     4.4e9, [12, 16, 8])
    assert any(line.split()[:1] == ["tran"] and line.split()[-2:] == ["2p", "uic"] for line in deck.splitlines())
