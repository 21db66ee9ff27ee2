import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import mismatch, pump
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = pump.REFERENCE_PERIOD
VDD = 0.7

NETLIST = """* cells
.subckt bias vdd vss out
N1 out out vss vss nmos_lvt nfin=2 l=20n
.ends
.subckt pfd vdd vss ref fb up upb dn dnb
N1 up ref vdd vdd pmos_lvt nfin=2 l=20n $ a comment
Cw_up up vss {cwire}
N2 dn fb vss vss nmos_lvt
+ nfin=2 l=20n
.ends
.subckt charge_pump vdd vss vctrl
Nup vctrl vss vdd vdd pmos_rvt nfin=40 l=40n
.ends
"""


# Mismatch on the netlist

def test_transistors_of_the_two_cells_in_order():
    assert mismatch.transistors(NETLIST) == [("pfd", "N1"), ("pfd", "N2"), ("charge_pump", "Nup")]


def test_transistors_of_the_project_cells():
    netlist = (ROOT / "analog" / "charge_pump.sp").read_text() + (ROOT / "analog" / "pfd.sp").read_text()
    found = mismatch.transistors(netlist)
    assert found[0] == ("pfd", "Nhub_p") and found[-1][0] == "charge_pump"
    assert len(found) == sum(len(re.findall(r"(?m)^N", (ROOT / "analog" / f"{cell}.sp").read_text()))
                             for cell in mismatch.CELLS)


@pytest.mark.parametrize("netlist", [NETLIST.replace("charge_pump", "pump"), NETLIST + NETLIST,
                                     NETLIST.replace("Nup vctrl vss vdd vdd pmos_rvt nfin=40 l=40n\n", "")])
def test_a_missing_empty_or_doubled_cell_is_refused(netlist):
    with pytest.raises(MeasureError):
        mismatch.transistors(netlist)


def test_delvtrand_goes_ahead_of_comments_and_continuations():
    offsets = {("pfd", "N1"): 0.012, ("pfd", "N2"): -0.003, ("charge_pump", "Nup"): 0.0}
    lines = mismatch.with_mismatch(NETLIST, offsets).splitlines()
    assert "N1 up ref vdd vdd pmos_lvt nfin=2 l=20n delvtrand=1.200000e-02 $ a comment" in lines
    assert lines[lines.index("N2 dn fb vss vss nmos_lvt delvtrand=-3.000000e-03") + 1] == "+ nfin=2 l=20n"
    assert "N1 out out vss vss nmos_lvt nfin=2 l=20n" in lines
    assert "Nup vctrl vss vdd vdd pmos_rvt nfin=40 l=40n delvtrand=0.000000e+00" in lines


def test_a_device_that_already_has_delvtrand_is_refused():
    netlist = NETLIST.replace("nfin=40 l=40n", "nfin=40 l=40n delvtrand=0.01")
    with pytest.raises(MeasureError):
        mismatch.with_mismatch(netlist, mismatch.draw(1, mismatch.transistors(netlist)))


def test_an_offset_for_a_device_not_there_is_refused():
    offsets = mismatch.draw(1, mismatch.transistors(NETLIST))
    offsets[("charge_pump", "Ndn")] = 0.01
    with pytest.raises(MeasureError):
        mismatch.with_mismatch(NETLIST, offsets)


def test_draws_are_fixed_by_the_seed_and_have_the_sigma():
    devices = [("pfd", f"N{index}") for index in range(4000)]
    first, again, other = (mismatch.draw(seed, devices) for seed in (3, 3, 4))
    assert first == again and first != other
    values = np.array(list(first.values()))
    assert abs(values.std() / 10e-3 - 1) < 0.05 and abs(values.mean()) < 1e-3


# Schedule

def test_schedule_holds_each_point_for_its_transition_and_measured_cycle():
    reference, feedback, firsts, stop = mismatch.schedule((-60, -25, 25, 60))
    offsets = (feedback - reference) * 1e12
    assert firsts == [1, 3, 5, 7]
    assert offsets[:8] == pytest.approx([-60, -60, -25, -25, 25, 25, 60, 60])
    assert reference.size == 9 and stop > feedback[-1] + PERIOD / 2 + pump.EDGE


# Static phase error from a detector with known pulses

