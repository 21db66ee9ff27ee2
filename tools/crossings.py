#!/usr/bin/env python3
"""Each block's shortest run at the crossings of process, temperature, supply and passives, outside CI."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import blocks, corner as corners, linear, measure, ngspice, oscillator, pump  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

BUILD = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.md"
DIVIDER_DECK = ROOT / "benches" / "blocks" / "divider.sp"
PARALLEL = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float = None
    vdd: float = None
    params: dict = field(default_factory=dict)
    about: str = ""


CROSSINGS = [
    Crossing("ss_cold", "ss", temp=0.0, about="slow and cold"),
    Crossing("ff_hot_low_supply", "ff", temp=110.0, vdd=0.665, about="fast and hot at low supply"),
    Crossing("ss_passives_low", "ss", params={"rspread": 0.8, "cspread": 0.8},
             about="slow transistors, passives 0.8 times nominal"),
    Crossing("ff_passives_high", "ff", params={"rspread": 1.2, "cspread": 1.2},
             about="fast transistors, passives 1.2 times nominal"),
    # the two kinds of crossing at once: the ring runs fastest and slowest here
    Crossing("ss_cold_passives_low", "ss", temp=0.0, params={"rspread": 0.8, "cspread": 0.8},
             about="slow and cold, passives 0.8 times nominal"),
    Crossing("ff_hot_passives_high", "ff", temp=110.0, vdd=0.665, params={"rspread": 1.2, "cspread": 1.2},
             about="fast and hot at low supply, passives 1.2 times nominal"),
]
BLOCKS = ["bias", "vdac", "comparator", "pump", "filter", "oscillator", "divider"]

# Loop filter as drawn, before the spread
FILTER_NOMINAL = {"r1": 3.3e3, "c1": 50e-12, "c2": 2e-12}
FILTER_TOLERANCE = 0.01

# Budgets of the architecture, printed beside the rows
BIAS_WAKE_BUDGET = 100e-9
BIAS_COLD_BUDGET = 200e-9
PRESET_BUDGET = 100e-9
OFFSET_WALK_CODES = 3
TRIM_STEP_BUDGET_PCT = 5
FINE_RANGE_BUDGET_PCT = 18
KVCO_SPREAD_BUDGET_PCT = 6



def spec_limit(name, bound, limits=ROOT / "signoff" / "fabric_pll.limits.toml"):
    """One bound of a row of the specification, from the locked limits."""
    import tomllib

    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    if name not in rows or bound not in rows[name]:
        raise SystemExit(f"the locked limits give no {bound} for {name}")
    return float(rows[name][bound])


RANGE_LOW_MAX = spec_limit("range_low", "max") * 1e9
RANGE_HIGH_MIN = spec_limit("range_high", "min") * 1e9
OVERLAP_MIN_PCT = spec_limit("band_overlap", "min")

# What the blocks bench accepts of the characteristic against the static current
DETECTOR_GAIN = (0.5, 2.0)

# Detector and pump near zero
NEAR_ZERO_PS = (-100, -20, 0, 20, 100)
NEAR_ZERO_SPAN = 0.12e-9
NEAR_ZERO_CYCLES = 2

# Divider: warm-up, then the modulator's extremes both ways, the search and trim ratios, and the extension
DIVIDER_WARMUP = (12, 12, 12, 12)
DIVIDER_WORDS = (16, 8, 16, 12, 8, 9, 15, 10, 14, 11, 13, 12, 6, 7, 31, 24, 16)
DIVIDER_WORD_DELAY = 0.1e-9
DIVIDER_TOLERANCE = 0.25


class CrossingError(Exception):
    """A crossing run that gave no usable figure."""


# Corner

def crossing_corner(crossing, folder):
    return corners.by_hand(crossing.process, folder, temp=crossing.temp, vdd=crossing.vdd,
                           params=crossing.params or None)


def settings(crossing):
    """Process, temperature, supply and passives of a crossing, from the corner it starts from."""
    sys.path.insert(0, str(ROOT / "tools"))
    import spice_header

    entry = corners.overridden(spice_header.corner(crossing.process), crossing.params)
    return {"process": crossing.process,
            "temp": entry["temp"] if crossing.temp is None else crossing.temp,
            "vdd": entry["vdd"] if crossing.vdd is None else crossing.vdd,
            **{key: entry["params"][key] for key in corners.OVERRIDES}}


def command(crossing, block):
    return f"python3 tools/crossings.py --crossing {crossing.name} --block {block}"


# Results

class Result:
    """Figures and judgements of one block at one crossing."""

    def __init__(self):
        self.figures, self.checks, self.notes = {}, [], []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise CrossingError(f"{name} is not a number ({value})")
        self.figures[name] = value

    def check(self, name, met, kind, value, limit):
        """kind: 'row' for a row of the specification, 'works' for the block's function, 'budget' for a budget."""
        self.checks.append({"name": name, "met": bool(met), "kind": kind, "value": value, "limit": limit})


def judge(value, minimum=None, maximum=None):
    value = float(value)
    if not math.isfinite(value):
        return False
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


