import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import spur
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

F = spur.REFERENCE_HZ
T = spur.REFERENCE_PERIOD
START = 2.5 * T
CYCLES = 4


def record(tones, slope=600.0, offset=0.35, cycles=CYCLES + 3, seed=7):
    """A control voltage on a ramp with tones {frequency: (amplitude, phase)}, sampled on an uneven grid that is
    dense around each reference edge, as an ngspice record is."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(5e-12, 40e-12, int(cycles * T / 20e-12) + 10))
    edges = np.concatenate([k * T + np.linspace(0, 100e-12, 40) for k in range(cycles + 1)])
    time = np.unique(np.concatenate(([0.0], coarse[coarse < cycles * T], edges[edges <= cycles * T])))
    value = offset + slope * time
    for frequency, (amplitude, phase) in tones.items():
        value = value + amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return time, value


# Tones and drift

def test_a_sine_on_a_ramp_gives_its_amplitude_back():
    time, value = record({F: (62.5e-6, 0.4)})
    found = spur.ripple(time, value, START, CYCLES)
    assert found["amplitudes"][0] == pytest.approx(62.5e-6, rel=0.01)
    assert found["slope"] == pytest.approx(600.0, rel=0.01)
    assert found["repeat"] < 0.005


def test_the_drift_keeps_its_sign():
    time, value = record({F: (50e-6, 0.0)}, slope=-2000.0)
    assert spur.drift(time, value, START, CYCLES) == pytest.approx(-2000.0, rel=0.01)


def test_a_steep_ramp_does_not_leak_into_the_fundamental():
    time, value = record({F: (10e-6, 1.0)}, slope=5e4)
    assert spur.ripple(time, value, START, CYCLES)["amplitudes"][0] == pytest.approx(10e-6, rel=0.01)


@pytest.mark.parametrize("frequency", [2 * F, 1.5 * F, 3 * F])
def test_a_tone_at_another_frequency_is_not_read_as_the_fundamental(frequency):
    time, value = record({frequency: (100e-6, 0.3)})
    assert spur.ripple(time, value, START, CYCLES)["amplitudes"][0] < 1e-6


def test_harmonics_are_read_apart():
    time, value = record({F: (40e-6, 0.2), 2 * F: (7e-6, 1.1), 3 * F: (17e-6, -0.5)})
    amplitudes = spur.ripple(time, value, START, CYCLES)["amplitudes"]
    assert amplitudes == pytest.approx([40e-6, 7e-6, 17e-6], rel=0.01)


@pytest.mark.parametrize("first, second", [(50e-6, 60e-6), (60e-6, 50e-6)])
def test_a_ripple_that_does_not_repeat_is_seen_either_way(first, second):
    time, value = record({F: (first, 0.0)})
    later = time >= START + CYCLES / 2 * T
    value[later] += (second - first) * np.sin(2 * math.pi * F * time[later])
    assert spur.ripple(time, value, START, CYCLES)["repeat"] == pytest.approx(10 / 60, rel=0.05)


# Sideband

def test_sideband_of_a_known_tone():
    # Kvco A / (2 f) = 2e9 * 62.5e-6 / 625e6 = 2e-4
    assert spur.sideband_dbc(62.5e-6, 2e9) == pytest.approx(-73.979, abs=0.01)


def test_the_sideband_at_a_harmonic_falls_with_its_frequency():
    assert spur.sideband_dbc(62.5e-6, 2e9, 2 * F) == pytest.approx(-73.979 - 6.021, abs=0.01)


@pytest.mark.parametrize("amplitude, kvco", [(0.0, 2e9), (-1e-6, 2e9), (math.nan, 2e9), (1e-6, 0.0),
                                             (1e-6, -2e9), (1e-6, math.inf)])
def test_a_sideband_that_cannot_be_read_fails(amplitude, kvco):
    with pytest.raises(MeasureError):
        spur.sideband_dbc(amplitude, kvco)


# Garbled and short records

def test_a_record_short_of_the_window_fails():
    time, value = record({F: (50e-6, 0.0)}, cycles=CYCLES + 2)
    with pytest.raises(MeasureError, match="does not span"):
        spur.ripple(time, value, START, CYCLES)


def test_a_record_that_starts_late_fails():
    time, value = record({F: (50e-6, 0.0)})
    keep = time > 3 * T
    with pytest.raises(MeasureError, match="does not span"):
        spur.ripple(time[keep], value[keep], START, CYCLES)


def test_a_value_that_is_not_a_number_fails():
    time, value = record({F: (50e-6, 0.0)})
    value[len(value) // 2] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        spur.ripple(time, value, START, CYCLES)


def test_time_that_runs_backwards_fails():
    time, value = record({F: (50e-6, 0.0)})
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasureError, match="does not increase"):
        spur.ripple(time, value, START, CYCLES)


@pytest.mark.parametrize("cycles", [1, 2.5, 0])
def test_a_window_that_is_not_whole_cycles_fails(cycles):
    time, value = record({F: (50e-6, 0.0)})
    with pytest.raises(MeasureError):
        spur.component(time, value, START, cycles)


def test_the_repeat_check_needs_an_even_window():
    time, value = record({F: (50e-6, 0.0)})
    with pytest.raises(MeasureError, match="even"):
        spur.repeat_error(time, value, START, 3, 0.0)


def test_a_flat_record_has_no_ripple_to_compare():
    time, value = record({})
    with pytest.raises(MeasureError, match="no ripple"):
        spur.ripple(time, value, START, CYCLES)


# Offset and net current

def test_the_zero_charge_offset_from_the_detector_terms():
    detector = {"detector_offset": 5.9e-12, "pump_mismatch": -0.02, "detector_overlap": 70e-12}
    assert spur.zero_charge_offset(detector) == pytest.approx(-5.9e-12 + 1.4e-12, abs=1e-16)


def test_missing_detector_terms_fail():
    with pytest.raises(MeasureError):
        spur.zero_charge_offset({"detector_offset": 5.9e-12, "pump_mismatch": 0.0})
    with pytest.raises(MeasureError):
        spur.zero_charge_offset({"detector_offset": "x", "pump_mismatch": 0.0, "detector_overlap": 7e-11})


@pytest.mark.parametrize("vctrl_slope, vc1_slope, expected", [(1000.0, 100.0, 7e-9), (100.0, 1000.0, 50.2e-9)])
def test_net_current_weighs_each_node_by_its_capacitor(vctrl_slope, vc1_slope, expected):
    assert spur.net_current(vctrl_slope, vc1_slope, 50e-12, 2e-12) == pytest.approx(expected, rel=1e-9)


def test_a_surplus_of_up_current_moves_the_feedback_edge_earlier():
    # 7.2 nA with 23 uA over the reference period is 1.0017 ps
    assert spur.corrected_offset(0.0, 7.2e-9, 23e-6) == pytest.approx(-7.2e-9 * T / 23e-6, rel=1e-9)
    assert spur.corrected_offset(-5e-12, -7.2e-9, 23e-6) == pytest.approx(-5e-12 + 1.0017e-12, abs=1e-16)


def test_a_correction_without_pump_current_fails():
    with pytest.raises(MeasureError):
        spur.corrected_offset(0.0, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        spur.net_current(math.nan, 0.0, 50e-12, 2e-12)


# Deck

SETTING = {"band": 7, "vlock": 0.3056, "kvco": 2.883e9, "trim": 7, "icp": 23e-6, "r1": 3300.0, "c1": 50e-12,
           "c2": 2e-12, "nodeset": "v(xbias.gate_n)=0.26",
           "detector": {"detector_offset": 5.9e-12, "pump_mismatch": 0.0, "detector_overlap": 69e-12}}


def corner(tmp_path):
    return SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path,
                           includes=lambda parents=None: ".include header.spice\n.include cells.spice\n")


def rises(deck, name):
    """Times at which the inverter after the named source rises, read back from its PWL."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    points = np.array(values).reshape(-1, 2)
    falling = np.nonzero((points[:-1, 1] > 0.35) & (points[1:, 1] < 0.35))[0]
    return (points[falling, 0] + points[falling + 1, 0]) / 2