def detector_record(folder, name, schedule, up_current, down_current, overlap, skew=0.0, step=1e-12):
    """A record as the characteristic deck writes it, from an ideal tristate detector. The pump current flows
    while up or dn is high, and both end overlap after the later of the reference edge and the feedback edge
    delayed by skew."""
    reference, feedback, firsts, stop = schedule
    time = np.arange(0.0, stop + step / 2, step)
    edge = 10e-12

    def pulses(starts, ends):
        rise = lambda at: np.clip((time - at) / edge + 0.5, 0, 1)
        return sum(rise(start) - rise(end) for start, end in zip(starts, ends))

    inner = feedback + skew
    reset = np.maximum(reference, inner) + overlap
    up, down = pulses(reference, reset), pulses(inner, reset)
    columns = [time, VDD * pulses(reference, reference + PERIOD / 2), VDD * pulses(feedback, feedback + PERIOD / 2),
               VDD * up, VDD * down, up_current * up - down_current * down, np.full(time.size, 0.35),
               np.full(time.size, 0.35)]
    rows = np.column_stack(columns)
    text = " ".join(pump.CHARACTERISTIC) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / f"{name}.txt").write_text(text + "\n")
    return SimpleNamespace(folder=folder, vdd=VDD), stop, firsts


@pytest.mark.parametrize("up, down, skew, expected_ps", [(20e-6, 22e-6, 0.0, 7.0), (22e-6, 20e-6, 0.0, -7.0),
                                                         (20e-6, 22e-6, 5e-12, 2.0), (22e-6, 20e-6, 5e-12, -12.0),
                                                         (20e-6, 26e-6, -4e-12, 25.0)])
def test_static_error_and_currents_of_a_known_detector(tmp_path, up, down, skew, expected_ps):
    corner, stop, firsts = detector_record(tmp_path, "run", mismatch.schedule(), up, down, 70e-12, skew)
    found = mismatch.result(mismatch.read_points(corner, "run", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS))
    assert found["error"] * 1e12 == pytest.approx(expected_ps, abs=0.2)
    assert found["up"] == pytest.approx(up, rel=0.005)
    assert found["down"] == pytest.approx(down, rel=0.005)


def line_pair(up, down, kink, zero_up):
    """Charge a cycle against offset: slope up above the kink, slope down below it, zero of the upper line given."""
    phase = np.array([-60, -25, 25, 60]) * 1e-12
    upper = up * (phase - zero_up)
    at_kink = up * (kink - zero_up)
    return phase, np.where(phase >= kink, upper, at_kink + down * (phase - kink))


@pytest.mark.parametrize("up, down, kink, zero_up, expected", [
    (18.0, 25.0, 0.0, 24e-12, 24e-12),    # larger down slope, zero above the kink
    (25.0, 18.0, 0.0, 24e-12, 24e-12),    # larger up slope, zero above the kink
    (25.0, 18.0, 0.0, -10e-12, -10e-12 * 25 / 18),   # zero below the kink, on the down line
    (18.0, 25.0, 3e-12, -20e-12, 3e-12 - 23e-12 * 18 / 25),
])
def test_static_error_takes_the_line_on_the_side_of_the_zero(up, down, kink, zero_up, expected):
    phase, current = line_pair(up, down, kink, zero_up)
    assert mismatch.static_error(phase, current) == pytest.approx(expected, abs=1e-15)
    assert mismatch.side_currents(phase, current, period=1.0) == pytest.approx((up, down))


def test_a_falling_characteristic_is_refused():
    phase, current = line_pair(18.0, 25.0, 0.0, 10e-12)
    with pytest.raises(MeasureError):
        mismatch.static_error(phase, -current)


def test_one_point_on_a_side_is_refused():
    phase, current = line_pair(18.0, 25.0, 0.0, 10e-12)
    with pytest.raises(MeasureError):
        mismatch.static_error(phase[1:], current[1:])


# Worst seed and spreads

@pytest.mark.parametrize("values, seed", [({1: 12e-12, 2: -31e-12}, 2), ({1: -31e-12, 2: 12e-12}, 1),
                                          ({4: 5e-12, 7: 9e-12, 9: -2e-12}, 7)])
def test_the_worst_seed_is_the_largest_magnitude_in_either_order(values, seed):
    assert mismatch.worst(values) == (seed, values[seed])


@pytest.mark.parametrize("values", [{}, {1: 5e-12, 2: float("nan")}])
def test_no_worst_of_nothing_or_of_a_nan(values):
    with pytest.raises(MeasureError):
        mismatch.worst(values)


def test_spread_is_the_sample_sigma_over_the_mean():
    assert mismatch.spread_pct([18e-6, 20e-6, 22e-6]) == pytest.approx(10.0)


def test_spread_refuses_one_value():
    with pytest.raises(MeasureError):
        mismatch.spread_pct([20e-6])


# Filter, oscillator gain and bandwidth

FILTER = (ROOT / "analog" / "loop_filter.sp").read_text()