# Blocks

def run_filter(corner, result):
    r1, c1, c2 = blocks.measure_filter(corner)
    rspread, cspread = blocks.corner_spread(corner)
    expected = {"r1": FILTER_NOMINAL["r1"] * rspread, "c1": FILTER_NOMINAL["c1"] * cspread,
                "c2": FILTER_NOMINAL["c2"] * cspread}
    result.figure("r1_kohm", r1 / 1e3)
    result.figure("c1_pf", c1 * 1e12)
    result.figure("c2_pf", c2 * 1e12)
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2)):
        error = value / expected[name] - 1
        result.check(f"{name} against the drawn value times the spread", abs(error) <= FILTER_TOLERANCE, "works",
                     f"{error * 100:+.2f}%", f"within {FILTER_TOLERANCE:.0%}")


def dac_taps(table, slot=blocks.LEVEL_SLOT):
    """Code levels, the mean of vlo and vhi and how far each moves over the codes (V), read as the blocks bench
    reads them. The blocks bench refuses a threshold that moves by more than 0.1%, and here that is reported as a
    check, so that the preset and the comparator still run on the mean thresholds."""
    time = np.asarray(table["time"], float)
    instants = (np.arange(64) + 0.95) * slot
    if time.size < 2 or time[-1] < instants[-1]:
        raise MeasureError("the DAC record ends before the last code")
    levels = measure.sample_at(time, table["v(vref)"], instants)
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the DAC levels do not rise with the code")
    taps = {"levels": levels, "power": measure.sample_at(time, table["power"], instants)}
    for name in ("vlo", "vhi"):
        wave = measure.sample_at(time, table[f"v({name})"], instants)
        taps[name], taps[f"{name}_moves"] = float(np.mean(wave)), float(np.ptp(wave))
        taps[f"{name}_limit"] = 1e-3 * float(np.max(np.abs(wave)))
    return taps


def dac_static(corner):
    deck, stop = blocks.dac_static_deck(corner)
    ngspice.run(deck, corner.folder, "dac_levels")
    return dac_taps(blocks.read_waves(corner, "dac_levels", ["v(vref)", "v(vlo)", "v(vhi)", "power"], stop))


def run_vdac(corner, result):
    dac = dac_static(corner)
    ideal = np.arange(64) / 64 * corner.vdd
    result.figure("dac_inl_mv", np.max(np.abs(dac["levels"] - ideal)) * 1e3)
    result.figure("vlo_err_mv", (dac["vlo"] - 20 / 64 * corner.vdd) * 1e3)
    result.figure("vhi_err_mv", (dac["vhi"] - 44 / 64 * corner.vdd) * 1e3)
    result.figure("dac_power_max_uw", np.max(dac["power"]) * 1e6)
    result.check("levels rise with the code", True, "works", "yes", "yes")
    for name in ("vlo", "vhi"):
        result.figure(f"{name}_moves_mv", dac[f"{name}_moves"] * 1e3)
        result.check(f"{name} steady over the codes, as the blocks bench demands",
                     dac[f"{name}_moves"] <= dac[f"{name}_limit"], "row", f"{dac[f'{name}_moves'] * 1e3:.3f} mV",
                     f"at most 0.1% ({dac[f'{name}_limit'] * 1e3:.3f} mV)")

    ngspice.run(blocks.dac_preset_deck(corner), corner.folder, "dac_preset")
    starts, stop = blocks.preset_events()
    waves = blocks.read_waves(corner, "preset", ["v(vctrl)", "v(vc1)"], stop)
    steps = blocks.preset_figures(waves["time"], waves["v(vctrl)"], waves["v(vc1)"], corner.vdd, starts,
                                  blocks.PRESET_STEPS, blocks.PRESET_WINDOW)
    preset = max(step["settle"] for step in steps)
    result.figure("preset_ns", preset * 1e9)
    result.check("every preset within VDD/128 in 150 ns", True, "works", "yes", "yes")
    result.check("preset", preset <= PRESET_BUDGET, "budget", f"{preset * 1e9:.1f} ns",
                 f"at most {PRESET_BUDGET * 1e9:.0f} ns")


def run_comparator(corner, result):
    dac = dac_static(corner)
    offsets, wrong, judged, delay = blocks.measure_comparator(corner, dac)
    for output, offset in offsets.items():
        result.figure(f"offset_{output}_mv", offset * 1e3)
    result.figure("comparator_wrong", wrong)
    result.figure("comparator_judged", judged)
    result.figure("comparator_delay_ps", delay * 1e12)
    result.check("decisions 5 mV or more from a threshold", wrong == 0 and judged > 0, "row",
                 f"{wrong} wrong of {judged}", "0 wrong")
    worst = max(abs(value) for value in offsets.values())
    step = corner.vdd / 64
    result.check("offset", worst <= OFFSET_WALK_CODES * step, "budget", f"{worst * 1e3:.2f} mV",
                 f"at most {OFFSET_WALK_CODES} codes ({OFFSET_WALK_CODES * step * 1e3:.1f} mV)")