def test_the_deck_puts_the_feedback_edge_at_the_offset(tmp_path):
    deck = spur.spur_deck(corner(tmp_path), SETTING, -4e-12, 20e-9, "spur.txt")
    reference, feedback = rises(deck, "ref"), rises(deck, "fb")
    assert reference.size == feedback.size >= 5
    assert np.diff(reference) == pytest.approx(T, rel=1e-6)
    assert feedback - reference == pytest.approx(np.full(reference.size, -4e-12), abs=1e-15)


def test_the_deck_holds_the_loads_of_the_control_voltage(tmp_path):
    deck = spur.spur_deck(corner(tmp_path), SETTING, 0.0, 20e-9, "spur.txt")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line[:1] == "x"}
    # DAC at code 28 (0.3056 V), both presets low
    assert lines["xdac"][4:12] == ["0", "vdd", "vdd", "vdd", "0", "0", "0", "0"]
    assert lines["xcomparator"][3:6] == ["ref", "vdd", "vctrl"]
    assert lines["xvco"][3:5] == ["0", "vctrl"] and lines["xvco"][6:10] == ["0", "vdd", "vdd", "vdd"]
    assert lines["xpump"][4] == "vdd" and lines["xpump"][9:13] == ["0", "vdd", "vdd", "vdd"]
    assert ".ic v(vctrl)=0.305600 v(vc1)=0.305600" in deck
    assert ".nodeset v(xbias.gate_n)=0.26" in deck


