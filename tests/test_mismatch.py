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

def detector_record(folder, name, schedule, up_current, down_current, overlap, skew=0.0, step=1e-12, delay=0.0):
    """A record as the characteristic deck writes it, from an ideal tristate detector. The pump current flows
    while up or dn is high, and both end overlap after the later of the reference edge and the feedback edge
    delayed by skew. Up and dn start delay after the edges that set them, and end delay later too."""
    reference, feedback, firsts, stop = schedule
    time = np.arange(0.0, stop + step / 2, step)
    edge = 10e-12

    def pulses(starts, ends):
        rise = lambda at: np.clip((time - at) / edge + 0.5, 0, 1)
        return sum(rise(start) - rise(end) for start, end in zip(starts, ends))

    inner = feedback + skew
    reset = np.maximum(reference, inner) + overlap
    up, down = pulses(reference + delay, reset + delay), pulses(inner + delay, reset + delay)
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


@pytest.mark.parametrize("delay", [39e-12, 41e-12, 60e-12])
def test_a_detector_slower_than_the_quiet_guard_gives_the_same_error(tmp_path, delay):
    # at ss the detector starts a pulse about 40 ps after its edge, as long as the guard, and mismatch can make it
    # longer; the cycles must still be whole whichever input leads
    corner, stop, firsts = detector_record(tmp_path, "run", mismatch.schedule(), 20e-6, 22e-6, 35e-12,
                                           delay=delay)
    points = mismatch.read_points(corner, "run", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS)
    corner, stop, firsts = detector_record(tmp_path, "prompt", mismatch.schedule(), 20e-6, 22e-6, 35e-12)
    prompt = mismatch.read_points(corner, "prompt", stop, firsts, mismatch.CYCLES, mismatch.PHASES_PS)
    assert [point["current"] for point in points] == pytest.approx([point["current"] for point in prompt],
                                                                  abs=1e-9)
    found = mismatch.result(points)
    assert found["error"] * 1e12 == pytest.approx(3.5, abs=0.05)
    assert found["up"] == pytest.approx(20e-6, rel=1e-3) and found["down"] == pytest.approx(22e-6, rel=1e-3)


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


PLAN = (3.3e3, 50e-12, 2e-12)
SLOPES = {"low": 2.6e9, "high": 2.6e9}


def threshold_currents(ua, codes=(7, 8, 9), step=1.1, middle=8, up=1.0, down=1.0):
    """uA of each side at both thresholds, ua at the middle code and step apart."""
    return {(side, round(fraction, 6), code): ua * scale * step ** (code - middle)
            for side, scale in (("up", up), ("dn", down)) for fraction in mismatch.THRESHOLDS.values()
            for code in codes}


def test_a_larger_c1_in_the_netlist_moves_the_bandwidth(tmp_path):
    (tmp_path / "plan").mkdir()
    (tmp_path / "large").mkdir()
    plan = mismatch.filter_values(filter_corner(tmp_path / "plan", FILTER))
    large = mismatch.filter_values(filter_corner(tmp_path / "large", FILTER.replace("{50p*", "{100p*")))
    assert mismatch.seed_loop(8, threshold_currents(25.0), SLOPES, plan)["low"]["bandwidth"] == \
        pytest.approx(4.04, abs=0.05)
    assert mismatch.seed_loop(8, threshold_currents(25.0), SLOPES, large)["low"]["bandwidth"] == \
        pytest.approx(3.65, abs=0.05)


def test_the_bandwidth_follows_the_gain_and_the_weaker_current():
    def low(ua, slope, **sides):
        return mismatch.seed_loop(8, threshold_currents(ua, **sides), {"low": slope, "high": slope}, PLAN)["low"]

    assert low(25.0, 2.6e9)["bandwidth"] == pytest.approx(4.04, abs=0.05)
    assert low(25.0, 2.6e9)["margin"] == pytest.approx(64.9, abs=0.1)
    assert low(25.0, 5.2e9)["bandwidth"] == pytest.approx(7.86, abs=0.05)
    assert low(12.5, 5.2e9)["bandwidth"] == pytest.approx(4.04, abs=0.05)
    # the weaker of 20 and 30 uA, whichever side it is on
    assert low(25.0, 2.6e9, up=0.8, down=1.2)["icp"] == pytest.approx(20e-6)
    assert low(25.0, 2.6e9, up=1.2, down=0.8)["icp"] == pytest.approx(20e-6)