def run_bias(corner, result):
    bias = blocks.measure_bias(corner)
    for name, figures in bias["wake"].items():
        result.figure(f"{name}_ua", figures["final"] * 1e6)
    wake = max(figures["ready"] for figures in bias["wake"].values())
    cold = max(figures["ready"] for figures in bias["power_up"].values())
    result.figure("bias_ready_wake_ns", wake * 1e9)
    result.figure("bias_ready_cold_ns", cold * 1e9)
    result.check("starts from power-up and from standby, every output settles", True, "works", "yes", "yes")
    result.check("ready after wake", wake <= BIAS_WAKE_BUDGET, "budget", f"{wake * 1e9:.1f} ns",
                 f"at most {BIAS_WAKE_BUDGET * 1e9:.0f} ns")
    result.check("ready after power-up", cold <= BIAS_COLD_BUDGET, "budget", f"{cold * 1e9:.1f} ns",
                 f"at most {BIAS_COLD_BUDGET * 1e9:.0f} ns")


def trim_steps_pct(means):
    """Each code's current over the one below it, in percent from the trim's step of 1.1."""
    means = np.asarray(means, float)
    if means.shape != (16,) or not np.all(np.isfinite(means)) or np.any(means <= 0):
        raise MeasureError("the trim steps need 16 positive currents")
    return (means[1:] / means[:-1] / linear.TRIM_STEP - 1) * 100


def near_zero(points):
    """Effective current, offset, dead zone, wrong signs and reset overlap of a characteristic near zero."""
    phase = np.array([point["phase"] for point in points])
    current = np.array([point["current"] for point in points])
    gain, _ = pump.fit_line(phase, current, NEAR_ZERO_SPAN)
    offset = pump.zero_crossing(phase, current, NEAR_ZERO_SPAN)
    return {"icp_effective_ua": gain * pump.REFERENCE_PERIOD * 1e6, "offset_ps": offset * 1e12,
            "dead_zone_ps": pump.dead_zone(phase, current, gain, NEAR_ZERO_SPAN) * 1e12,
            "wrong_sign_points": pump.wrong_signs(phase, current, offset),
            "reset_overlap_ps": 1e12 * float(np.mean([point["overlap"] for point in points]))}


AID_RSHUNT = 1e10


def operating_point_failed(error):
    """Whether a failed run stopped on its operating point, from the log that the error names."""
    found = re.search(r"see (\S+\.log)$", str(error))
    if not found or not Path(found.group(1)).is_file():
        return False
    return bool(oscillator.OPERATING_POINT_FAILURE.search(Path(found.group(1)).read_text(errors="replace")))


def shunted(deck_function):
    """A deck function whose deck carries 10 Gohm from every node to ground, the oscillator bench's first
    convergence aid, which the characteristic deck lacks."""
    def deck(*args, **kwargs):
        text, count = re.subn(r"(?m)^\.tran ", f".option rshunt={AID_RSHUNT:g}\n.tran ", deck_function(*args, **kwargs))
        if count != 1:
            raise CrossingError("the characteristic deck has no single .tran line to put the aid before")
        return text
    return deck


def run_pump(corner, result):
    centre = round(blocks.CENTRE, 6)
    currents = pump.static_currents(corner, "static_centre", points=(blocks.CENTRE,), codes=tuple(range(16)))
    means = np.array([0.5 * (currents[("up", centre, code)] + currents[("dn", centre, code)]) for code in range(16)])
    if not np.all(means > 0):
        raise MeasureError("a static pump current is not positive")
    result.figure("icp_up_trim8_ua", currents[("up", centre, 8)])
    result.figure("icp_dn_trim8_ua", currents[("dn", centre, 8)])
    result.figure("icp_trim0_ua", means[0])
    result.figure("icp_trim15_ua", means[15])
    mismatch = pump.mismatch_pct(currents[("up", centre, 8)], currents[("dn", centre, 8)])
    result.figure("mismatch_trim8_pct", mismatch)
    rspread, _ = blocks.corner_spread(corner)
    result.figure("icp_r1_trim8_mv", means[8] * 1e-6 * FILTER_NOMINAL["r1"] * rspread * 1e3)
    steps = trim_steps_pct(means)
    worst = int(np.argmax(np.abs(steps)))
    result.figure("trim_step_worst_pct", steps[worst])
    result.figure("trim_step_worst_code", worst + 1)

    try:
        points = pump.characteristic(corner, phases=NEAR_ZERO_PS, cycles=NEAR_ZERO_CYCLES)
        started = True
    except ngspice.SimulationError as error:
        if not operating_point_failed(error):
            raise
        started = False
        result.notes.append(f"without a convergence aid: {error}")
        original = pump.characteristic_deck
        pump.characteristic_deck = shunted(original)
        try:
            points = pump.characteristic(corner, phases=NEAR_ZERO_PS, cycles=NEAR_ZERO_CYCLES, name="aided")
        finally:
            pump.characteristic_deck = original
    result.check("characteristic deck finds its operating point as the blocks bench runs it", started, "bench",
                 "yes" if started else f"no, ran with rshunt={AID_RSHUNT:g}", "yes")
    summary = near_zero(points)
    for name, value in summary.items():
        result.figure(name, value)
    gain = summary["icp_effective_ua"] / means[8]
    result.figure("detector_gain", gain)

    result.check("every static current positive, up and down", True, "works", "yes", "yes")
    result.check("characteristic rises through zero once, no wrong sign", summary["wrong_sign_points"] == 0,
                 "works", f"{summary['wrong_sign_points']} wrong", "0 wrong")
    result.check("detector gain near zero against the static current at trim 8", judge(gain, *DETECTOR_GAIN),
                 "row", f"{gain:.3f}", f"{DETECTOR_GAIN[0]:g} to {DETECTOR_GAIN[1]:g}")
    rising = bool(np.all(np.diff(means) > 0))
    result.check("current rises with every trim code", rising, "row", "yes" if rising else "no", "yes")
    result.check("trim step", abs(steps[worst]) <= TRIM_STEP_BUDGET_PCT, "budget",
                 f"{steps[worst]:+.2f}% at code {worst + 1}", f"within {TRIM_STEP_BUDGET_PCT}% of 1.1")