def filter_corner(folder, text, rspread=1.0, cspread=1.0):
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST + text)
    return SimpleNamespace(folder=folder, netlist=netlist, vdd=VDD, params={"rspread": rspread, "cspread": cspread})


def test_the_filter_comes_from_the_netlist_with_the_corner_spread(tmp_path):
    text = FILTER.replace("{3.3k*rspread}", "{4.7k*rspread}").replace("{50p*cspread}", "{100p*cspread}") \
        .replace("{2p*cspread}", "{3p*cspread}")
    r1, c1, c2 = mismatch.filter_values(filter_corner(tmp_path, text, rspread=0.8, cspread=1.2))
    assert (r1, c1, c2) == pytest.approx((4.7e3 * 0.8, 100e-12 * 1.2, 3e-12 * 1.2))


def test_a_larger_c1_in_the_netlist_moves_the_bandwidth(tmp_path):
    (tmp_path / "plan").mkdir()
    (tmp_path / "large").mkdir()
    plan = mismatch.filter_values(filter_corner(tmp_path / "plan", FILTER))
    large = mismatch.filter_values(filter_corner(tmp_path / "large", FILTER.replace("{50p*", "{100p*")))
    assert mismatch.bandwidth_mhz(25e-6, 2.6e9, plan) == pytest.approx(4.04, abs=0.05)
    assert mismatch.bandwidth_mhz(25e-6, 2.6e9, large) == pytest.approx(3.65, abs=0.05)


def test_the_bandwidth_follows_the_gain_and_the_current():
    plan = (3.3e3, 50e-12, 2e-12)
    assert mismatch.bandwidth_mhz(25e-6, 1.714e9, plan) == pytest.approx(2.86, abs=0.05)
    assert mismatch.bandwidth_mhz(25e-6, 5.2e9, plan) == pytest.approx(7.86, abs=0.05)
    assert mismatch.bandwidth_mhz(12.5e-6, 5.2e9, plan) == pytest.approx(4.04, abs=0.05)
    assert mismatch.bandwidth_mhz(25e-6 / 1.2, 2.6e9, (3.3e3 * 1.2, 60e-12, 2.4e-12)) == pytest.approx(3.9, abs=0.1)


@pytest.mark.parametrize("text", [
    "",
    FILTER.replace(".subckt loop_filter", ".subckt filter"),
    FILTER.replace("C1 vc1 vss {50p*cspread}", "C1 vc1 vss 50p"),
    FILTER.replace("{3.3k*rspread}", "{3.3x*rspread}"),
    FILTER.replace("C2 vctrl vss {2p*cspread}  $ ripple pole above the bandwidth\n", ""),
])
def test_a_garbled_or_missing_filter_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        mismatch.filter_values(filter_corner(tmp_path, text))


def test_a_missing_netlist_or_spread_fails(tmp_path):
    corner = filter_corner(tmp_path, FILTER)
    with pytest.raises(MeasureError):
        mismatch.filter_values(SimpleNamespace(**{**vars(corner), "params": {"rspread": 1.0}}))
    corner.netlist.unlink()
    with pytest.raises(MeasureError):
        mismatch.filter_values(corner)


def test_the_gain_is_the_secant_of_the_two_frequencies():
    controls = np.array([24, 40]) / 64 * VDD
    assert mismatch.secant(controls, [3.6e9, 3.9e9]) / 1e9 == pytest.approx(1.714, abs=1e-3)
    assert mismatch.secant(controls, [3.3e9, 3.9e9]) / 1e9 == pytest.approx(3.429, abs=1e-3)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.2625, 0.4375], [3.9e9, 3.6e9]),
    ([0.2625, 0.4375], [3.6e9, 3.6e9]),
    ([0.4375, 0.2625], [3.6e9, 3.9e9]),
    ([0.2625, 0.4375], [float("nan"), 3.9e9]),
    ([0.2625, 0.35, 0.4375], [3.6e9, 3.75e9, 3.9e9]),
])
def test_a_gain_that_does_not_rise_or_lacks_a_point_fails(controls, frequencies):
    with pytest.raises(MeasureError):
        mismatch.secant(controls, frequencies)


def test_the_gain_is_read_at_the_kept_band_and_the_trim_codes(tmp_path, monkeypatch):
    asked = []

    def band_frequencies(corner, band, controls, folder, nodeset, name=None):
        asked.append((band, tuple(np.round(controls / VDD * 64, 6)), nodeset))
        return np.array([3.6e9, 3.9e9])

    monkeypatch.setattr(mismatch.oscillator, "bias_nodes", lambda corner, folder: "v(xbias.n1)=0.3")
    monkeypatch.setattr(mismatch.oscillator, "choose_band", lambda corner, folder, nodeset: (9, {}))
    monkeypatch.setattr(mismatch.oscillator, "band_frequencies", band_frequencies)
    band, gain = mismatch.oscillator_gain(SimpleNamespace(folder=tmp_path, vdd=VDD, temp=25.0))
    assert band == 9 and gain / 1e9 == pytest.approx(1.714, abs=1e-3)
    assert asked == [(9, (24.0, 40.0), "v(xbias.n1)=0.3")]


