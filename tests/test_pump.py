import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import pump
from pllbench.measure import MeasureError
from pllbench.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = pump.REFERENCE_PERIOD
GAIN = 25e-6 / PERIOD


def saturating(phase, gain=GAIN, offset=0.0, knee=2.0e-9):
    """A characteristic that is linear to the knee and then flattens, as a pump does near a whole period."""
    shifted = np.asarray(phase, float) - offset
    beyond = np.sign(shifted) * (knee + 0.3 * (np.abs(shifted) - knee))
    return gain * np.where(np.abs(shifted) <= knee, shifted, beyond)


PHASES = np.array(pump.PHASES_PS, float) * 1e-12


def at(phase):
    return np.abs(PHASES - phase) < 1e-15


# Modulator

def test_moduli_match_the_rtl_in_icarus(tmp_path):
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ps/1fs
module bench;
  logic clk = 0, rst_n = 1;
  logic [4:0] modulus;
  logic signed [3:0] step;
  sigma_delta modulator (.clk(clk), .rst_n(rst_n), .ratio_integer(5'd12), .ratio_fraction(24'd0),
    .dither_en(1'b0), .seed1(24'h4b3a21), .seed2(24'h9e0c57), .seed3(24'h21f6d3), .modulus(modulus), .step(step));
  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;
    repeat (300) begin
      #5 clk = 1;
      #1 $display("modulus %0d", modulus);
      #4 clk = 0;
    end
    $finish;
  end