def overlaps_pct(bands, lows, highs):
    """Overlap of each adjacent pair among the measured bands, {(band, band + 1): %}: the lower band's top
    against the upper band's bottom."""
    found = {}
    for band in bands:
        if band + 1 in bands:
            found[(band, band + 1)] = (highs[band] / lows[band + 1] - 1) * 100
    if not found:
        raise MeasureError("no two adjacent bands to judge the overlap of")
    return found


def run_oscillator(corner, result):
    folder = corner.folder
    nodeset = oscillator.bias_nodes(corner, folder)
    codes = oscillator.CURVE_CODES
    controls = oscillator.window_controls(corner.vdd, codes)
    preset = oscillator.preset_code(corner.temp)
    band, seen = oscillator.search(lambda trial: oscillator.oscillator_frequency(
        corner, trial, preset / 64 * corner.vdd, folder, nodeset))
    result.figure("preset_code", preset)
    result.figure("search_band", band)

    curves = {}
    for member in range(max(0, band - 1), min(oscillator.BANDS, band + 2)):
        curves[member] = oscillator.band_frequencies(corner, member, controls, folder, nodeset)
        for code, value in zip(codes, curves[member]):
            result.notes.append(f"band {member}, code {code}: {value / 1e9:.4f} GHz")
    lowest = curves[0][0] if 0 in curves else oscillator.band_frequencies(
        corner, 0, controls[:1], folder, nodeset, name="range_low")[0]
    highest = curves[15][-1] if 15 in curves else oscillator.band_frequencies(
        corner, 15, controls[-1:], folder, nodeset, name="range_high")[0]
    result.figures["f_min_ghz"] = lowest / 1e9
    result.figures["f_max_ghz"] = highest / 1e9
    result.check("range_low, band 0 at the low threshold", judge(lowest, maximum=RANGE_LOW_MAX), "row",
                 f"{lowest / 1e9:.3f} GHz", f"at most {RANGE_LOW_MAX / 1e9:g} GHz")
    result.check("range_high, band 15 at the high threshold", judge(highest, minimum=RANGE_HIGH_MIN), "row",
                 f"{highest / 1e9:.3f} GHz", f"at least {RANGE_HIGH_MIN / 1e9:g} GHz")

    stopped = [member for member, curve in curves.items() if not np.all(np.isfinite(curve))]
    if stopped:
        raise CrossingError(f"the ring does not run over the whole window in band {stopped[0]}")
    lows = {member: curve[0] for member, curve in curves.items()}
    highs = {member: curve[-1] for member, curve in curves.items()}
    overlaps = overlaps_pct(sorted(curves), lows, highs)
    least = min(overlaps, key=overlaps.get)
    result.figure("overlap_min_pct", overlaps[least])
    result.check(f"band_overlap, bands {least[0]} and {least[1]}", overlaps[least] >= OVERLAP_MIN_PCT, "row",
                 f"{overlaps[least]:.2f}%", f"at least {OVERLAP_MIN_PCT}%")

    try:
        vlock, kvco = oscillator.lock_voltage(controls, curves[band])
    except MeasureError:
        result.check("kept band reaches 3.75 GHz inside the window", False, "works",
                     f"band {band} spans {curves[band][0] / 1e9:.3f} to {curves[band][-1] / 1e9:.3f} GHz", "inside")
    else:
        result.figure("vlock_v", vlock)
        result.figure("kvco_ghz_per_v", kvco / 1e9)
        result.check("kept band reaches 3.75 GHz inside the window", True, "works", f"{vlock:.4f} V", "inside")
    fine = min((curve[-1] / curve[0] - 1) * 100 for curve in curves.values())
    spread = max(np.max(np.abs(oscillator.segment_deviation_pct(controls, curve, codes))) for curve in curves.values())
    result.figure("fine_range_min_pct", fine)
    result.figure("kvco_spread_pct", spread)
    result.check("fine range of the measured bands", fine >= FINE_RANGE_BUDGET_PCT, "budget", f"{fine:.1f}%",
                 f"at least {FINE_RANGE_BUDGET_PCT}%")
    result.check("gain against the trim's slope", spread <= KVCO_SPREAD_BUDGET_PCT, "budget", f"{spread:.2f}%",
                 f"within {KVCO_SPREAD_BUDGET_PCT}%")