# Records

def test_a_record_that_stopped_early_fails(tmp_path):
    schedule = mismatch.schedule()
    corner, stop, firsts = detector_record(tmp_path, "run", schedule, 20e-6, 22e-6, 70e-12)
    with pytest.raises(SimulationError):
        mismatch.read_points(corner, "run", stop + 1e-9, firsts, mismatch.CYCLES, mismatch.PHASES_PS)


def test_a_garbled_record_fails(tmp_path):
    corner, stop, firsts = detector_record(tmp_path, "run", mismatch.schedule(), 20e-6, 22e-6, 70e-12)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        mismatch.read_points(corner, "run", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS)


def test_a_missing_record_fails(tmp_path):
    reference, feedback, firsts, stop = mismatch.schedule()
    with pytest.raises(MeasureError):
        mismatch.read_points(SimpleNamespace(folder=tmp_path, vdd=VDD), "run", stop, firsts, mismatch.CYCLES,
                             mismatch.PHASES_PS)


def test_a_record_without_the_last_edges_fails(tmp_path):
    reference, feedback, firsts, stop = mismatch.schedule()
    short = (reference[:-1], feedback[:-1], firsts, stop)
    corner, stop, firsts = detector_record(tmp_path, "run", short, 20e-6, 22e-6, 70e-12)
    with pytest.raises(MeasureError):
        mismatch.read_points(corner, "run", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS)


def test_a_detector_that_misses_a_reset_is_refused(tmp_path):
    corner, stop, firsts = detector_record(tmp_path, "run", mismatch.schedule(), 20e-6, 22e-6, 70e-12)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 12e-9 < float(row[0]) < 15e-9:
            row[3] = f"{VDD:.9e}"
    (tmp_path / "run.txt").write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="up stayed high"):
        mismatch.read_points(corner, "run", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS)


# Operating point

RAW = """Title: * detector and pump characteristic at tt
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xpump.nsink)\tvoltage
\t2\tv(n.xpump.nup#di)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t7.000000e-01
\t2.500000e-01
\t1.000000e-01
\t-1.200000e-04
"""