def test_a_lock_voltage_outside_the_dac_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.spur_deck(corner(tmp_path), dict(SETTING, vlock=0.9), 0.0, 20e-9, "spur.txt")


# Runs

def fake_ngspice(tmp_path, monkeypatch, end_fraction=1.0, columns=spur.WAVES):
    """Stand in for ngspice: writes a record of a locked run that ends at end_fraction of the stop time."""

    def run(deck, folder, name):
        stop = float(next(line.split()[2] for line in deck.splitlines() if line.startswith(".tran")))
        time = np.linspace(0, stop * end_fraction, 40000)
        phase = 2 * math.pi * F * (time - spur.START)
        pulse = lambda width: 0.7 * ((phase % (2 * math.pi)) < 2 * math.pi * F * width)
        waves = {"v(vctrl)": 0.3 + 50e-6 * np.sin(phase), "v(vc1)": 0.3 + 0 * time, "v(ref)": 0.7 * (np.sin(phase) > 0),
                 "v(fb)": 0.7 * (np.sin(phase) > 0), "v(up)": pulse(70e-12), "v(dn)": pulse(75e-12)}
        table = np.column_stack([time] + [waves[name] for name in columns[1:]])
        np.savetxt(Path(folder) / f"{name}.txt", table, header=" ".join(columns), comments="")
        return ""

    monkeypatch.setattr(spur.ngspice, "run", run)


def test_a_locked_record_gives_its_ripple(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    found = spur.run(corner(tmp_path), SETTING, 0.0, tmp_path, "spur")
    assert found["amplitudes"][0] == pytest.approx(50e-6, rel=0.01)
    assert found["pulses"] == pytest.approx([70e-12, 75e-12], rel=0.02)


def test_a_run_that_stopped_early_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, end_fraction=0.9)
    with pytest.raises(SimulationError, match="stopped"):
        spur.run(corner(tmp_path), SETTING, 0.0, tmp_path, "spur")


def test_a_record_without_a_column_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, columns=spur.WAVES[:-1])
    with pytest.raises(MeasureError, match="no column"):
        spur.run(corner(tmp_path), SETTING, 0.0, tmp_path, "spur")


def test_the_counted_run_takes_the_corrected_offset(tmp_path, monkeypatch):
    offsets = []

    def run(corner, setting, offset, folder, name, *args, **kwargs):
        offsets.append(offset)
        vctrl_slope = -600.0 if name == "spur_trial" else 0.0
        return {"slope": vctrl_slope, "vc1_slope": vctrl_slope, "amplitudes": [62.5e-6, 7e-6, 17e-6], "step": 20e-12,
                "repeat": 0.01, "pulses": [68e-12, 74e-12], "step": 20e-12}

    monkeypatch.setattr(spur, "run", run)
    figures, notes = spur.reference_spur(corner(tmp_path), dict(SETTING, kvco=2e9), tmp_path)
    assert offsets[0] == pytest.approx(-5.9e-12, abs=1e-16)
    assert offsets[1] == pytest.approx(-5.9e-12 + 600 * 52e-12 * T / 23e-6, abs=1e-16)
    assert figures["spur_dbc"] == pytest.approx(-73.979, abs=0.01)
    assert figures["spur_ripple_uv"] == pytest.approx(62.5)
    assert any("harmonic 3" in note for note in notes)