# Divider

def divider_netlist(text, frequency, word_delay=DIVIDER_WORD_DELAY):
    """The circuit part of the divider deck, with the stand-in ring at frequency and the words word_delay after
    each divider edge. Its own control section is dropped, because its four runs take hours."""
    title, _, body = text.partition("\n")
    circuit, found, _ = body.partition("\n.control")
    if not found:
        raise CrossingError("the divider deck has no control section to cut")
    for name, value in (("fclk", f"{frequency:.6e}"), ("tword", f"{word_delay:.6e}")):
        circuit, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", circuit)
        if count != 1:
            raise CrossingError(f"the divider deck does not set {name} exactly once")
    circuit = circuit.replace(".include netlist/", f".include {ROOT}/netlist/")
    return title, circuit


def word_table(words):
    """The d_state table of the deck's sequencer: each word's bits inverted for the word inverters, the last word
    held."""
    lines = ["* word sequence"]
    for index, word in enumerate(words):
        if not 0 <= word <= 31:
            raise CrossingError(f"word {word} does not fit five bits")
        following = min(index + 1, len(words) - 1)
        levels = " ".join("0s" if (word >> bit) & 1 else "1s" for bit in (4, 3, 2, 1, 0))
        lines += [f"{index} {levels} 0 -> {following}", f"  1 -> {following}"]
    return "\n".join(lines) + "\n"


def divider_stop(words, frequency):
    return 3.2e-9 + (sum(words) + 80) / frequency


def divider_deck(corner, text, frequency, words):
    title, circuit = divider_netlist(text, frequency)
    stop = divider_stop(words, frequency)
    return f"""divider counting {len(words)} words at {frequency / 1e9:.4f} GHz, the circuit of the divider deck
.include {corner.header}
.include {corner.netlist}
{circuit}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* the step is capped at 2 ps as in the divider deck, without which its run at ff stopped
tran 20p {stop:.6e} 0 2p uic
wrdata divider.txt v(div_clk) v(p4) v(p3) v(p2) v(p1) v(p0)
.endc
.end
""", stop


