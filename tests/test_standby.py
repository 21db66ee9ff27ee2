import sys
from pathlib import Path

import numpy as np
import pytest
from children import busy_child, printed_minutes

from pllbench import standby
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = standby.REFERENCE_PERIOD
VDD = 0.7


# supply meters

CELLS = """.subckt leaf vdd vss a y
.ends
.subckt passive a b vss
.ends
"""
CHILD = """* child
.subckt child vdd vss a y
x1 vdd vss a m leaf
x2 m y vss passive
.ends
"""
TOP = """* top
.subckt top vdd vss a
+ y
xleaf vdd vss a b leaf
xchild vdd vss b y child
.ends
"""


def test_every_leaf_supply_gets_its_meter():
    text, meters = standby.metered_parents(CELLS, {"child": CHILD, "top": TOP})
    assert meters == [("vmeter_xleaf", "xleaf", "leaf", "vdd_xleaf"),
                      ("xchild.vmeter_x1", "xchild.x1", "leaf", "xchild.vdd_x1")]
    lines = text.splitlines()
    assert ".subckt top_metered vdd vss a y" in lines
    assert "vmeter_xleaf vdd vdd_xleaf 0" in lines
    assert "xleaf vdd_xleaf vss a b leaf" in lines
    assert "xchild vdd vss b y child_metered" in lines
    assert "x1 vdd_x1 vss a m leaf" in lines
    assert "x2 m y vss passive" in lines


def test_meter_vector_names_the_source_below_the_top_instance():
    assert standby.meter_vector("xchild.vmeter_x1") == "i(v.xcore.xchild.vmeter_x1)"


def test_a_cell_that_no_netlist_defines_fails():
    with pytest.raises(MeasureError):
        standby.metered_parents(CELLS, {"top": TOP.replace("child\n.ends", "missing\n.ends")})


def test_an_instance_with_the_wrong_node_count_fails():
    with pytest.raises(MeasureError):
        standby.metered_parents(CELLS, {"child": CHILD.replace("x1 vdd vss a m leaf", "x1 vdd vss a leaf")})


def test_the_core_netlists_are_metered_whole():
    cells = "".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")))
    parents = {name: (ROOT / "netlist" / f"{name}.sp").read_text() for name in standby.PARENTS}
    text, meters = standby.metered_parents(cells, parents)
    instances = [instance for _, instance, _, _ in meters]
    assert {"xbias", "xdac", "xcomparator", "xpfd", "xpump", "xoscillator.xvco", "xdivider.x1"} <= set(instances)
    assert "xfilter" not in instances
    assert text.count("vmeter_") == len(meters)