def test_the_loop_takes_each_threshold_at_its_own_slope_and_code():
    currents = threshold_currents(25.0, codes=(9, 10, 11), middle=10)
    found = mismatch.seed_loop(10, currents, {"low": 2.6e9, "high": 5.2e9}, PLAN)
    assert found["low"]["bandwidth"] == pytest.approx(4.04, abs=0.05)
    assert found["high"]["bandwidth"] == pytest.approx(7.86, abs=0.05)
    assert mismatch.neighbours(0) == (0, 1) and mismatch.neighbours(15) == (14, 15)


@pytest.mark.parametrize("garble", ["missing", "falling", "nan", "negative"])
def test_the_loop_refuses_garbled_currents(garble):
    currents = threshold_currents(25.0)
    key = ("dn", round(44 / 64, 6), 9)
    if garble == "missing":
        del currents[key]
    elif garble == "falling":
        currents[key] = 20.0
    elif garble == "nan":
        currents[key] = float("nan")
    else:
        currents[key] = -27.5
    with pytest.raises(MeasureError):
        mismatch.seed_loop(8, currents, SLOPES, PLAN)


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


def line_curve(slope=2.6e9, codes=mismatch.CURVE_CODES, at_32=3.75e9):
    controls = np.array(codes) / 64 * VDD
    return controls, at_32 + slope * (controls - 0.35)


def test_the_running_curve_drops_a_stopped_end():
    controls, frequencies = line_curve()
    frequencies[0] = float("nan")
    kept = mismatch.running_curve(controls, frequencies, VDD)
    assert kept[0][0] == pytest.approx(20 / 64 * VDD) and kept[1].size == len(mismatch.CURVE_CODES) - 1


@pytest.mark.parametrize("garble", ["middle", "threshold", "falling", "short"])
def test_a_curve_that_stops_inside_or_falls_fails(garble):
    controls, frequencies = line_curve()
    if garble == "middle":
        frequencies[4] = float("nan")
    elif garble == "threshold":
        frequencies[:2] = float("nan")
    elif garble == "falling":
        frequencies = frequencies[::-1]
    else:
        controls, frequencies = controls[:2], frequencies[:2]
    with pytest.raises(MeasureError):
        mismatch.running_curve(controls, frequencies, VDD)


def test_threshold_slopes_are_the_segments_beside_each_threshold():
    controls = np.array(mismatch.CURVE_CODES) / 64 * VDD
    frequencies = 2e9 + 8e9 * controls ** 2
    slopes = mismatch.threshold_slopes(controls, frequencies, VDD)
    # f = a v^2: the mean of the segments beside v is a (v_before + 2 v + v_after) / 2 = 2 a v on even steps
    assert slopes["low"] == pytest.approx(2 * 8e9 * 20 / 64 * VDD, rel=1e-9)
    assert slopes["high"] == pytest.approx(2 * 8e9 * 44 / 64 * VDD, rel=1e-9)


def holds_of(up_ua=25.0, down_ua=25.0, preset=29, resistance=3.52e3):
    centre = preset / 64 * VDD
    return {"i_up": up_ua * 1e-6, "i_dn": down_ua * 1e-6, "v_up": centre + up_ua * 1e-6 * resistance,
            "v_dn": centre - down_ua * 1e-6 * resistance}


def test_holds_pass_with_the_down_current_out_of_vctrl():
    holds = holds_of(26.0, 24.0)
    assert mismatch.checked_holds(holds, 29 / 64 * VDD, 3.52e3) == holds


@pytest.mark.parametrize("garble", ["missing", "nan", "down_negative", "microamps", "swapped", "text"])
def test_garbled_holds_fail(garble):
    holds = holds_of(26.0, 24.0)
    if garble == "missing":
        del holds["v_dn"]
    elif garble == "nan":
        holds["i_up"] = float("nan")
    elif garble == "down_negative":
        holds["i_dn"] = -holds["i_dn"]
    elif garble == "microamps":
        holds["i_up"] *= 1e6
    elif garble == "swapped":
        holds["v_up"], holds["v_dn"] = holds["v_dn"], holds["v_up"]
    else:
        holds["v_up"] = "0.41"
    with pytest.raises(MeasureError):
        mismatch.checked_holds(holds, 29 / 64 * VDD, 3.52e3)