def count_cycles(waves, period, vdd, skip, tolerance=DIVIDER_TOLERANCE):
    """Each divider cycle from edge skip on against the word on the pins at its starting edge: (cycles, misses,
    ratios counted right). A cycle is a miss when its length is more than tolerance periods from its word."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(div_clk)"], vdd / 2)
    if edges.size < skip + 2:
        raise MeasureError(f"div_clk rose {edges.size} times, too few to count a cycle after {skip}")
    words = np.zeros(edges.size, int)
    for weight, pin in zip((16, 8, 4, 2, 1), ("v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)")):
        words += weight * (measure.sample_at(time, waves[pin], edges) > vdd / 2)
    cycles, misses, ratios = 0, [], set()
    for index in range(skip, edges.size - 1):
        counted = (edges[index + 1] - edges[index]) / period
        cycles += 1
        if abs(counted - words[index]) > tolerance:
            misses.append((index, int(words[index]), float(counted)))
        else:
            ratios.add(int(words[index]))
    return cycles, misses, sorted(ratios)


def run_divider(corner, result, frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise CrossingError("no highest frequency of the oscillator to run the divider at")
    words = list(DIVIDER_WARMUP + DIVIDER_WORDS)
    (corner.folder / "words.txt").write_text(word_table(words))
    deck, stop = divider_deck(corner, DIVIDER_DECK.read_text(), frequency, words)
    ngspice.run(deck, corner.folder, "divider")
    waves = blocks.read_waves(corner, "divider", ["v(div_clk)", "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"], stop)
    cycles, misses, ratios = count_cycles(waves, 1 / frequency, corner.vdd, len(DIVIDER_WARMUP) + 1)
    result.figure("clock_ghz", frequency / 1e9)
    result.figure("cycles_checked", cycles)
    result.figure("miscounted_cycles", len(misses))
    for index, word, counted in misses:
        result.notes.append(f"cycle {index}: word {word}, counted {counted:.2f} periods")
    result.notes.append("ratios counted right: " + ", ".join(map(str, ratios)))
    expected = len(words) - len(DIVIDER_WARMUP) - 2
    result.check("cycles counted", cycles >= expected, "works", f"{cycles}", f"at least {expected}")
    result.check("every cycle counts its word", not misses, "works", f"{len(misses)} miscounted", "0")


# Jobs

RUNS = {"filter": run_filter, "vdac": run_vdac, "comparator": run_comparator, "bias": run_bias, "pump": run_pump,
        "oscillator": run_oscillator}


def design_digest():
    """A short digest of every leaf cell and parent netlist, so that each case says which circuits it ran."""
    import hashlib

    digest = hashlib.sha256()
    for path in sorted((ROOT / "analog").glob("*.sp")) + sorted((ROOT / "netlist").glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:10]


def result_path(crossing, block):
    return BUILD / crossing.name / block / "result.json"


def job(crossing, block):
    """One block at one crossing in its own folder; writes result.json there and returns it."""
    folder = BUILD / crossing.name / block
    folder.mkdir(parents=True, exist_ok=True)
    result = Result()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"crossing": crossing.name, "block": block, "command": command(crossing, block),
              "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "design": design_digest(), "error": None}
    try:
        corner = crossing_corner(crossing, folder)
        if block == "divider":
            source = result_path(crossing, "oscillator")
            if not source.is_file():
                raise CrossingError("the oscillator has not run at this crossing")
            found = json.loads(source.read_text())["figures"].get("f_max_ghz", math.nan)
            run_divider(corner, result, found * 1e9)
        else:
            RUNS[block](corner, result)
    except (MeasureError, ngspice.SimulationError, CrossingError, blocks.BenchError) as error:
        record["error"] = str(error)
    except Exception as error:  # noqa: BLE001
        record["error"] = f"{type(error).__name__}: {error}"
        (folder / "traceback.txt").write_text(traceback.format_exc())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if design_digest() != record["design"]:
        record["error"] = (record["error"] or "") + " (the circuits changed while the case ran)"
    record.update(figures=result.figures, checks=result.checks, notes=result.notes,
                  cpu_s=(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    result_path(crossing, block).write_text(json.dumps(record, indent=1))
    return record


def schedule(crossings, chosen, parallel=PARALLEL):
    """Every (crossing, block) job, at most parallel at a time; a divider waits for its crossing's oscillator."""
    waiting = [(crossing, block) for crossing in crossings for block in chosen if block != "divider"]
    # the oscillators first, so that the dividers can follow while the rest runs
    waiting.sort(key=lambda item: item[1] != "oscillator")
    held = {crossing.name: crossing for crossing in crossings} if "divider" in chosen else {}
    if "oscillator" not in chosen:
        waiting += [(held.pop(name), "divider") for name in list(held)]
    with ProcessPoolExecutor(max_workers=parallel) as pool:
        running = {}
        while waiting or running:
            while waiting and len(running) < parallel:
                crossing, block = waiting.pop(0)
                running[pool.submit(job, crossing, block)] = (crossing, block)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                crossing, block = running.pop(future)
                record = future.result()
                print(f"{crossing.name} {block}: {'failed, ' + record['error'] if record['error'] else 'done'}"
                      f" ({record['cpu_s']:.0f} s)", flush=True)
                if block == "oscillator" and crossing.name in held:
                    waiting.insert(0, (held.pop(crossing.name), "divider"))


# Document

def status(record):
    """'works' and 'rows' of a record: 'yes', 'no' or 'stopped'."""
    if record["error"]:
        return "stopped", "miss"
    works = all(check["met"] for check in record["checks"] if check["kind"] == "works")
    rows = [check for check in record["checks"] if check["kind"] == "row"]
    return ("yes" if works else "no"), ("met" if all(check["met"] for check in rows) else "miss") if rows else "none"


def misses(records):
    """Every check not met and every run that stopped, as (crossing, block, what, value, limit)."""
    found = []
    for record in records:
        if record["error"]:
            found.append((record["crossing"], record["block"], "run stopped", record["error"], ""))
        for check in record["checks"]:
            if not check["met"]:
                found.append((record["crossing"], record["block"], f"{check['name']} ({check['kind']})",
                              check["value"], check["limit"]))
    return found


COLUMNS = {
    "bias": [("iref_pump_ua", "iref_pump (uA)"), ("ibias_vco_ua", "ibias_vco (uA)"),
             ("bias_ready_wake_ns", "ready after wake (ns)"), ("bias_ready_cold_ns", "ready after power-up (ns)")],
    "vdac": [("dac_inl_mv", "INL (mV)"), ("vlo_err_mv", "vlo error (mV)"), ("vhi_err_mv", "vhi error (mV)"),
             ("vlo_moves_mv", "vlo moves (mV)"), ("vhi_moves_mv", "vhi moves (mV)"), ("preset_ns", "slowest preset (ns)")],
    "comparator": [("offset_near_low_mv", "near_low offset (mV)"), ("offset_above_mv", "above offset (mV)"),
                   ("offset_near_high_mv", "near_high offset (mV)"), ("comparator_wrong", "wrong"),
                   ("comparator_judged", "judged"), ("comparator_delay_ps", "delay (ps)")],
    "pump": [("icp_up_trim8_ua", "up, trim 8 (uA)"), ("icp_dn_trim8_ua", "down, trim 8 (uA)"),
             ("icp_trim0_ua", "trim 0 (uA)"), ("icp_trim15_ua", "trim 15 (uA)"),
             ("trim_step_worst_pct", "worst step from 1.1 (%)"), ("icp_r1_trim8_mv", "Icp R1 at trim 8 (mV)"),
             ("icp_effective_ua", "effective near zero (uA)"), ("detector_gain", "detector gain"),
             ("offset_ps", "offset (ps)"), ("dead_zone_ps", "dead zone (ps)")],
    "filter": [("r1_kohm", "R1 (kohm)"), ("c1_pf", "C1 (pF)"), ("c2_pf", "C2 (pF)")],
    "oscillator": [("search_band", "kept band"), ("vlock_v", "lock voltage (V)"), ("kvco_ghz_per_v", "gain (GHz/V)"),
                   ("f_min_ghz", "range_low (GHz)"), ("f_max_ghz", "range_high (GHz)"),
                   ("overlap_min_pct", "least overlap (%)"), ("fine_range_min_pct", "least fine range (%)"),
                   ("kvco_spread_pct", "gain spread (%)")],
    "divider": [("clock_ghz", "clock (GHz)"), ("cycles_checked", "cycles"), ("miscounted_cycles", "miscounted")],
}

