import math

import numpy as np
import pytest

from pllbench import loop
from pllbench.measure import MeasureError


def test_lock_voltage_on_a_straight_tuning_curve():
    controls = np.linspace(0.2, 0.5, 7)
    frequencies = 3.75e9 + 2.6e9 * (controls - 0.33)
    vlock, slope = loop.lock_voltage(controls, frequencies, 3.75e9)
    assert vlock == pytest.approx(0.33, abs=1e-9)
    assert slope == pytest.approx(2.6e9, rel=1e-9)


def test_lock_voltage_takes_the_local_slope_of_a_bent_curve():
    controls = np.array([0.2, 0.3, 0.4, 0.5])
    frequencies = np.array([3.0e9, 3.5e9, 4.0e9, 4.2e9])
    vlock, slope = loop.lock_voltage(controls, frequencies, 3.75e9)
    assert vlock == pytest.approx(0.35, abs=1e-9)
    assert slope == pytest.approx(5e9, rel=1e-9)
    vlock, slope = loop.lock_voltage(controls, frequencies, 4.1e9)
    assert vlock == pytest.approx(0.45, abs=1e-9)
    assert slope == pytest.approx(2e9, rel=1e-9)


def test_lock_voltage_skips_points_where_the_ring_stopped():
    controls = np.linspace(0.2, 0.5, 4)
    frequencies = np.array([math.nan, 3.5e9, 4.0e9, 4.5e9])
    vlock, _ = loop.lock_voltage(controls, frequencies, 3.75e9)
    assert vlock == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("frequencies", [[3.0e9, 3.2e9, 3.4e9, 3.6e9], [3.9e9, 4.0e9, 4.1e9, 4.2e9],
                                         [3.0e9, 4.0e9, 3.8e9, 4.2e9], [math.nan, math.nan, math.nan, 4.0e9]])
def test_lock_voltage_refuses_a_band_that_can_not_lock(frequencies):
    with pytest.raises(MeasureError):
        loop.lock_voltage(np.linspace(0.2, 0.5, 4), np.array(frequencies), 3.75e9)


def test_lock_voltage_falls_with_a_decreasing_tuning_law_refused():
    controls = np.linspace(0.2, 0.5, 4)
    with pytest.raises(MeasureError):
        loop.lock_voltage(controls, np.array([4.5e9, 4.0e9, 3.5e9, 3.0e9]), 3.75e9)


def test_preset_code_follows_the_temperature_register():
    assert [loop.preset_code(temp) for temp in (0, 25, 27.4, 27.6, 60, 85, 110)] == [29, 29, 29, 31, 33, 35, 35]


def test_bits_are_most_significant_first():
    assert loop.bits(12, 5) == [0, 1, 1, 0, 0]
    assert loop.bits(32, 6) == [1, 0, 0, 0, 0, 0]


def test_moduli_read_the_program_pins_mid_cycle():
    period = loop.REFERENCE_PERIOD
    time = np.linspace(0, 10 * period, 10001)
    words = [12, 9, 16, 13, 11, 12, 10, 14, 15, 12]
    index = np.minimum((time // period).astype(int), 9)
    waves = {"time": time}
    for name, weight in (("v(p4)", 16), ("v(p3)", 8), ("v(p2)", 4), ("v(p1)", 2), ("v(p0)", 1)):
        waves[name] = np.array([0.7 if words[k] & weight else 0.0 for k in index])
    edges = np.arange(10) * period + 1e-12
    seen = loop.moduli(waves, edges, 0.7, -1)
    assert list(seen) == words[:9]
    assert loop.moduli(waves, edges, 0.7, 4.5 * period).min() == 10


def test_choose_band_keeps_the_nearer_neighbour(monkeypatch):
    table = {band: 3.2e9 * 1.06 ** band for band in range(16)}
    monkeypatch.setattr(loop, "oscillator_frequency", lambda corner, band, vctrl, folder: table[band])

    class Corner:
        temp, vdd = 25, 0.7

    band, seen = loop.choose_band(Corner(), None)
    assert band == min(range(16), key=lambda b: abs(table[b] - 3.75e9))
    assert len(seen) <= 5


def test_choose_band_refuses_a_bank_that_never_runs(monkeypatch):
    monkeypatch.setattr(loop, "oscillator_frequency", lambda corner, band, vctrl, folder: math.nan)

    class Corner:
        temp, vdd = 25, 0.7

    with pytest.raises(MeasureError):
        loop.choose_band(Corner(), None)


class Hand:
    header, netlist = "header.spice", "cells.spice"


def test_bias_state_reads_the_bias_nodes_of_an_operating_point(monkeypatch):
    log = "Node  Voltage\n----  -------\nvdd  0.7\nxbias.gate_n  0.261118\nxbias.mirror  2.6e-01\nibias_vco  0.29\n"
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, name: log)
    assert loop.bias_state(Hand(), None) == {"gate_n": 0.261118, "mirror": 0.26}


def test_bias_state_refuses_a_log_without_bias_nodes(monkeypatch):
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, name: "vdd 0.7\n")
    with pytest.raises(loop.SimulationError):
        loop.bias_state(Hand(), None)