def test_the_seed_trim_reads_the_curve_at_each_hold():
    # 25 uA through 3.52 kohm on 2.6 GHz/V: 0.088 V either side of code 29, 3.8935 and 3.4359 GHz
    chosen = mismatch.seed_trim(line_curve(), holds_of(), 29)
    assert (chosen["count_up"], chosen["count_dn"], chosen["trim"], chosen["code"]) == (398, 351, 8, 32)
    weak = mismatch.seed_trim(line_curve(), holds_of(18.0, 18.0), 29)
    assert weak["trim"] == 11 and weak["count_up"] - weak["count_dn"] == 34


def test_holds_beyond_the_curve_or_reading_no_rise_fail():
    with pytest.raises(MeasureError):
        mismatch.seed_trim(line_curve(), holds_of(60.0, 25.0), 29)
    with pytest.raises(MeasureError):
        mismatch.seed_trim(line_curve(slope=-2.6e9), holds_of(), 29)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_loop_summary_takes_the_ends_over_seeds_and_thresholds_in_either_order(order):
    trims = {1: {"loop": {"low": {"bandwidth": 3.2, "margin": 55.0}, "high": {"bandwidth": 3.9, "margin": 58.0}}},
             2: {"loop": {"low": {"bandwidth": 4.6, "margin": 61.0}, "high": {"bandwidth": 4.1, "margin": 52.5}}}}
    figures = mismatch.loop_summary({seed: trims[seed] for seed in order})
    assert figures == {"bw_min_mhz": 3.2, "bw_max_mhz": 4.6, "pm_min_deg": 52.5}


def test_loop_summary_of_one_seed_or_a_nan_fails():
    one = {"loop": {"low": {"bandwidth": 3.2, "margin": 55.0}}}
    with pytest.raises(MeasureError):
        mismatch.loop_summary({1: one})
    nan = {"loop": {"low": {"bandwidth": float("nan"), "margin": 55.0}}}
    with pytest.raises(MeasureError):
        mismatch.loop_summary({1: one, 2: nan})


def test_the_curve_is_read_at_the_kept_band(tmp_path, monkeypatch):
    asked = []

    def band_frequencies(corner, band, controls, folder, nodeset, name=None):
        asked.append((band, tuple(np.round(controls / VDD * 64, 6)), nodeset))
        return line_curve()[1]

    monkeypatch.setattr(mismatch.oscillator, "bias_nodes", lambda corner, folder: "v(xbias.n1)=0.3")
    monkeypatch.setattr(mismatch.oscillator, "choose_band", lambda corner, folder, nodeset: (9, {}))
    monkeypatch.setattr(mismatch.oscillator, "band_frequencies", band_frequencies)
    band, (controls, frequencies) = mismatch.kept_curve(SimpleNamespace(folder=tmp_path, vdd=VDD, temp=25.0))
    assert band == 9 and frequencies == pytest.approx(line_curve()[1])
    assert asked == [(9, tuple(float(code) for code in mismatch.CURVE_CODES), "v(xbias.n1)=0.3")]


def test_the_setting_takes_rs_as_r1_and_the_dacs_own(tmp_path, monkeypatch):
    corner = filter_corner(tmp_path, FILTER, rspread=1.2, cspread=1.2)
    corner.temp = 110.0
    monkeypatch.setattr(mismatch.blocks, "measure_dac_resistance", lambda corner, code: 250.0 + code)
    monkeypatch.setattr(mismatch, "kept_curve", lambda corner: (9, line_curve()))
    setting = mismatch.trim_setting(corner)
    assert setting["preset"] == 35 and setting["resistance"] == pytest.approx(3.3e3 * 1.2 + 285.0)
    assert setting["preset_voltage"] == pytest.approx(35 / 64 * VDD) and setting["band"] == 9
    assert setting["slopes"]["low"] == pytest.approx(2.6e9) and setting["slopes"]["high"] == pytest.approx(2.6e9)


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