NOTES = {"vdac": "DAC enable droop in the level run", "pump": "Operating point of the characteristic deck",
         "oscillator": "Oscillator range against the resistor spread"}

TITLES = {"bias": "Bias", "vdac": "DAC", "comparator": "Window comparator", "pump": "Detector and pump",
          "filter": "Loop filter", "oscillator": "Oscillator", "divider": "Divider"}

RUNS_TEXT = {
    "bias": "The blocks bench's two bias runs: a wake from standby (420 ns) and a power-up with en high "
            "(2 us), each output into a receiver sized as its load.",
    "vdac": "The blocks bench's DAC runs: the 64 codes walked one a slot, and the preset sequence into the loop "
            "filter with the comparator as load.",
    "comparator": "The DAC's level run for its taps, then the blocks bench's comparator run: a ramp of 5 mV "
                  "steps around vlo, vref and vhi, one decision a reference cycle.",
    "pump": "The static currents of every trim code at the window centre, up and down (the blocks bench's centre "
            "run), and the characteristic at -100, -20, 0, 20 and 100 ps with two cycles a point, the modulator's "
            "wander on the feedback edges. The blocks bench refuses a static current that is not positive and a "
            "detector gain (effective current over the static current at trim 8) outside 0.5 to 2. We also ask "
            "that the current rises with every code.",
    "filter": "The blocks bench's AC run of the filter's admittance, fitted to R1, C1 and C2.",
    "oscillator": "oscillator_core at the crossing's temperature: the band search at the crossing's preset code, "
                  "the tuning curves (seven window codes) of the kept band and its two neighbours, band 0 at the "
                  "low threshold and band 15 at the high.",
    "divider": "The circuit of the divider deck (stand-in ring into the oscillator's buffer, TSPC cell, divider "
               "and retimer, word inverters) with one run in the form of its first: words 0.1 ns after the "
               "divider edge, the clock at the crossing's highest oscillator frequency (band 15 at the high "
               "threshold). The words are 12 four times to warm up, then 16, 8, 16, 12, 8, 9, 15, 10, 14, 11, 13, "
               "12, 6, 7, 31, 24 and 16. Each cycle after the warm-up is held to the word on the pins at its "
               "starting edge, within a quarter period, as the deck does. The deck's own four runs take hours.",
}


def cell(record, key):
    if key not in record["figures"]:
        return "-"
    value = record["figures"][key]
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


