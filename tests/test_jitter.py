import math
from pathlib import Path

import numpy as np
import pytest

from pllbench import jitter, linear
from pllbench.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 266.6e-12


def edges_with_shifts(kicks, shifts, offsets=(0.0, 0.43, 0.81), cycles=60, period=PERIOD):
    """Crossing times of a few nodes of an oscillator whose edges move by shifts[k] after kicks[k]."""
    sets = []
    for offset in offsets:
        edges = (np.arange(cycles) + offset) * period + 1e-9
        moved = edges.copy()
        for kick, shift in zip(kicks, shifts):
            moved[edges > kick] += shift
        sets.append(moved)
    return sets


# edge shifts and sensitivity

def test_kick_shifts_recover_known_shifts_of_both_signs():
    kicks = 1e-9 + np.array([5.2, 11.7, 18.1, 26.4, 33.9]) * PERIOD
    shifts = np.array([0.52e-12, -0.31e-12, 1.4e-12, -0.9e-12, 0.07e-12])
    found, period, residual = jitter.kick_shifts(edges_with_shifts(kicks, shifts), kicks, PERIOD * 1.001,
                                                 PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-16


def test_kick_shifts_leave_out_the_settling_edges():
    kicks = 1e-9 + np.array([5.2, 11.7]) * PERIOD
    sets = edges_with_shifts(kicks, [1e-12, 2e-12])
    for edges in sets:
        settling = (edges > kicks[0]) & (edges < kicks[0] + 0.9 * PERIOD)
        edges[settling] += 5e-12
    found, _, _ = jitter.kick_shifts(sets, kicks, PERIOD, PERIOD)
    assert found == pytest.approx([1e-12, 2e-12], abs=1e-16)


def test_kick_shifts_refuse_a_missing_edge():
    kicks = 1e-9 + np.array([5.2, 11.7]) * PERIOD
    sets = edges_with_shifts(kicks, [1e-12, 2e-12])
    sets[1] = np.delete(sets[1], 30) + np.where(np.arange(sets[1].size - 1) >= 30, 0.5 * PERIOD, 0)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(sets, kicks, PERIOD, PERIOD)


def test_kick_shifts_refuse_kicks_without_edges_between():
    kicks = 1e-9 + np.array([5.2, 5.9]) * PERIOD
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges_with_shifts(kicks, [1e-12, 1e-12]), kicks, PERIOD, 0.69 * PERIOD)


def test_an_earlier_edge_is_a_positive_sensitivity():
    gamma = jitter.sensitivity([-0.5e-12, 0.25e-12], 5e-18, PERIOD)
    assert gamma[0] == pytest.approx(2 * math.pi * 0.5e-12 / PERIOD / 5e-18, rel=1e-12)
    assert gamma[1] == pytest.approx(-gamma[0] / 2, rel=1e-12)


def test_kick_phases_from_the_last_rising_edge():
    rising = np.arange(10) * PERIOD
    phases = jitter.kick_phases(rising, [2.25 * PERIOD, 5.9 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.9], abs=1e-12)
    with pytest.raises(MeasureError):
        jitter.kick_phases(rising + PERIOD, [0.5 * PERIOD], PERIOD)