def test_a_ripple_that_does_not_repeat_fails_the_estimate(tmp_path, monkeypatch):
    monkeypatch.setattr(spur, "run", lambda *args, **kwargs: {
        "slope": 0.0, "vc1_slope": 0.0, "amplitudes": [62.5e-6], "repeat": 0.2, "pulses": [68e-12, 74e-12], "step": 20e-12})
    with pytest.raises(MeasureError, match="changed"):
        spur.reference_spur(corner(tmp_path), SETTING, tmp_path)


def stopping_ngspice(monkeypatch, reason, carries):
    """Stand in for ngspice that stops with reason unless the deck's step cap is in carries; returns the caps
    that it was given."""
    caps = []

    def run(deck, folder, name):
        cap = float(next(line.split()[4] for line in deck.splitlines() if line.startswith(".tran")))
        caps.append(cap)
        if cap not in carries:
            (Path(folder) / f"{name}.log").write_text(f"doAnalyses: {reason}\nrun simulation(s) aborted\n")
            raise SimulationError(f"ngspice exited with 1 on {name}.sp")
        return ""

    monkeypatch.setattr(spur.ngspice, "run", run)
    return caps


def test_a_time_step_stop_is_run_again_at_the_second_cap(tmp_path, monkeypatch):
    caps = stopping_ngspice(monkeypatch, "TRAN:  Timestep too small; time = 4.0e-10", carries=[spur.STEPS[1]])
    assert spur.simulate(corner(tmp_path), SETTING, 0.0, 20e-9, tmp_path, "spur") == spur.STEPS[1]
    assert caps == list(spur.STEPS)


def test_a_time_step_stop_at_the_second_cap_fails(tmp_path, monkeypatch):
    caps = stopping_ngspice(monkeypatch, "TRAN:  Timestep too small; time = 4.0e-10", carries=[])
    with pytest.raises(SimulationError):
        spur.simulate(corner(tmp_path), SETTING, 0.0, 20e-9, tmp_path, "spur")
    assert caps == list(spur.STEPS)


def test_any_other_stop_fails_at_once(tmp_path, monkeypatch):
    caps = stopping_ngspice(monkeypatch, "Error: singular matrix", carries=[spur.STEPS[1]])
    with pytest.raises(SimulationError):
        spur.simulate(corner(tmp_path), SETTING, 0.0, 20e-9, tmp_path, "spur")
    assert caps == [spur.STEPS[0]]


def test_a_missing_parameter_file_fails_the_run_by_hand(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spur.corners, "by_hand", lambda name, folder, **kwargs: corner(tmp_path))
    monkeypatch.setattr("sys.argv", ["spur", "--corner", "tt", "--folder", str(tmp_path),
                                     "--parameters", str(tmp_path / "missing.txt")])
    assert spur.main() == 1
    assert "missing" in capsys.readouterr().err


def test_a_missing_operating_point_is_run_again_with_a_shunt(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if ".option rshunt=1e10" not in deck:
            (Path(folder) / f"{name}.log").write_text(
                'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xbias.en_b"\n'
                "run simulation(s) aborted\n")
            raise SimulationError(f"ngspice exited with 1 on {name}.sp")
        return ""

    monkeypatch.setattr(spur.ngspice, "run", run)
    assert spur.simulate(corner(tmp_path), SETTING, 0.0, 20e-9, tmp_path, "spur") == spur.STEPS[0]
    assert len(decks) == 2


def test_a_shunted_deck_that_still_finds_no_start_fails(tmp_path, monkeypatch):
    caps = stopping_ngspice(monkeypatch, 'TRAN:  Timestep too small; initial timepoint: trouble with node "x"',
                            carries=[])
    with pytest.raises(SimulationError):
        spur.simulate(corner(tmp_path), SETTING, 0.0, 20e-9, tmp_path, "spur")
    assert caps == [spur.STEPS[0], spur.STEPS[0], spur.STEPS[1]]