def test_the_operating_point_keeps_the_node_voltages(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert mismatch.operating_point(tmp_path / "op.raw") == {"v(vdd)": 0.7, "v(xpump.nsink)": 0.25}


@pytest.mark.parametrize("garble", ["short", "nan", "word", "points", "none"])
def test_a_garbled_operating_point_is_refused(tmp_path, garble):
    text = {"short": RAW.replace("\t-1.200000e-04\n", ""), "nan": RAW.replace("2.500000e-01", "nan"),
            "word": RAW.replace("1.000000e-01", "x"), "points": RAW.replace("No. Points: 1", "No. Points: 2"),
            "none": RAW.replace("voltage", "current")}[garble]
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(MeasureError):
        mismatch.operating_point(tmp_path / "op.raw")


def test_a_missing_operating_point_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.operating_point(tmp_path / "op.raw")


def test_nodeset_lines_carry_every_voltage():
    voltages = {f"v(n{index})": index / 10 for index in range(8)}
    lines = mismatch.nodeset(voltages).splitlines()
    assert lines[0].startswith(".nodeset ") and lines[1].startswith("+ ")
    assert dict(word.split("=") for line in lines for word in line.split()[1:]) == \
        {name: f"{value:.6e}" for name, value in voltages.items()}


# The bench's figures

def found(error_ps, up=20e-6, down=22e-6, bandwidth=4.0):
    return {"error": error_ps * 1e-12, "up": up, "down": down, "mismatch": pump.mismatch_pct(up, down),
            "bandwidth": bandwidth}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_takes_the_worst_seed_and_the_bandwidth_ends_in_either_order(order):
    seeds = {1: found(-31.0, 18e-6, 25e-6, 3.6), 2: found(12.0, 23e-6, 23e-6, 4.4)}
    figures = mismatch.summary({seed: seeds[seed] for seed in order})
    assert figures["static_phase_error_ps"] == pytest.approx(31.0)
    assert figures["icp_mismatch_worst_pct"] == pytest.approx(pump.mismatch_pct(18e-6, 25e-6))
    assert (figures["bw_seed_min_mhz"], figures["bw_seed_max_mhz"]) == (3.6, 4.4)


def test_summary_without_bandwidths_has_no_bandwidth_figures():
    seeds = {1: found(-31.0), 2: found(12.0)}
    for values in seeds.values():
        del values["bandwidth"]
    figures = mismatch.summary(seeds)
    assert figures["static_phase_error_ps"] == pytest.approx(31.0) and "bw_seed_min_mhz" not in figures


def bench(tmp_path, monkeypatch, errors, gain=lambda corner: (9, 1.714e9)):
    """main() with the runs replaced: each run's static error in ps from errors, or the error it raises."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + FILTER)
    corner = SimpleNamespace(folder=tmp_path, netlist=netlist, vdd=VDD, params={"rspread": 1.0, "cspread": 1.0})

    def run_points(corner, name, start):
        if isinstance(errors[name], Exception):
            raise errors[name]
        return name

    monkeypatch.setattr(mismatch.corners, "from_environment", lambda: corner)
    monkeypatch.setattr(mismatch, "oscillator_gain", gain)
    monkeypatch.setattr(mismatch, "find_operating_point", lambda corner: {})
    monkeypatch.setattr(mismatch, "seeded", lambda corner, netlist, seed, name: corner)
    monkeypatch.setattr(mismatch, "run_points", run_points)
    monkeypatch.setattr(mismatch, "result", lambda name: {"error": errors[name] * 1e-12, "up": 24e-6, "down": 26e-6})
    monkeypatch.setattr(sys, "argv", ["mismatch"])
    return mismatch.main()


def run_errors():
    return {"nominal": 1.0, **{f"seed{seed:02d}": seed - 10.0 for seed in mismatch.SEEDS}}


def test_a_seed_without_a_figure_fails_the_bench(tmp_path, monkeypatch, capsys):
    errors = run_errors()
    errors["seed03"] = MeasureError("up stayed high from 7.400 to 9.800 ns, so the detector missed a reset")
    assert bench(tmp_path, monkeypatch, errors) == 1
    printed = capsys.readouterr()
    assert "static_phase_error_nominal_ps = 1" in printed.out
    assert not re.search(r"(?m)^static_phase_error_ps\s*=", printed.out)
    assert "# seed 3: no figure" in printed.out and "seeds 3" in printed.err
    assert re.search(r"(?m)^cpu_min = ", printed.out) and "# CPU time:" in printed.out

    errors["seed03"] = -7.0
    assert bench(tmp_path, monkeypatch, errors) == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^static_phase_error_ps = 10$", printed)
    assert re.search(r"(?m)^band = 9$", printed) and re.search(r"(?m)^kvco_ghz_per_v = 1.714$", printed)
    assert re.search(r"(?m)^cpu_min = ", printed)
    assert "plan" not in printed


def test_the_seed_bandwidths_use_the_measured_gain_and_the_netlist_filter(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, run_errors()) == 0
    printed = capsys.readouterr().out
    expected = mismatch.bandwidth_mhz(25e-6, 1.714e9, (3.3e3, 50e-12, 2e-12))
    assert expected == pytest.approx(2.86, abs=0.05)
    assert f"bandwidth {expected:.3f} MHz" in printed
    assert re.search(rf"(?m)^bw_seed_min_mhz = {expected:.6g}$", printed)
    assert not re.search(r"(?m)^(bw_min_mhz|bw_max_mhz|pm_min_deg)\s*=", printed)


def test_a_failed_gain_keeps_the_static_error_and_fails_the_bench(tmp_path, monkeypatch, capsys):
    def gain(corner):
        raise SimulationError("ngspice exited with 1 on band09")

    assert bench(tmp_path, monkeypatch, run_errors(), gain) == 1
    printed = capsys.readouterr()
    assert re.search(r"(?m)^static_phase_error_ps = 10$", printed.out)
    assert not re.search(r"(?m)^(band|kvco_ghz_per_v|bw_seed_min_mhz)\s*=", printed.out)
    assert "bandwidth" not in "".join(line for line in printed.out.splitlines() if line.startswith("# seed"))
    assert "no bandwidth" in printed.err and re.search(r"(?m)^cpu_min = ", printed.out)


def test_a_crash_still_prints_the_cpu_time(tmp_path, monkeypatch, capsys):
    errors = run_errors()
    errors["nominal"] = RuntimeError("unexpected")
    with pytest.raises(RuntimeError):
        bench(tmp_path, monkeypatch, errors)
    assert re.search(r"(?m)^cpu_min = ", capsys.readouterr().out)