def test_periodic_interpolation_wraps_round_the_cycle():
    values = jitter.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95])
    assert values == pytest.approx([1.5, 2.0, 1.75], abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_linearity_takes_the_worst_curve_in_either_order(order):
    reference = np.array([1.0, -2.0, 0.5])
    curves = [reference * 1.02, reference + np.array([0.0, 0.1, 0.0])]
    assert jitter.linearity_pct(reference, [curves[index] for index in order]) == pytest.approx(5.0, rel=1e-9)


# noise densities

def test_flicker_fit_recovers_white_and_flicker():
    frequencies = np.geomspace(1e3, 1e9, 25)
    white, flicker = jitter.flicker_fit(frequencies, 2e-24 + 3e-18 / frequencies)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


@pytest.mark.parametrize("bad", [-1e-24, math.nan])
def test_flicker_fit_refuses_a_negative_or_missing_density(bad):
    frequencies = np.geomspace(1e3, 1e9, 25)
    density = 2e-24 + 3e-18 / frequencies
    density[3] = bad
    with pytest.raises(MeasureError):
        jitter.flicker_fit(frequencies, density)


def test_white_noise_through_a_known_sensitivity():
    """Gamma/qmax = c0/2 + c1 cos(x): white noise gives S = (c0^2/4 + c1^2/2) i^2 / (2 pi f)^2, which is twice
    L(f) = Gamma_rms^2 i^2 / (2 qmax^2 (2 pi f)^2)."""
    x = np.arange(64) / 64 * 2 * math.pi
    c0, c1, white = 1e15, 3e15, 2e-24
    gamma = c0 / 2 + c1 * np.cos(x)
    density = jitter.device_phase_noise([1e6], gamma, np.full(64, white), np.zeros(64))
    rms2 = c0 ** 2 / 4 + c1 ** 2 / 2
    assert density[0] == pytest.approx(rms2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_upconverts_through_the_mean_of_the_sensitivity():
    """The 1/f^3 corner sits at the device's flicker corner times (Gamma_dc / Gamma_rms)^2."""
    x = np.arange(64) / 64 * 2 * math.pi
    gamma = 0.4e15 + 2e15 * np.cos(x)
    white, corner = 1e-24, 1e6
    frequencies = np.geomspace(1e2, 1e8, 601)
    both = jitter.device_phase_noise(frequencies, gamma, np.full(64, white), np.full(64, white * corner))
    alone = jitter.device_phase_noise(frequencies, gamma, np.full(64, white), np.zeros(64))
    expected = corner * 0.4 ** 2 / (0.4 ** 2 + 2 ** 2 / 2)
    found = frequencies[np.argmin(np.abs(both / alone - 2))]
    assert found == pytest.approx(expected, rel=0.03)
    antisymmetric = jitter.device_phase_noise([1e3], 2e15 * np.cos(x), np.zeros(64), np.full(64, 1e-18))
    assert antisymmetric[0] == pytest.approx(0, abs=1e-30)


def test_flat_phase_noise_integrates_to_its_known_jitter():
    """-100 dBc/Hz from 10 kHz to 156 MHz: S = 2e-10 rad^2/Hz, 0.1766 rad, 7.50 ps at 3.75 GHz."""
    frequencies = np.geomspace(1e3, 1e9, 61)
    density = np.full(frequencies.size, 2 * 10 ** (-100 / 10))
    assert jitter.integrated_jitter(frequencies, density) * 1e12 == pytest.approx(7.496, abs=0.002)


def test_falling_phase_noise_integrates_to_its_known_jitter():
    frequencies = np.geomspace(1e3, 1e9, 3001)
    density = 1e2 / frequencies ** 2
    expected = math.sqrt(1e2 * (1 / 10e3 - 1 / 156e6)) / (2 * math.pi * jitter.CARRIER_HZ)
    assert jitter.integrated_jitter(frequencies, density) == pytest.approx(expected, rel=1e-3)


def test_phase_noise_that_misses_part_of_the_band_fails():
    frequencies = np.geomspace(1e5, 1e9, 41)
    with pytest.raises(MeasureError):
        jitter.integrated_jitter(frequencies, np.full(41, 1e-10))
    with pytest.raises(MeasureError):
        jitter.integrated_jitter(np.geomspace(1e3, 1e9, 3), [1e-10, -1e-12, 1e-10])


def test_jitter_terms_add_in_power():
    assert jitter.rms_sum([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        jitter.rms_sum([3.0, math.nan])


def test_windowed_noise_scales_white_by_the_duty_and_flicker_by_its_square():
    frequencies = np.geomspace(1e3, 1e9, 25)
    off = np.full(25, 1e-26)
    on = off + 4e-24 + 1e-17 / frequencies
    found = jitter.windowed_noise(frequencies, off, on, 0.05)
    assert found == pytest.approx(1e-26 + 0.05 * 4e-24 + 0.0025 * 1e-17 / frequencies, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.windowed_noise(frequencies, off, on, 1.5)


# the modulator

def test_a_two_level_modulator_is_a_tone_of_known_power():
    """Moduli 11, 13, 11, 13 move the edge by 0 and -1 oscillator periods in turn: a square wave of +-pi/12 rad of
    reference phase about its mean, whose power is (pi/12)^2."""
    moduli = np.tile([11, 13], 1 << 16)
    frequencies, density = jitter.divider_phase_density(moduli)
    power = np.sum(density) * (frequencies[1] - frequencies[0])
    assert power == pytest.approx((math.pi / 12) ** 2, rel=0.02)
    assert frequencies[np.argmax(density)] == pytest.approx(jitter.REFERENCE_HZ / 2, rel=1e-3)


def test_a_short_or_broken_sequence_fails():
    with pytest.raises(MeasureError):
        jitter.divider_phase_density(np.full(100, 12))
    moduli = np.full(1 << 17, 12.0)
    moduli[5] = 12.5
    with pytest.raises(MeasureError):
        jitter.divider_phase_density(moduli)


# loop transfers

def test_transfers_pass_low_offsets_and_leave_high_ones_to_the_oscillator():
    loop = linear.Loop(icp=25e-6, kvco=2.6e9, ratio=12, r1=3.3e3, c1=50e-12, c2=2e-12)
    passed, error = jitter.transfers(loop, [1e3, 1e9])
    assert passed[0] == pytest.approx(1, abs=1e-3) and error[0] < 1e-6
    assert error[1] == pytest.approx(1, abs=1e-3) and passed[1] < 1e-4


# ngspice tables and netlists

# A noise plot in ngspice's ascii raw form with two points and known densities, written by hand
NOISE_RAW = """Title: a hand-written noise plot for the jitter tests
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise_r.xvco.rb_top	voltage-density
	3	onoise_r.xvco.rb_top_1overf	voltage-density
	4	onoise_n.xvco.nm1	voltage-density
	5	onoise_n.xvco.nm1_1overf	voltage-density
	6	onoise_spectrum	voltage-density
Values:
 0	1.0e3
	2.0e-3
	1.0e-6
	0.0
	3.0e-6
	2.9e-6
	4.0e-6

 1	1.0e6
	1.0e-3
	1.0e-6
	0.0
	1.0e-7
	2.0e-8
	1.1e-6

"""


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE_RAW)
    return path


def test_noise_groups_from_a_raw_file(noise_raw):
    frequency, groups, total = jitter.grouped_noise(noise_raw, (
        ("divider", jitter.re.compile(r"rb_")), ("rest", jitter.re.compile(r"."))), 2.0)
    assert frequency == pytest.approx([1e3, 1e6])
    gain = 4e-6 / 2e-3
    assert groups["divider"] == pytest.approx(np.array([1e-6, 1e-6]) ** 2 * (2.0 / gain) ** 2)
    assert groups["rest"] == pytest.approx(np.array([3e-6, 1e-7]) ** 2 * (2.0 / gain) ** 2)
    assert total == pytest.approx(np.array([4e-6, 1.1e-6]) ** 2 * (2.0 / gain) ** 2)


def test_noise_groups_referred_at_each_frequency(noise_raw):
    _, groups, _ = jitter.grouped_noise(noise_raw, (("all", jitter.re.compile(r"."),),), 1.0,
                                        at_input=True)
    gains = np.array([4e-6 / 2e-3, 1.1e-6 / 1e-3])
    assert groups["all"] == pytest.approx((np.array([[1e-6, 1e-6], [3e-6, 1e-7]]) ** 2).sum(axis=0) / gains ** 2)


def test_a_garbled_or_missing_raw_file_fails(tmp_path):
    text = NOISE_RAW
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:-20])
    with pytest.raises(MeasureError):
        jitter.read_raw(garbled)
    with pytest.raises(MeasureError):
        jitter.read_raw(tmp_path / "absent.raw")


def test_the_ring_devices_of_the_vco():
    devices = jitter.ring_devices((ROOT / "analog" / "vco.sp").read_text())
    assert sorted(devices) == sorted(f"N{kind}{stage}" for kind in ("p", "n", "tp", "tn") for stage in (1, 2, 3))
    assert devices["Np3"]["nodes"] == ("ring", "n2", "hp3", "vdd")
    assert devices["Ntn2"]["stage"] == 2


def test_a_vco_short_of_a_device_fails():
    text = (ROOT / "analog" / "vco.sp").read_text().replace("Ntn3 ", "* Ntn3 ")
    with pytest.raises(MeasureError):
        jitter.ring_devices(text)


# the kick deck

def test_each_kick_carries_its_charge_centred_on_its_time():
    schedule = [("n1", 1e-9), ("hp1", 1.5e-9), ("n1", 2e-9)]
    lines = jitter.kick_sources(schedule, 5e-18).strip().splitlines()
    assert [line.split()[2] for line in lines] == ["xoscillator.xvco.n1", "xoscillator.xvco.hp1"]
    numbers = np.array(lines[0].split("pwl(")[1].rstrip(")").split(), float).reshape(-1, 2)
    time, current = numbers[:, 0], numbers[:, 1]
    assert np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2 == pytest.approx(2 * 5e-18, rel=1e-6)
    first = (time > 0.9e-9) & (time < 1.1e-9)
    centre = np.sum(time[first] * current[first]) / np.sum(current[first])
    assert centre == pytest.approx(1e-9, abs=1e-15)
    assert lines[0].split()[1] == "0"


def test_kicks_leave_room_for_the_guard_and_cover_the_cycle():
    schedule = jitter.kick_schedule(PERIOD)
    times = np.array([time for _, time in schedule])
    assert len(schedule) == len(jitter.KICK_NODES) * jitter.KICKS_PER_NODE
    assert np.min(np.diff(times)) > (jitter.KICK_GUARD + 0.4) * PERIOD
    for node in jitter.KICK_NODES:
        phases = np.sort(np.mod(times[[index for index, (name, _) in enumerate(schedule) if name == node]] / PERIOD, 1))
        assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < 0.2


def test_a_ring_record_that_stopped_early_fails(tmp_path):
    names = ["time"] + [f"v({jitter.node_name(node)})" for node in jitter.RING_NODES]
    rows = np.column_stack([np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * len(jitter.RING_NODES))
    path = tmp_path / "kicks.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="")
    time, nodes = jitter.read_ring(path, 1e-9)
    assert set(nodes) == set(jitter.RING_NODES)
    with pytest.raises(jitter.SimulationError):
        jitter.read_ring(path, 2e-9)