endmodule
""")
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed to check the port"
    compiled = subprocess.run(["iverilog", "-g2012", "-y", str(ROOT / "rtl"), "-Y", ".sv", "-o",
                               str(tmp_path / "bench.vvp"), str(bench), str(ROOT / "rtl" / "sigma_delta.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0 and "ERROR" not in ran.stdout, ran.stdout
    rtl = [int(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("modulus")]
    assert len(rtl) == 300
    assert list(pump.moduli(300)) == rtl


def test_moduli_follow_a_fraction():
    sequence = pump.moduli(4096, seeds=(0, 0, 0), integer=11, fraction=1 << 23)
    assert np.mean(sequence) == pytest.approx(11.5, abs=2e-3)
    assert sequence.min() >= 8 and sequence.max() <= 16


def test_moduli_are_silent_at_twelve_with_zero_seeds():
    assert set(pump.moduli(100, seeds=(0, 0, 0))) == {12}


def test_wander_is_the_running_sum_before_each_edge():
    assert list(pump.wander([11, 13, 12, 10, 14])) == [0, -1, 0, 0, -2]


def test_schedule_puts_each_point_at_its_nominal_mean():
    reference, feedback, firsts = pump.schedule(phases=(-1000, 0, 500), cycles=4, settle=2)
    error = feedback - reference
    for phase, first in zip((-1000, 0, 500), firsts):
        assert np.mean(error[first:first + 4]) == pytest.approx(phase * 1e-12, abs=1e-15)
    steps = np.diff(pump.wander(pump.moduli(reference.size))) * pump.VCO_PERIOD
    for first in firsts:
        assert np.allclose(np.diff(error[first:first + 4]), steps[first:first + 3], atol=1e-15)
    assert np.all(np.diff(reference) == pytest.approx(PERIOD))


def test_halves_run_from_zero_outwards():
    halves = pump.halves((-1500, 0, 3000, -20, 20))
    assert halves == {"negative": [-20, -1500], "positive": [0, 20, 3000]}


def test_a_clock_that_rises_before_its_pulse_ends_is_refused():
    with pytest.raises(MeasureError):
        pump.clock_source("fb", [1e-9, 2e-9], PERIOD / 2, 0.7, 10e-9)
    deck = pump.clock_source("fb", [1e-9, 4e-9], PERIOD / 2, 0.7, 10e-9)
    values = np.array(deck[deck.index("pwl(") + 4:deck.index(")")].split(), float).reshape(-1, 2)
    time, level = values[:, 0], values[:, 1]
    # the inverter's input falls through mid-supply at each rise of fb and comes back half a period later
    assert np.interp([1e-9, 4e-9], time, level) == pytest.approx([0.35, 0.35])
    assert np.interp([1.5e-9, 4.5e-9], time, level) == pytest.approx([0, 0])
    assert np.interp([1e-9 + PERIOD / 2, 3e-9], time, level) == pytest.approx([0.35, 0.7])


# Gain, offset, dead zone, linearity and sign

def test_fit_takes_the_slope_inside_the_span_only():
    gain, intercept = pump.fit_line(PHASES, saturating(PHASES, offset=7e-12))
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert intercept == pytest.approx(-GAIN * 7e-12, rel=1e-6)


def test_fit_refuses_a_negative_gain():
    with pytest.raises(MeasureError):
        pump.fit_line(PHASES, -saturating(PHASES))


def test_fit_refuses_too_few_points():
    with pytest.raises(MeasureError):
        pump.fit_line([-3e-9, 0.0, 3e-9], [-1e-6, 0.0, 1e-6])


@pytest.mark.parametrize("offset", [12e-12, -35e-12])
def test_offset_is_where_the_current_crosses_zero(offset):
    current = saturating(PHASES, offset=offset)
    assert pump.zero_crossing(PHASES, current) == pytest.approx(offset, abs=1e-15)
    assert pump.zero_crossing(PHASES[::-1], current[::-1]) == pytest.approx(offset, abs=1e-15)


def test_offset_refuses_two_crossings():
    current = saturating(PHASES)
    current[at(1.0e-9)] = -1e-6
    with pytest.raises(MeasureError):
        pump.zero_crossing(PHASES, current)


def test_offset_refuses_a_falling_crossing():
    with pytest.raises(MeasureError):
        pump.zero_crossing(PHASES, -saturating(PHASES))


def test_offset_ignores_a_wrong_sign_far_out():
    current = saturating(PHASES, offset=12e-12)
    current[at(3.0e-9)] *= -1
    assert pump.zero_crossing(PHASES, current) == pytest.approx(12e-12, abs=1e-15)


def test_a_linear_characteristic_has_no_dead_zone():
    current = saturating(PHASES)
    assert pump.dead_zone(PHASES, current, GAIN) == 0.0


def test_a_flat_middle_is_a_dead_zone():
    # no current for |phase| < 30 ps, then the line; the points at +-20 ps and 0 fall in it
    current = np.where(np.abs(PHASES) < 30e-12, 0.0, GAIN * (PHASES - np.sign(PHASES) * 30e-12))
    current[PHASES == 0] = 0.0
    current[at(20e-12)] = 1e-12
    current[at(-20e-12)] = -1e-12
    assert pump.dead_zone(PHASES, current, GAIN) == pytest.approx(40e-12, abs=1e-15)


@pytest.mark.parametrize("side", [1, -1])
def test_a_dead_zone_on_one_side_is_found_in_both_orders(side):
    current = saturating(PHASES)
    flat = (side * PHASES > 0) & (side * PHASES <= 50e-12)
    current[flat] = side * 1e-12
    order = np.arange(PHASES.size)[::side]
    assert pump.dead_zone(PHASES[order], current[order], GAIN) == pytest.approx(50e-12, abs=1e-15)


@pytest.mark.parametrize("where, bump", [(1.0e-9, 0.05), (-1.0e-9, -0.05), (0.5e-9, -0.08)])
def test_linearity_is_the_largest_departure_inside_the_span(where, bump):
    current = saturating(PHASES)
    current[at(where)] += bump * GAIN * pump.LINEAR_SPAN
    current[at(2.5e-9)] *= 0.2
    gain, intercept = GAIN, 0.0
    assert pump.linearity(PHASES, current, gain, intercept) == pytest.approx(100 * abs(bump), rel=1e-9)


def test_linearity_of_two_departures_takes_the_larger_in_both_orders():
    current = saturating(PHASES)
    current[at(1.0e-9)] += 0.03 * GAIN * pump.LINEAR_SPAN
    current[at(-0.5e-9)] -= 0.06 * GAIN * pump.LINEAR_SPAN
    assert pump.linearity(PHASES, current, GAIN, 0.0) == pytest.approx(6, rel=1e-9)
    assert pump.linearity(PHASES[::-1], current[::-1], GAIN, 0.0) == pytest.approx(6, rel=1e-9)


@pytest.mark.parametrize("flipped", [3.0e-9, -2.75e-9, 20e-12])
def test_a_point_with_the_wrong_sign_is_counted(flipped):
    current = saturating(PHASES)
    assert pump.wrong_signs(PHASES, current, 0.0) == 0
    current[at(flipped)] *= -1
    assert pump.wrong_signs(PHASES, current, 0.0) == 1


@pytest.mark.parametrize("offset", [-10e-12, 30e-12])
def test_signs_are_taken_from_the_offset(offset):
    current = saturating(PHASES, offset=offset)
    assert pump.wrong_signs(PHASES, current, offset) == 0
    assert pump.wrong_signs(PHASES, current, 0.0) == (1 if offset < 0 else 2)


@pytest.mark.parametrize("phase, current", [([0.0, 1e-9, np.nan], [0.0, 1.0, 2.0]), ([0.0, 1e-9], [0.0]),
                                            ([0.0, 0.0, 1e-9], [0.0, 1.0, 2.0]), ([0.0], [0.0])])
def test_garbled_points_are_refused(phase, current):
    with pytest.raises(MeasureError):
        pump.sorted_points(phase, current)


# Windows, pulses and averages

def pulses(errors, gain=GAIN, step=2e-12, start=1e-9, reset=60e-12, delay=0.0):
    """Reference and feedback edges, up and dn logic levels and the pump current of a tristate detector whose
    pulses start and end delay after the edges that cause them."""
    count = len(errors)
    reference = start + np.arange(count) * PERIOD
    feedback = reference + np.asarray(errors, float)
    time = np.arange(0, reference[-1] + 2 * PERIOD, step)
    up = np.zeros(time.size)
    down = np.zeros(time.size)
    for ref, fb in zip(reference + delay, feedback + delay):
        end = max(ref, fb) + reset
        up[(time >= ref) & (time < end)] = 1
        down[(time >= fb) & (time < end)] = 1
    current = gain * PERIOD * (up - down)
    return time, up, down, current, reference, feedback


def test_high_intervals_and_overlap_of_a_detector_give_its_reset():
    time, up, down, *_ = pulses([300e-12, -200e-12, 0.0])
    highs = pump.high_intervals(time, up, 0.5)
    lows = pump.high_intervals(time, down, 0.5)
    assert highs.shape == (3, 2)
    assert highs[0, 1] - highs[0, 0] == pytest.approx(360e-12, abs=2.1e-12)
    assert pump.overlap(highs, lows) == pytest.approx(3 * 60e-12, abs=6.1e-12)
    assert pump.union(highs, lows).shape == (3, 2)


def test_high_intervals_refuse_a_waveform_that_starts_and_ends_oddly():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        pump.high_intervals(time[::-1], np.ones(101), 0.5)


def test_quiet_instants_sit_late_in_long_gaps_and_in_the_middle_of_short_ones():
    busy = np.array([[0.0, 1.0e-9], [2.0e-9, 3.0e-9], [3.05e-9, 4.0e-9]])
    assert pump.quiet_instants(busy, 40e-12) == pytest.approx([1.96e-9, 3.025e-9], abs=1e-18)


@pytest.mark.parametrize("mean", [0.9e-9, -1.4e-9, 0.0])
def test_a_window_of_dithered_pulses_gives_their_mean_current(mean):
    dither = np.array([0.27, -0.53, 0.0, 0.53, -0.27, 0.27, -0.27, 0.0, 0.27, -0.27]) * 1e-9
    errors = mean + dither
    time, up, down, current, reference, feedback = pulses(errors)
    busy = pump.union(pump.high_intervals(time, up, 0.5), pump.high_intervals(time, down, 0.5))
    average, phase, (first, last) = pump.point_average(time, current, busy, reference, feedback, 3, 4)
    assert phase == pytest.approx(np.mean(errors[3:7]), abs=1e-15)
    assert first < min(reference[3], feedback[3]) and last < min(reference[7], feedback[7])
    assert average == pytest.approx(GAIN * phase, abs=GAIN * 2e-12)


@pytest.mark.parametrize("delay", [39e-12, 41e-12, 45e-12, 300e-12])
def test_a_detector_slower_than_the_guard_still_gives_whole_cycles(delay):
    # leads and lags in turn, so that a window a cycle early or a cycle short would change the mean
    errors = np.array([-0.3, 0.1, -0.05, 0.2, -0.15, 0.05, 0.4, -0.1, 0.3, -0.2]) * 1e-9
    time, up, down, current, reference, feedback = pulses(errors, delay=delay)
    busy = pump.union(pump.high_intervals(time, up, 0.5), pump.high_intervals(time, down, 0.5))
    average, phase, (first, last) = pump.point_average(time, current, busy, reference, feedback, 3, 4)
    assert phase == pytest.approx(np.mean(errors[3:7]), abs=1e-15)
    assert average == pytest.approx(GAIN * phase, abs=GAIN * 2e-12)
    # each bound lies in the gap after the last cycle's pulses and before the opening cycle's own pulse
    for bound, index in ((first, 3), (last, 7)):
        earlier = min(reference[index], feedback[index])
        assert max(reference[index - 1], feedback[index - 1]) + delay + 60e-12 < bound < earlier + delay


def test_a_window_that_runs_past_the_record_fails():
    time, up, down, current, reference, feedback = pulses([0.1e-9] * 5)
    busy = pump.union(pump.high_intervals(time, up, 0.5), pump.high_intervals(time, down, 0.5))
    with pytest.raises(MeasureError):
        pump.point_average(time, current, busy, reference, feedback, 2, 4)


def test_a_window_without_quiet_instants_fails():
    reference = np.arange(8) * PERIOD + 1e-9
    busy = np.array([[4.25e-9, 4.4e-9], [25e-9, 25.1e-9]])
    with pytest.raises(MeasureError, match="no quiet instant before cycle 1"):
        pump.point_average(np.linspace(0, 30e-9, 31), np.zeros(31), busy, reference, reference + 0.1e-9, 1, 4)


def test_a_closing_cycle_without_a_pulse_fails():
    # the pulses stop before the edge that closes the window, so no gap after the last measured pulse is known
    time, up, down, current, reference, feedback = pulses([0.1e-9] * 10)
    late = time > reference[7] - 1e-9
    up[late], down[late] = 0, 0
    busy = pump.union(pump.high_intervals(time, up, 0.5), pump.high_intervals(time, down, 0.5))
    with pytest.raises(MeasureError, match="no pulse between the first edges of cycles 7 and 8"):
        pump.point_average(time, current, busy, reference, feedback, 3, 4)


def test_a_cycle_without_a_pulse_fails():
    time, up, down, current, reference, feedback = pulses([0.1e-9] * 10, delay=45e-12)
    missing = (time > reference[7] - 1e-9) & (time < reference[7] + 1e-9)
    up[missing], down[missing] = 0, 0
    busy = pump.union(pump.high_intervals(time, up, 0.5), pump.high_intervals(time, down, 0.5))
    with pytest.raises(MeasureError, match="no pulse between the first edges of cycles 7 and 8"):
        pump.point_average(time, current, busy, reference, feedback, 3, 4)


@pytest.mark.parametrize("first, second", [(-8e-3, 5e-3), (5e-3, -8e-3)])
def test_departure_of_dump_is_the_larger_excursion_inside_the_windows(first, second):
    time = np.linspace(0, 10e-9, 1001)
    vctrl = np.full(time.size, 0.35)
    dump = vctrl.copy()
    dump[200] += first
    dump[700] += second
    dump[950] += 0.2
    windows = [(1e-9, 3e-9), (6e-9, 8e-9)]
    assert pump.largest_departure(time, dump, vctrl, windows) == pytest.approx(8e-3, abs=1e-12)


def test_departure_without_samples_in_the_windows_fails():
    with pytest.raises(MeasureError):
        pump.largest_departure([0, 1e-9], [0, 0], [0, 0], [(2e-9, 3e-9)])


def test_a_static_schedule_of_fewer_points_and_codes():
    segments = pump.static_schedule(points=(20 / 64, 44 / 64), codes=(6, 7, 9))
    assert [(side, round(point * 64), code) for side, point, code, _, _ in segments] == [
        ("up", 20, 6), ("up", 20, 7), ("up", 20, 9), ("up", 44, 9), ("up", 44, 7), ("up", 44, 6),
        ("dn", 20, 6), ("dn", 20, 7), ("dn", 20, 9), ("dn", 44, 9), ("dn", 44, 7), ("dn", 44, 6)]
    lengths = [length for *_, length in segments]
    assert lengths == [pump.GROUP_SEGMENT, pump.SEGMENT, pump.SEGMENT] * 4
    starts = [start for _, _, _, start, _ in segments]
    assert np.allclose(np.diff(starts), lengths[:-1])


@pytest.mark.parametrize("points, codes", [((), (8,)), ((0.5,), ()), ((0.5,), (8, 16))])
def test_static_currents_refuse_an_empty_or_wrong_choice(points, codes):
    corner = SimpleNamespace(name="nokit", vdd=0.7, folder=Path("unused"))
    with pytest.raises(MeasureError):
        pump.static_currents(corner, points=points, codes=codes)


def test_settled_mean_of_a_steady_current():
    time = np.linspace(0, 10e-9, 1001)
    assert pump.settled_mean(time, np.full(time.size, 25e-6), 10e-9) == pytest.approx(25e-6, rel=1e-12)


def test_settled_mean_refuses_a_drifting_current():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump.settled_mean(time, 25e-6 * (1 + 0.01 * time / 1e-9), 10e-9)


def test_settled_mean_refuses_a_record_that_ends_early():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError):
        pump.settled_mean(time, np.full(time.size, 25e-6), 10e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_mismatch_takes_the_larger_in_both_orders(swap):
    currents = {("up", 0.5, 0): 12.0, ("dn", 0.5, 0): 12.6, ("up", 0.5, 8): 25.0, ("dn", 0.5, 8): 24.5}
    if swap:
        currents = dict(reversed(list(currents.items())))
    assert pump.worst_mismatch(currents) == pytest.approx(200 * 0.6 / 24.6, rel=1e-12)


def test_worst_mismatch_refuses_a_missing_side():
    with pytest.raises(MeasureError):
        pump.worst_mismatch({("up", 0.5, 0): 12.0})


def test_mismatch_refuses_a_sign_slip():
    with pytest.raises(MeasureError):
        pump.mismatch_pct(12.0, -12.0)


# Summary

def points_of(phases, current, dump=None, overlap=60e-12):
    dump = dump or {}
    return [{"nominal": phase, "phase": phase, "current": value, "dump_mv": dump.get(round(phase * 1e12), 1.0),
             "overlap": overlap} for phase, value in zip(phases, current)]


@pytest.mark.parametrize("dump", [{1500: 4.0, -1500: 7.5}, {1500: 7.5, -1500: 4.0}])
def test_summary_of_a_known_characteristic(dump):
    figures = pump.summary(points_of(PHASES, saturating(PHASES, offset=5e-12), dump))
    assert figures["gain_ua_per_ns"] == pytest.approx(25 / (PERIOD * 1e9), rel=1e-9)
    assert figures["icp_effective_ua"] == pytest.approx(25, rel=1e-9)
    assert figures["kpd_ua_per_rad"] == pytest.approx(25 / (2 * math.pi), rel=1e-9)
    assert figures["offset_ps"] == pytest.approx(5, abs=1e-6)
    assert figures["dead_zone_ps"] == 0
    assert figures["linearity_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["wrong_sign_points"] == 0
    assert figures["reset_overlap_ps"] == pytest.approx(60, rel=1e-9)
    assert figures["dump_departure_mv"] == 7.5


def test_summary_needs_a_point_at_the_pulse_width():
    keep = np.abs(np.abs(PHASES) - pump.PULSE) > 1e-15
    with pytest.raises(MeasureError):
        pump.summary(points_of(PHASES[keep], saturating(PHASES[keep])))


# Records

def write_record(folder, rows):
    (folder / "run.txt").write_text("time i(vmeter)\n" + "".join(f"{time:.6e} {value}\n" for time, value in rows))
    return SimpleNamespace(folder=folder)


def test_a_record_that_reached_its_stop_is_read(tmp_path):
    corner = write_record(tmp_path, [(0, 1e-6), (5e-9, 2e-6), (10e-9, 3e-6)])
    waves = pump.record_of(corner, "run", ["time", "i(vmeter)"], 10e-9)
    assert waves["i(vmeter)"] == pytest.approx([1e-6, 2e-6, 3e-6])


def test_a_record_that_stopped_early_fails(tmp_path):
    corner = write_record(tmp_path, [(0, 1e-6), (5e-9, 2e-6), (9e-9, 3e-6)])
    with pytest.raises(SimulationError):
        pump.record_of(corner, "run", ["time", "i(vmeter)"], 10e-9)


def test_a_garbled_record_fails(tmp_path):
    corner = write_record(tmp_path, [(0, 1e-6), (5e-9, "x"), (10e-9, 3e-6)])
    with pytest.raises(MeasureError):
        pump.record_of(corner, "run", ["time", "i(vmeter)"], 10e-9)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump.record_of(SimpleNamespace(folder=tmp_path), "run", ["time", "i(vmeter)"], 10e-9)


# Start of the characteristic deck

def test_characteristic_runs_again_with_a_shunt_when_it_finds_no_operating_point(tmp_path, monkeypatch):
    from pllbench.corner import Corner
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise pump.SimulationError("ngspice printed 'doAnalyses: TRAN:  Timestep too small; initial timepoint: "
                                       "trouble with node xbias.en_b'")
        return ""

    monkeypatch.setattr(pump.ngspice, "run", run)
    monkeypatch.setattr(pump, "record_of", lambda *args: None)
    monkeypatch.setattr(pump, "analyse", lambda *args: [])
    corner = Corner(tmp_path / "h", tmp_path / "n", tmp_path, 0.665, 0, "ss")
    pump.characteristic(corner, phases=(0,), cycles=1)
    assert len(decks) == 2
    assert ".option rshunt=1e10" not in decks[0] and ".option rshunt=1e10" in decks[1]


def test_characteristic_keeps_any_other_failure(tmp_path, monkeypatch):
    from pllbench.corner import Corner

    def run(deck, folder, name):
        raise pump.SimulationError("ngspice printed 'Timestep too small; time = 3.2e-09'")

    monkeypatch.setattr(pump.ngspice, "run", run)
    corner = Corner(tmp_path / "h", tmp_path / "n", tmp_path, 0.665, 0, "ss")
    with pytest.raises(pump.SimulationError, match="time = 3.2e-09"):
        pump.characteristic(corner, phases=(0,), cycles=1)


@pytest.mark.parametrize("trim, pins", [(7, "0 vdd vdd vdd"), (8, "vdd 0 0 0"), (12, "vdd vdd 0 0")])
def test_characteristic_sets_the_trim_it_is_given_in_both_decks(tmp_path, monkeypatch, trim, pins):
    from pllbench.corner import Corner
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise pump.SimulationError("ngspice printed 'Transient op failed'")
        return ""

    monkeypatch.setattr(pump.ngspice, "run", run)
    monkeypatch.setattr(pump, "record_of", lambda *args: None)
    monkeypatch.setattr(pump, "analyse", lambda *args: [])
    corner = Corner(tmp_path / "h", tmp_path / "n", tmp_path, 0.665, 0, "ss")
    pump.characteristic(corner, phases=(0,), cycles=1, trim=trim)
    assert len(decks) == 2
    assert all(f"xpump vdd 0 vdd vdd up upb dn dnb {pins} iref_pump" in deck for deck in decks)


# Dead zone at static offsets

OFFSETS = np.array(pump.DEAD_ZONE_OFFSETS_PS, float) * 1e-12


def with_dead_zone(phase, width, centre=0.0, gain=GAIN):
    """A characteristic that passes no current within width/2 of centre and has the gain outside."""
    shifted = np.asarray(phase, float) - centre
    return gain * np.sign(shifted) * np.maximum(np.abs(shifted) - width / 2, 0)


def test_offset_schedule_holds_every_feedback_edge_at_its_offset():
    reference, feedback, firsts = pump.offset_schedule((-20, 0, 40), cycles=3, settle=2)
    error = feedback - reference
    assert firsts == [3, 7, 11]
    assert reference.size == 2 + 3 * 4 + pump.TAIL_CYCLES
    assert np.all(np.diff(reference) == pytest.approx(PERIOD))
    for offset, first in zip((-20e-12, 0.0, 40e-12), firsts):
        assert error[first - 1:first + 3] == pytest.approx([offset] * 4, abs=1e-18)
    assert error[:2] == pytest.approx([-20e-12] * 2, abs=1e-18)
    assert error[-pump.TAIL_CYCLES:] == pytest.approx([40e-12] * pump.TAIL_CYCLES, abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_a_60_ps_dead_zone_reads_60_ps(order):
    current = with_dead_zone(OFFSETS, 60e-12)
    assert pump.static_dead_zone(OFFSETS[::order], current[::order], GAIN) == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("centre", [-15e-12, 7e-12, 15e-12])
def test_a_dead_zone_off_centre_reads_its_width(centre):
    current = with_dead_zone(OFFSETS, 60e-12, centre)
    assert pump.static_dead_zone(OFFSETS, current, GAIN) == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("offset, slope", [(0.0, 1.0), (-5.5e-12, 1.1), (12e-12, 0.8)])
def test_a_line_through_zero_has_no_dead_zone(offset, slope):
    current = slope * GAIN * (OFFSETS - offset)
    assert pump.static_dead_zone(OFFSETS, current, GAIN) == 0.0


@pytest.mark.parametrize("width, expected", [(4e-12, 0.0), (5e-12, 0.0), (6e-12, 6e-12), (25e-12, 25e-12),
                                             (100e-12, 100e-12)])
def test_a_dead_zone_reads_0_up_to_the_spacing_at_zero_and_its_width_above(width, expected):
    current = with_dead_zone(OFFSETS, width)
    assert pump.static_dead_zone(OFFSETS, current, GAIN) == pytest.approx(expected, abs=1e-15)


def test_a_noisy_dead_zone_reads_within_a_picosecond():
    noise = GAIN * 0.3e-12 * np.array([1, -1, 0.5, -0.5, 1, -1, 0.3, 1, -0.7, 0.2, -1])
    current = with_dead_zone(OFFSETS, 60e-12) + noise
    assert pump.static_dead_zone(OFFSETS, current, GAIN) == pytest.approx(60e-12, abs=1e-12)


def test_a_soft_dead_zone_reads_the_phase_its_branches_lose():
    # a quarter of the gain within +-20 ps loses 30 of those 40 ps
    current = np.where(np.abs(OFFSETS) <= 20e-12, 0.25 * GAIN * OFFSETS,
                       GAIN * (OFFSETS - np.sign(OFFSETS) * 15e-12))
    assert pump.static_dead_zone(OFFSETS, current, GAIN) == pytest.approx(30e-12, abs=1e-15)


def test_a_dead_zone_is_read_against_the_gain_given():
    current = with_dead_zone(OFFSETS, 60e-12)
    assert pump.static_dead_zone(OFFSETS, current, 2 * GAIN) != pytest.approx(60e-12, abs=5e-12)


@pytest.mark.parametrize("curve", ["above", "below", "falling", "zigzag", "wide", "few"])
def test_a_curve_without_one_rise_through_zero_fails(curve):
    phase, current = OFFSETS, GAIN * OFFSETS
    if curve == "above":
        current = current - current.min() + 1e-9
    elif curve == "below":
        current = current - current.max() - 1e-9
    elif curve == "falling":
        current = -current
    elif curve == "zigzag":
        current = current.copy()
        current[OFFSETS == 10e-12] = -GAIN * 10e-12
    elif curve == "wide":
        current = with_dead_zone(OFFSETS, 130e-12)
    elif curve == "few":
        phase, current = OFFSETS[4:8], current[4:8]
    with pytest.raises(MeasureError):
        pump.static_dead_zone(phase, current, GAIN)


@pytest.mark.parametrize("gain", [0.0, -GAIN, math.nan])
def test_a_dead_zone_needs_a_positive_gain(gain):
    with pytest.raises(MeasureError):
        pump.static_dead_zone(OFFSETS, GAIN * OFFSETS, gain)


def offset_points_of(current, phase=None, spread=0.0):
    """Points as offset_points gives them, each with three cycles whose charges spread by the given charge."""
    phase = OFFSETS if phase is None else phase
    return [{"offset": offset, "phase": measured, "charges": [value * PERIOD, value * PERIOD + spread,
                                                              value * PERIOD - spread / 2]}
            for offset, measured, value in zip(OFFSETS, phase, current)]


def test_dead_zone_of_points_reads_60_ps():
    points = offset_points_of(with_dead_zone(OFFSETS, 60e-12), spread=0.9 * GAIN * PERIOD * 0.5e-12)
    assert pump.dead_zone_of(points[::-1], GAIN) == pytest.approx(60e-12, abs=2e-13)


@pytest.mark.parametrize("garble", ["missing", "repeated", "moved", "unsettled", "one_cycle", "nan"])
def test_dead_zone_of_garbled_points_fails(garble):
    points = offset_points_of(with_dead_zone(OFFSETS, 60e-12))
    if garble == "missing":
        del points[3]
    elif garble == "repeated":
        points[3] = dict(points[4])
    elif garble == "moved":
        points[6]["phase"] += 1.5e-12
    elif garble == "unsettled":
        points[8]["charges"][2] += 1.1 * GAIN * PERIOD * 1e-12
    elif garble == "one_cycle":
        points[2]["charges"] = points[2]["charges"][:1]
    elif garble == "nan":
        points[5]["charges"][1] = math.nan
    with pytest.raises(MeasureError):
        pump.dead_zone_of(points, GAIN)


def switched_waves(offsets, cycles, reset, dead, current=GAIN * PERIOD, step=1e-12, vdd=0.7):
    """Record of a tristate detector on the static schedule, whose pump passes a pulse only once it has lasted
    dead. Its characteristic has a dead zone of 2 (dead - reset)."""
    reference, feedback, firsts = pump.offset_schedule(offsets, cycles)
    # samples half a step off the whole picoseconds, so that every edge crosses and integrates exactly
    time = (np.arange(round((reference[-1] + PERIOD) / step)) + 0.5) * step
    levels = {name: np.zeros(time.size) for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vmeter)")}
    for ref, fb in zip(reference, feedback):
        end = max(ref, fb) + reset
        levels["v(ref)"][(time >= ref) & (time < ref + PERIOD / 2)] = vdd
        levels["v(fb)"][(time >= fb) & (time < fb + PERIOD / 2)] = vdd
        levels["v(up)"][(time >= ref) & (time < end)] = vdd
        levels["v(dn)"][(time >= fb) & (time < end)] = vdd
        levels["i(vmeter)"][(time >= ref + dead) & (time < end)] += current
        levels["i(vmeter)"][(time >= fb + dead) & (time < end)] -= current
    return {"time": time, **levels}, firsts


@pytest.mark.parametrize("dead, width", [(10e-12, 0.0), (40e-12, 60e-12)])
def test_a_switched_pump_reads_its_dead_zone_from_its_record(dead, width):
    waves, firsts = switched_waves(pump.DEAD_ZONE_OFFSETS_PS, 3, reset=10e-12, dead=dead)
    points = pump.offset_points(waves, 0.7, firsts, 3, pump.DEAD_ZONE_OFFSETS_PS)
    for point in points:
        assert point["phase"] == pytest.approx(point["offset"], abs=1e-15)
    assert pump.dead_zone_of(points, GAIN) == pytest.approx(width, abs=1e-15)


def test_a_garbled_dead_zone_record_fails(tmp_path, monkeypatch):
    from pllbench.corner import Corner

    def run(deck, folder, name):
        rows = "".join(f"{index * 1e-10:.6e} 0 0 0 0 {'x' if index == 50 else 0} 0.35 0.35\n" for index in range(2000))
        (folder / f"{name}.txt").write_text(" ".join(pump.CHARACTERISTIC) + "\n" + rows)
        return ""

    monkeypatch.setattr(pump.ngspice, "run", run)
    corner = Corner(tmp_path / "h", tmp_path / "n", tmp_path, 0.7, 25, "tt")
    with pytest.raises(MeasureError):
        pump.offset_charges(corner)