def found(error_ps, up=20e-6, down=22e-6):
    return {"error": error_ps * 1e-12, "up": up, "down": down, "mismatch": pump.mismatch_pct(up, down)}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_takes_the_worst_seed_in_either_order(order):
    seeds = {1: found(-31.0, 18e-6, 25e-6), 2: found(12.0, 23e-6, 23e-6)}
    figures = mismatch.summary({seed: seeds[seed] for seed in order})
    assert figures["static_phase_error_ps"] == pytest.approx(31.0)
    assert figures["icp_mismatch_worst_pct"] == pytest.approx(pump.mismatch_pct(18e-6, 25e-6))
    assert "bw_min_mhz" not in figures


SETTING = {"passives": PLAN, "preset": 29, "preset_voltage": 29 / 64 * VDD, "resistance": 3.52e3, "band": 9,
           "curve": line_curve(), "slopes": SLOPES}


def seed_ua(name):
    """Each seed's up and down current at code 8 (uA): seed 1 weak, seed 2 strong, the rest nominal."""
    return {1: 18.0, 2: 32.0}.get(int(name[4:6]), 25.0)


def seed_holds(name):
    return holds_of(seed_ua(name), seed_ua(name))


def bench(tmp_path, monkeypatch, errors, setting=lambda corner: SETTING, holds=seed_holds):
    """main() with the runs replaced: each run's static error in ps from errors, or the error it raises; each
    seed's holds from holds(name), and its static currents 25 uA at code 8 and 1.1 a code."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + FILTER)
    corner = SimpleNamespace(folder=tmp_path, netlist=netlist, vdd=VDD, params={"rspread": 1.0, "cspread": 1.0})

    def run_points(corner, name, start):
        if isinstance(errors[name], Exception):
            raise errors[name]
        return name

    def static_holds(corner, name, setting, code=8):
        assert (setting["preset_voltage"], setting["resistance"], code) == (29 / 64 * VDD, 3.52e3, 8)
        found = holds(name)
        if isinstance(found, Exception):
            raise found
        return found

    def static_currents(corner, name, points, codes):
        assert points == (20 / 64, 44 / 64)
        return threshold_currents(seed_ua(name), codes=codes)

    monkeypatch.setattr(mismatch.corners, "from_environment", lambda: corner)
    monkeypatch.setattr(mismatch, "trim_setting", setting)
    monkeypatch.setattr(mismatch, "find_operating_point", lambda corner: {})
    monkeypatch.setattr(mismatch, "seeded", lambda corner, netlist, seed, name: corner)
    monkeypatch.setattr(mismatch, "run_points", run_points)
    monkeypatch.setattr(mismatch, "result", lambda name: {"error": errors[name] * 1e-12, "up": 24e-6, "down": 26e-6})
    monkeypatch.setattr(mismatch, "static_holds", static_holds)
    monkeypatch.setattr(mismatch.pump, "static_currents", static_currents)
    monkeypatch.setattr(sys, "argv", ["mismatch"])
    return mismatch.main()


def run_errors():
    return {"nominal": 1.0, **{f"seed{seed:02d}": seed - 10.0 for seed in mismatch.SEEDS}}


def printed_figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, name
    return float(found[0])


def test_a_seed_without_a_static_error_fails_the_bench(tmp_path, monkeypatch, capsys):
    errors = run_errors()
    errors["seed03"] = MeasureError("up stayed high from 7.400 to 9.800 ns, so the detector missed a reset")
    assert bench(tmp_path, monkeypatch, errors) == 1
    printed = capsys.readouterr()
    assert "static_phase_error_nominal_ps = 1" in printed.out
    assert not re.search(r"(?m)^static_phase_error_ps\s*=", printed.out)
    assert "# seed 3: no static phase error" in printed.out and "seeds 3" in printed.err
    assert re.search(r"(?m)^cpu_min = ", printed.out) and "# CPU time:" in printed.out

    errors["seed03"] = -7.0
    assert bench(tmp_path, monkeypatch, errors) == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^static_phase_error_ps = 10$", printed)
    assert re.search(r"(?m)^band = 9$", printed) and re.search(r"(?m)^kvco_low_ghz_per_v = 2.6$", printed)
    assert re.search(r"(?m)^cpu_min = ", printed)


def test_each_seed_gets_its_own_trim_and_loop(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, run_errors()) == 0
    printed = capsys.readouterr().out
    seeds = dict(re.findall(r"(?m)^# seed (\d+): holds .*?trim (\d+),", printed))
    assert (int(seeds["1"]), int(seeds["2"]), int(seeds["3"])) == (11, 5, 8) and len(seeds) == len(mismatch.SEEDS)
    # 18 uA x 1.1^3 = 23.96 uA, 32 uA / 1.1^3 = 24.04 uA and 25 uA, each at 2.6 GHz/V on the plan's filter
    bandwidths = {ua: mismatch.linear.bandwidth_hz(mismatch.linear.Loop(ua * 1e-6, 2.6e9, 12, *PLAN)) / 1e6
                  for ua in (23.958, 25.0)}
    assert printed_figure(printed, "bw_min_mhz") == pytest.approx(bandwidths[23.958], abs=2e-3)
    assert printed_figure(printed, "bw_max_mhz") == pytest.approx(bandwidths[25.0], abs=2e-3)
    assert 3.85 < bandwidths[23.958] < 4.0 < bandwidths[25.0] < 4.1
    weakest = mismatch.linear.Loop(23.958e-6, 2.6e9, 12, *PLAN)
    assert printed_figure(printed, "pm_min_deg") == pytest.approx(mismatch.linear.phase_margin_deg(weakest), abs=0.01)


def test_a_seed_whose_trim_fails_keeps_the_static_error_and_fails_the_bench(tmp_path, monkeypatch, capsys):
    def holds(name):
        if name.startswith("seed05"):
            found = holds_of()
            found["v_up"], found["v_dn"] = found["v_dn"], found["v_up"]
            return found
        return seed_holds(name)

    assert bench(tmp_path, monkeypatch, run_errors(), holds=holds) == 1
    printed = capsys.readouterr()
    assert re.search(r"(?m)^static_phase_error_ps = 10$", printed.out)
    assert "# seed 5: no trim" in printed.out and "seeds 5" in printed.err
    assert not re.search(r"(?m)^(bw_min_mhz|bw_max_mhz|pm_min_deg)\s*=", printed.out)
    assert re.search(r"(?m)^# bw_min_mhz over 19 seeds: ", printed.out)


def test_the_holds_put_vctrl_at_the_preset_plus_and_minus_each_current(monkeypatch):
    fractions = tuple(round(voltage / VDD, 6) for voltage in mismatch.blocks.hold_estimate(29 / 64 * VDD, VDD))

    def static_currents(corner, name, points, codes):
        assert points == fractions and codes == (8,)
        return {(side, point, 8): value for side, value in (("up", 30.0), ("dn", 20.0)) for point in points}

    monkeypatch.setattr(mismatch.pump, "static_currents", static_currents)
    holds = mismatch.static_holds(SimpleNamespace(vdd=VDD), "seed01_holds", SETTING)
    assert holds["i_up"] == pytest.approx(30e-6) and holds["i_dn"] == pytest.approx(20e-6)
    assert holds["v_up"] == pytest.approx(29 / 64 * VDD + 30e-6 * 3.52e3)
    assert holds["v_dn"] == pytest.approx(29 / 64 * VDD - 20e-6 * 3.52e3)


def test_holds_without_their_static_currents_fail(monkeypatch):
    monkeypatch.setattr(mismatch.pump, "static_currents", lambda corner, name, points, codes: {})
    with pytest.raises(MeasureError):
        mismatch.static_holds(SimpleNamespace(vdd=VDD), "seed01_holds", SETTING)


def test_a_failed_setting_keeps_the_static_error_and_fails_the_bench(tmp_path, monkeypatch, capsys):
    def setting(corner):
        raise SimulationError("ngspice exited with 1 on band09")

    assert bench(tmp_path, monkeypatch, run_errors(), setting) == 1
    printed = capsys.readouterr()
    assert re.search(r"(?m)^static_phase_error_ps = 10$", printed.out)
    assert not re.search(r"(?m)^(band|kvco_low_ghz_per_v|bw_min_mhz)\s*=", printed.out)
    assert "# no trim over the seeds: ngspice exited" in printed.out and "# seed 1: no trim" not in printed.out
    assert "no filter, Rs or kept band" in printed.err and re.search(r"(?m)^cpu_min = ", printed.out)


def test_a_crash_still_prints_the_cpu_time(tmp_path, monkeypatch, capsys):
    errors = run_errors()
    errors["nominal"] = RuntimeError("unexpected")
    with pytest.raises(RuntimeError):
        bench(tmp_path, monkeypatch, errors)
    assert re.search(r"(?m)^cpu_min = ", capsys.readouterr().out)