def document(crossings, records, commit):
    lines = ["Generated by `tools/crossings.py` from its runs under `build/crossings/`. Rerun it rather than edit this file.",
             "", "# Blocks at the crossings", "",
             "Before the corners count as closed, each block's shortest run is made once at the crossings that the "
             "specification's ranges allow. Each crossing takes one corner's transistors and changes its "
             "temperature, supply or passives. Every figure below comes from the schematic (transistors, "
             "`{cwire}` on every local net, no layout), from the runs of `tools/crossings.py` listed under "
             f"Commands, on the working tree over commit {commit}, with at most two ngspice runs at a time. "
             "Each case names the circuits it ran by a digest of every file in `analog/` and `netlist/`, and the "
             f"circuits here now give {design_digest()}.", "",
             "| Crossing | About | Process | Temperature (C) | Supply (V) | rspread | cspread | cwire (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for crossing in crossings:
        entry = settings(crossing)
        lines.append(f"| `{crossing.name}` | {crossing.about} | {entry['process']} | {entry['temp']:g} | "
                     f"{entry['vdd']:g} | {entry['rspread']:g} | {entry['cspread']:g} | {entry['cwire'] * 1e15:g} |")
    lines += ["", "## Summary", "",
              "A block works when its run reaches its stop time and does what the block is for. The rows are the "
              "specification's, or what the blocks bench demands of a block where no row is its own. A bench check "
              "says whether the blocks bench's own deck starts at the crossing. The budgets are the architecture's "
              "and gate nothing.", "",
              "| Block | " + " | ".join(f"`{crossing.name}`" for crossing in crossings) + " |",
              "|---|" + "---|" * len(crossings)]
    by_key = {(record["crossing"], record["block"]): record for record in records}
    for block in BLOCKS:
        row = []
        for crossing in crossings:
            record = by_key.get((crossing.name, block))
            if record is None:
                row.append("not run")
                continue
            works, rows = status(record)
            stopped = any(check["kind"] == "bench" and not check["met"] for check in record["checks"])
            row.append(f"works: {works}, rows: {rows}" + (", blocks bench deck: stops" if stopped else ""))
        lines.append(f"| {TITLES[block]} | " + " | ".join(row) + " |")

    found = misses([record for record in records if record["crossing"] in {c.name for c in crossings}])
    lines += ["", "## Misses", ""]
    if found:
        lines += ["| Crossing | Block | Check | Figure | Limit |", "|---|---|---|---|---|"]
        lines += [f"| `{crossing}` | {TITLES[block]} | {what} | {value} | {limit} |"
                  for crossing, block, what, value, limit in found]
        titles = [NOTES[block] for block in BLOCKS if block in NOTES and any(miss[1] == block for miss in found)]
        if titles:
            quoted = [f"'{title}'" for title in titles]
            listed = quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]
            lines += ["", f"The readings and causes are in the design notes {listed}."]
    else:
        lines.append("Every block worked and met its rows and budgets at every crossing.")

    for block in BLOCKS:
        lines += ["", f"## {TITLES[block]}", "", RUNS_TEXT[block], ""]
        columns = COLUMNS[block]
        lines += ["| Crossing | " + " | ".join(title for _, title in columns) + " | Works | Rows | CPU (s) |",
                  "|---|" + "---|" * (len(columns) + 3)]
        for crossing in crossings:
            record = by_key.get((crossing.name, block))
            if record is None:
                lines.append(f"| `{crossing.name}` | " + " | ".join("-" for _ in columns) + " | not run | | |")
                continue
            works, rows = status(record)
            lines.append(f"| `{crossing.name}` | " + " | ".join(cell(record, key) for key, _ in columns)
                         + f" | {works} | {rows} | {record['cpu_s']:.0f} |")
        checks = [(crossing.name, check) for crossing in crossings
                  for check in by_key.get((crossing.name, block), {}).get("checks", [])]
        if checks:
            lines += ["", "| Crossing | Check | Kind | Figure | Limit | Met |", "|---|---|---|---|---|---|"]
            lines += [f"| `{name}` | {check['name']} | {check['kind']} | {check['value']} | {check['limit']} | "
                      f"{'yes' if check['met'] else 'no'} |" for name, check in checks]
        stopped = [(crossing.name, by_key[(crossing.name, block)]["error"]) for crossing in crossings
                   if (crossing.name, block) in by_key and by_key[(crossing.name, block)]["error"]]
        for name, error in stopped:
            lines += ["", f"At `{name}` the run stopped: {error}"]
        notes = [(crossing.name, note) for crossing in crossings
                 for note in by_key.get((crossing.name, block), {}).get("notes", []) if block == "divider"
                 or note.startswith("ratios")]
        for name, note in notes:
            lines.append(f"\nAt `{name}`: {note}.")

    lines += ["", "## Commands", "",
              "Every case was made by `python3 tools/crossings.py` (`make crossings`), which runs each block at "
              "each crossing in `build/crossings/CROSSING/BLOCK/` and writes this document. One case alone is "
              "rerun with the command below, after which `python3 tools/crossings.py --document` writes the "
              "document again from the stored results. A block deck can be run by hand at a crossing with "
              "`tools/run_deck.py`, for example "
              "`python3 tools/run_deck.py benches/blocks/bias.sp --corner ss --param rspread=0.8 "
              "--param cspread=0.8`.", "",
              "| Crossing | Block | Command | Started | Circuits |", "|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| `{record['crossing']}` | {TITLES[record['block']]} | `{record['command']}` | "
                     f"{record['started']} | `{record.get('design', 'not recorded')}` |")
    return "\n".join(lines) + "\n"


def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def stored(crossings, chosen):
    records = []
    for crossing in crossings:
        for block in chosen:
            path = result_path(crossing, block)
            if path.is_file():
                records.append(json.loads(path.read_text()))
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--document", action="store_true", help="write the document from the stored results only")
    parser.add_argument("-j", "--parallel", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1))
    args = parser.parse_args()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    chosen = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    blocks_chosen = [block for block in BLOCKS if not args.block or block in args.block]
    if not args.document:
        schedule(chosen, blocks_chosen, args.parallel)

    records = stored(CROSSINGS, BLOCKS)
    DOCUMENT.write_text(document(CROSSINGS, records, head_commit()))
    print(f"wrote {DOCUMENT}")
    missing = len(CROSSINGS) * len(BLOCKS) - len(records)
    failed = misses(records)
    for crossing, block, what, value, limit in failed:
        print(f"miss: {crossing} {block}: {what}: {value} {('against ' + limit) if limit else ''}")
    if missing:
        print(f"{missing} cases have not run")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