def test_pins_follow_pll_core_and_hold_the_lock_setting():
    header = standby.joined_lines((ROOT / "netlist" / "pll_core.sp").read_text())[1].split()
    ports = header[header.index("ref") + 1:header.index("clk_out")]
    levels = standby.pins()
    assert list(levels) == ports
    assert [levels[name] for name in ("en", "en_vco", "en_pump", "preset_vc1", "preset_vctrl")] == [0, 0, 0, 0, 0]
    assert [levels[f"code{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]
    assert [levels[f"band{bit}"] for bit in range(3, -1, -1)] == [0, 1, 1, 1]
    assert [levels[f"trim{bit}"] for bit in range(3, -1, -1)] == [1, 0, 0, 0]
    assert [levels[f"p{bit}"] for bit in range(4, -1, -1)] == [0, 1, 1, 0, 0]


# power over whole cycles

def square_current(cycles, high, low, samples=200):
    """A supply current of high (A) in the first half of each reference cycle and low in the second."""
    time = np.linspace(0, cycles * PERIOD, cycles * samples + 1)
    return time, np.where((time % PERIOD) < PERIOD / 2, high, low)


def test_whole_cycles_end_on_the_last_whole_cycle():
    first, last = standby.whole_cycles(2 * PERIOD, 10.5 * PERIOD, PERIOD, 6)
    assert first == pytest.approx(4 * PERIOD)
    assert last == pytest.approx(10 * PERIOD)


def test_whole_cycles_refuse_too_short_a_record():
    with pytest.raises(MeasureError):
        standby.whole_cycles(2 * PERIOD, 5 * PERIOD, PERIOD, 6)


def test_mean_power_of_a_known_current():
    time, current = square_current(8, -10e-6, -30e-6)
    window = standby.whole_cycles(0, time[-1], PERIOD, 6)
    assert standby.mean_power(time, current, VDD, window) == pytest.approx(14e-6, rel=1e-3)
    assert standby.mean_power(time, -current, VDD, window, sign=1) == pytest.approx(14e-6, rel=1e-3)


def test_a_window_that_is_not_whole_cycles_reads_differently():
    time, current = square_current(8, -10e-6, -30e-6)
    assert standby.mean_power(time, current, VDD, (0, 1.5 * PERIOD)) == pytest.approx(25e-6 / 1.5 * VDD, rel=1e-3)


def test_settling_check_refuses_unequal_halves_in_both_orders():
    standby.check_settled((30e-6, 30.1e-6))
    for halves in ((30e-6, 33e-6), (33e-6, 30e-6)):
        with pytest.raises(MeasureError):
            standby.check_settled(halves)


def test_parts_add_by_cell():
    totals = standby.parts([2e-6, 1e-6, 0.5e-6, 3e-6, 4e-6],
                           ["bias", "vdac", "window_comparator", "vco", "div23_cell"])
    assert totals == {"bias": 2e-6, "dac": 1e-6, "comparator": 0.5e-6, "oscillator": 3e-6, "rest": 4e-6}
    with pytest.raises(MeasureError):
        standby.parts([1e-6], ["bias", "vdac"])


def standby_waves(cycles=10, split=(3e-6, 7e-6)):
    """A standby record: the reference running, clk_out low, the bias on, and a supply current of 10 and 30 uA in
    the two halves of each cycle, shared by two meters."""
    time, current = square_current(cycles, -10e-6, -30e-6)
    share = np.array(split) / sum(split)
    return {"time": time, "i(vdda)": current,
            "v(ref)": np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0),
            "v(clk_out)": np.zeros_like(time),
            "v(xcore.xbias.gate_n)": np.full_like(time, 0.26),
            "i(v.xcore.vmeter_xbias)": -current * share[0],
            "i(v.xcore.vmeter_xdac)": -current * share[1]}


METERS = [("vmeter_xbias", "xbias", "bias", "vdd_xbias"), ("vmeter_xdac", "xdac", "vdac", "vdd_xdac")]


def test_standby_figures_give_the_total_and_its_parts():
    result = standby.standby_figures(standby_waves(), METERS, VDD, PERIOD, 2 * PERIOD)
    assert result["power"] == pytest.approx(14e-6, rel=5e-3)
    assert result["parts"]["bias"] == pytest.approx(4.2e-6, rel=5e-3)
    assert result["parts"]["dac"] == pytest.approx(9.8e-6, rel=5e-3)


def test_standby_figures_refuse_meters_that_do_not_add_up():
    waves = standby_waves()
    waves["i(v.xcore.vmeter_xdac)"] = waves["i(v.xcore.vmeter_xdac)"] / 2
    with pytest.raises(MeasureError):
        standby.standby_figures(waves, METERS, VDD, PERIOD, 2 * PERIOD)


def test_standby_figures_refuse_a_running_ring():
    waves = standby_waves()
    waves["v(clk_out)"] = np.where((waves["time"] % (PERIOD / 12)) < PERIOD / 24, VDD, 0.0)
    with pytest.raises(MeasureError):
        standby.standby_figures(waves, METERS, VDD, PERIOD, 2 * PERIOD)


def test_standby_figures_refuse_a_dead_bias():
    waves = standby_waves()
    waves["v(xcore.xbias.gate_n)"][:] = 0.0
    with pytest.raises(MeasureError):
        standby.standby_figures(waves, METERS, VDD, PERIOD, 2 * PERIOD)


def test_standby_figures_refuse_a_stopped_reference():
    waves = standby_waves()
    waves["v(ref)"][:] = 0.0
    with pytest.raises(MeasureError):
        standby.standby_figures(waves, METERS, VDD, PERIOD, 2 * PERIOD)


def test_standby_figures_refuse_a_drifting_supply_current():
    waves = standby_waves()
    ramp = 1 + waves["time"] / waves["time"][-1]
    for name in ("i(vdda)", "i(v.xcore.vmeter_xbias)", "i(v.xcore.vmeter_xdac)"):
        waves[name] = waves[name] * ramp
    with pytest.raises(MeasureError):
        standby.standby_figures(waves, METERS, VDD, PERIOD, 2 * PERIOD)


# settling

def settling_current(end, start_uw=50.87, settled_uw=64.49, tau=216e-9, step=1e-9):
    """A supply current (negative, as ngspice gives a supply) whose power approaches settled_uw from start_uw
    with the time constant tau, the way the core at ff and 110 C leaves its set state."""
    time = np.arange(0, end + step / 2, step)
    power = (settled_uw - (settled_uw - start_uw) * np.exp(-time / tau)) * 1e-6
    return time, -power / VDD


def test_the_drift_check_refuses_a_slow_rise_that_the_window_halves_pass():
    time, current = settling_current(16.5 * PERIOD)
    window = standby.whole_cycles(10 * PERIOD, time[-1], PERIOD, 6)
    middle = sum(window) / 2
    standby.check_settled([standby.mean_power(time, current, VDD, part) for part in ((window[0], middle),
                                                                                     (middle, window[1]))])
    time, current = settling_current(600e-9)
    with pytest.raises(MeasureError, match="not settled"):
        standby.check_drift(time, current, VDD, 600e-9)


def test_the_drift_check_passes_a_settled_run_and_gives_its_power():
    time, current = settling_current(standby.SETTLING_TIME)
    power = standby.check_drift(time, current, VDD, standby.SETTLING_TIME)
    assert power == pytest.approx(64.49e-6, rel=1e-4)


def test_the_drift_check_refuses_a_fall_as_well():
    time, current = settling_current(600e-9, start_uw=80.0)
    with pytest.raises(MeasureError):
        standby.check_drift(time, current, VDD, 600e-9)


def test_the_drift_check_needs_the_record_before_its_early_window():
    time, current = settling_current(300e-9)
    with pytest.raises(MeasureError):
        standby.check_drift(time, current, VDD, 300e-9)


def test_the_oscillator_must_keep_its_settled_power():
    standby.check_oscillator_kept(58.52e-6, 58.53e-6)
    with pytest.raises(MeasureError):
        standby.check_oscillator_kept(58.52e-6, 57.72e-6)


def test_the_start_state_holds_every_metered_supply_net():
    state = standby.start_state(Hand("."), 0.35, {"gate_n": 0.26}, METERS + [
        ("xoscillator.vmeter_xvco", "xoscillator.xvco", "vco", "xoscillator.vdd_xvco")])
    for net in ("xcore.vdd_xbias", "xcore.vdd_xdac", "xcore.xoscillator.vdd_xvco", "vdda"):
        assert state[net] == VDD
    assert state["xcore.vctrl"] == 0.35


def test_initial_conditions_name_every_node_once():
    state = {f"n{index}": index / 10 for index in range(14)}
    lines = standby.initial_conditions(state).splitlines()
    assert lines[0].startswith(".ic ") and all(line.startswith("+ ") for line in lines[1:])
    assert len(lines) == 3
    text = " ".join(lines)
    assert all(text.count(f"v(n{index})=") == 1 for index in range(14))
    assert "v(n13)=1.3" in text


# the settled state

def write_raw(path, names, rows):
    """An ASCII raw file of one real plot as ngspice writes it: names are (name, type), rows the points."""
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    values = []
    for point, row in enumerate(rows):
        values.append(f" {point}\t{row[0]:.15e}")
        values += [f"\t{value:.15e}" for value in row[1:]]
    Path(path).write_text("\n".join(head + ["Values:"] + values) + "\n")


RAW_NAMES = [("time", "time"), ("v(vdda)", "voltage"), ("v(xcore.vctrl)", "voltage"),
             ("v(n.xcore.xbias.ncore_n1#di)", "voltage"), ("i(vdda)", "current")]


def test_the_final_state_is_the_last_point_without_internal_nodes(tmp_path):
    write_raw(tmp_path / "a.raw", RAW_NAMES, [[0, 0.7, 0.35, 0.1, -1e-5], [1e-9, 0.7, 0.36, 0.2, -2e-5]])
    state = standby.final_state(standby.jitter.read_raw(tmp_path / "a.raw"))
    assert state == {"vdda": 0.7, "xcore.vctrl": 0.36}


def test_a_settling_run_without_node_voltages_fails():
    with pytest.raises(MeasureError, match="no node voltage"):
        standby.final_state({"time": np.array([0.0, 1e-9]), "i(vdda)": np.array([-1e-5, -2e-5])})


def test_drift_of_a_known_slope():
    time = np.linspace(0, 20e-9, 201)
    assert standby.drift(time, 0.35 - 150.0 * time, (5e-9, 20e-9)) == pytest.approx(-150.0)


# records

class Hand:
    name, vdd, temp = "tt", VDD, 25.0
    header, netlist = Path("header.spice"), ROOT / "netlist" / "pll_core.sp"

    def __init__(self, folder):
        self.folder = Path(folder)

    def includes(self, parents=()):
        return ".include header.spice\n"


def settled_raw(path):
    """The raw file of a settling run that ends settled at SETTLING_TIME."""
    end = standby.SETTLING_TIME
    time = np.linspace(end - standby.SETTLING_SAVED, end, 501)
    rows = [[instant, VDD, 0.35, -40e-6, 30e-6] for instant in time]
    write_raw(path, [("time", "time"), ("v(vdda)", "voltage"), ("v(xcore.vctrl)", "voltage"),
                     ("i(vdda)", "current"), ("i(v.xcore.xoscillator.vmeter_xvco)", "current")], rows)


def fake_run(monkeypatch, tmp_path, writer):
    cells = "".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")))
    (tmp_path / "cells.spice").write_text(cells)
    corner = Hand(tmp_path)
    corner.netlist = tmp_path / "cells.spice"
    monkeypatch.setattr(standby.loop, "bias_state", lambda corner, folder: {"gate_n": 0.26})

    def simulate(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if name == "settling":
            settled_raw(Path(folder) / "settling.raw")
        else:
            writer(Path(folder) / "standby.txt", deck)
        return ""

    monkeypatch.setattr(standby.ngspice, "run", simulate)
    return corner


def test_a_missing_record_fails(monkeypatch, tmp_path):
    corner = fake_run(monkeypatch, tmp_path, lambda path, deck: None)
    with pytest.raises(MeasureError, match="missing"):
        standby.run(corner)


def test_a_garbled_record_fails(monkeypatch, tmp_path):
    def garbled(path, deck):
        names = deck.split("wrdata standby.txt ")[1].split("\n")[0].split()
        path.write_text(" ".join(["time", *names]) + "\n0 0.7 oops\n")

    corner = fake_run(monkeypatch, tmp_path, garbled)
    with pytest.raises(MeasureError, match="unreadable"):
        standby.run(corner)


def test_a_record_that_stops_early_fails(monkeypatch, tmp_path):
    def short(path, deck):
        names = deck.split("wrdata standby.txt ")[1].split("\n")[0].split()
        rows = [" ".join(["0"] + ["0.1"] * len(names)), " ".join(["1e-9"] + ["0.1"] * len(names))]
        path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")

    corner = fake_run(monkeypatch, tmp_path, short)
    with pytest.raises(SimulationError):
        standby.run(corner)


def test_a_settling_run_that_stops_early_fails(monkeypatch, tmp_path):
    corner = fake_run(monkeypatch, tmp_path, lambda path, deck: None)
    original = settled_raw

    def short(path):
        original(path)
        vectors = standby.jitter.read_raw(path)
        names = [("time", "time"), ("v(vdda)", "voltage"), ("v(xcore.vctrl)", "voltage"), ("i(vdda)", "current"),
                 ("i(v.xcore.xoscillator.vmeter_xvco)", "current")]
        rows = np.column_stack([vectors[name] for name, _ in names])
        rows[:, 0] -= 1e-9
        write_raw(path, names, rows)

    monkeypatch.setitem(globals(), "settled_raw", short)
    with pytest.raises(SimulationError, match="settling run stopped"):
        standby.run(corner)


# CPU time of the children

def test_cpu_minutes_are_printed_for_a_run(monkeypatch, tmp_path, capsys):
    spent = []
    monkeypatch.setattr(sys, "argv", ["standby"])
    monkeypatch.setattr(standby.corners, "from_environment", lambda: Hand(tmp_path))
    monkeypatch.setattr(standby, "report", lambda corner: spent.append(busy_child()) or 0)
    assert standby.main() == 0
    minutes = printed_minutes(capsys.readouterr().out)
    assert spent[0] * 0.9 <= minutes * 60 <= spent[0] + 0.15


def test_cpu_minutes_are_printed_when_the_run_fails(monkeypatch, tmp_path, capsys):
    spent = []

    def failing_run(corner):
        spent.append(busy_child())
        raise SimulationError("ngspice exited with 1")

    monkeypatch.setattr(sys, "argv", ["standby"])
    monkeypatch.setattr(standby.corners, "from_environment", lambda: Hand(tmp_path))
    monkeypatch.setattr(standby, "run", failing_run)
    assert standby.main() == 1
    output = capsys.readouterr()
    assert "standby bench failed" in output.err
    minutes = printed_minutes(output.out)
    assert spent[0] * 0.9 <= minutes * 60 <= spent[0] + 0.15
