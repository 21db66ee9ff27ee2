"""Real-number model of the analog core: its parameter file, its builds and runs, and the figures taken from its
oscillator edges."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
CORE_SOURCES = [MODEL / "pll_core_model.sv", MODEL / "core_detector.sv", MODEL / "core_divider.sv"]

REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
BENCH_SEEDS = (0x4B3A21, 0x9E0C57, 0x21F6D3)
BANDS = 16
TRIMS = 16
SETTLE_PPM = 100
SETTLE_CYCLES = 32

SCALARS = ["vdd", "temperature", "rspread", "cspread", "r1", "c1", "c2", "bias_ready_cold", "bias_ready_wake",
           "dac_tau", "dac_resistance", "comparator_offset", "comparator_delay", "detector_offset",
           "detector_overlap", "detector_gain", "dead_zone", "pump_mismatch", "retimer_delay", "ring_start_delay",
           "vco_temperature"]
VECTORS = {"pump_current": TRIMS, "vco_tempco": BANDS}


class ModelError(Exception):
    """A model run that can't give the figure asked for."""


# Parameter file

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _number(text, where):
    """A plain decimal number, which is all that the model's own reader takes."""
    if not NUMBER.fullmatch(text):
        raise ModelError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e30:
        raise ModelError(f"{where}: '{text}' is out of range")
    return value


def read_parameters(path):
    """The parameters of a model file, with the same strictness as the model's own reader."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    parameters = {"vco_band": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        name, values = fields[0], [_number(text, where) for text in fields[1:]]
        if not values:
            raise ModelError(f"{where}: {name} has no value")
        if name == "vco_band":
            band = values[0]
            if band != int(band) or not 0 <= band < BANDS:
                raise ModelError(f"{where}: band {fields[1]} is not 0 to 15")
            if int(band) in parameters["vco_band"]:
                raise ModelError(f"{where}: vco_band {int(band)} given twice")
            parameters["vco_band"][int(band)] = values[1:]
            continue
        if name in parameters:
            raise ModelError(f"{where}: {name} given twice")
        if name in SCALARS:
            if len(values) != 1:
                raise ModelError(f"{where}: {name} takes one value, not {len(values)}")
            parameters[name] = values[0]
        elif name in VECTORS:
            if len(values) != VECTORS[name]:
                raise ModelError(f"{where}: {name} takes {VECTORS[name]} values, not {len(values)}")
            parameters[name] = values
        elif name == "vco_vctrl":
            parameters[name] = values
        else:
            raise ModelError(f"{where}: unknown parameter {name}")
    check_parameters(parameters, str(path))
    return parameters


def check_parameters(parameters, where="parameters"):
    missing = [name for name in SCALARS + list(VECTORS) + ["vco_vctrl"] if name not in parameters]
    missing += [f"vco_band {band}" for band in range(BANDS) if band not in parameters.get("vco_band", {})]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    points = parameters["vco_vctrl"]
    if not 7 <= len(points) <= 32:
        raise ModelError(f"{where}: vco_vctrl takes 7 to 32 points, not {len(points)}")
    if np.any(np.diff(points) <= 0):
        raise ModelError(f"{where}: vco_vctrl does not rise")
    for band, frequencies in parameters["vco_band"].items():
        if len(frequencies) != len(points):
            raise ModelError(f"{where}: band {band} has {len(frequencies)} points, vco_vctrl {len(points)}")
        if min(frequencies) <= 0:
            raise ModelError(f"{where}: band {band} has a frequency that is not positive")
    positive = ["vdd", "rspread", "cspread", "r1", "c1", "c2", "dac_tau", "retimer_delay", "detector_gain"]
    if any(parameters[name] <= 0 for name in positive):
        raise ModelError(f"{where}: one of {', '.join(positive)} is not positive")
    if parameters["dac_resistance"] < 0:
        raise ModelError(f"{where}: dac_resistance is negative")
    if any(parameters[name] < 0 for name in ["bias_ready_cold", "bias_ready_wake", "comparator_delay",
                                              "detector_overlap", "dead_zone", "ring_start_delay"]):
        raise ModelError(f"{where}: a time is negative")
    if min(parameters["pump_current"]) <= 0:
        raise ModelError(f"{where}: a pump current is not positive")
    if not -1 < parameters["pump_mismatch"] < 1:
        raise ModelError(f"{where}: pump_mismatch outside -1 to 1")
    if max(abs(value) for value in parameters["vco_tempco"]) >= 0.005:
        raise ModelError(f"{where}: vco_tempco outside -0.005 to 0.005 per C")


def write_parameters(parameters, path, first_line):
    """Write a parameter file for the model. The first line says where the values came from."""
    check_parameters(parameters)
    def row(values):
        return " ".join(f"{float(value):.12g}" for value in values)

    lines = [f"# {first_line}"]
    lines += [f"{name} {row([parameters[name]])}" for name in SCALARS]
    lines += [f"{name} {row(parameters[name])}" for name in VECTORS]
    lines.append(f"vco_vctrl {row(parameters['vco_vctrl'])}")
    lines += [f"vco_band {band} {row(parameters['vco_band'][band])}" for band in range(BANDS)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def frequency(parameters, band, vctrl, temperature=None):
    """The model's ring frequency at a band, control voltage and die temperature, as the SystemVerilog computes it."""
    points = np.asarray(parameters["vco_vctrl"], float)
    table = np.asarray(parameters["vco_band"][band], float)
    segment = min(max(int(np.searchsorted(points, vctrl, side="left")) - 1, 0), points.size - 2)
    value = table[segment] + (vctrl - points[segment]) * (table[segment + 1] - table[segment]) / (
        points[segment + 1] - points[segment])
    if temperature is None:
        temperature = parameters["temperature"]
    value *= 1 + parameters["vco_tempco"][band] * (temperature - parameters["vco_temperature"])
    return max(value, 0.1 * table.min())


# Builds and runs

BENCHES = {
    "pins": [MODEL / "bench_pins.sv"],
    "state": [MODEL / "bench_state.sv", RTL / "sigma_delta.sv"],
    "system": [MODEL / "bench_system.sv"],
}


def sources(bench):
    """The SystemVerilog that a bench needs. The system bench takes every module of the logic in rtl/."""
    if bench not in BENCHES:
        raise ModelError(f"no bench {bench}")
    files = BENCHES[bench] + CORE_SOURCES
    if bench == "system":
        logic = sorted(RTL.glob("*.sv"))
        if RTL / "pll_logic.sv" not in logic:
            raise ModelError("rtl/pll_logic.sv is missing, so the model can't run with the logic")
        files += logic
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}")
    return files


def build(bench, folder):
    """Compile a bench of the model into folder, and return the path of its image."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL), "-o", str(image), *map(str, sources(bench))]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed on the {bench} bench: {done.stderr.strip() or done.stdout.strip()}")
    return image


def simulate(image, plusargs, folder, name):
    """Run a compiled bench. Any error or fatal line, a non-zero exit or a missing end marker fails the run."""
    folder = Path(folder).resolve()
    arguments = [f"+{key}={Path(value).resolve() if isinstance(value, Path) else value}"
                 for key, value in plusargs.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *arguments], capture_output=True, text=True,
                              cwd=folder)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    faults = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(ERROR|FATAL|Error|Fatal|VVP ERROR)", line)]
    if faults:
        raise ModelError(f"{name}: {faults[0]}")
    if done.returncode != 0:
        raise ModelError(f"{name}: vvp exited with {done.returncode}")
    if not re.search(r"^bench_\w+: done$", text, re.MULTILINE):
        raise ModelError(f"{name}: the bench did not reach its end")
    return text


def prepare(parameters, folder, name="parameters.txt", first_line="parameters of a model run"):
    """A parameter file in folder: a path is read and checked, a dictionary is checked and written."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(parameters, (str, Path)):
        parameters = read_parameters(parameters)
    return parameters, write_parameters(parameters, folder / name, first_line)


# Records

def read_numbers(path, columns, header=False):
    """Rows of numbers from a bench record, after its header line when it has one."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if header:
        if not lines or len(lines[0].split()) != columns:
            raise ModelError(f"{path} has no header of {columns} names")
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 1 + header):
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, not {columns}")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    if not rows:
        raise ModelError(f"{path} holds no rows")
    return np.array(rows)


# Event lines that carry a whole number or a voltage, by the end of their name; every other line is a time in ps
COUNT_SUFFIXES = ("_band", "_trim", "_code", "_valid", "_window")
VOLT_SUFFIX = "_volts"


def read_events(path):
    """Events of the system bench, each name with its values in order: times in s, and whole numbers (band,
    trim, codes and flags) or voltages for the names that end in one of COUNT_SUFFIXES or VOLT_SUFFIX."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    events = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: unreadable event '{line}'")
        name = fields[0]
        value = _number(fields[1], f"{path}:{number}")
        if name.endswith(COUNT_SUFFIXES):
            if value != int(value):
                raise ModelError(f"{path}:{number}: {name} is not a whole number")
            value = int(value)
        elif not name.endswith(VOLT_SUFFIX):
            value *= 1e-12
        events.setdefault(name, []).append(value)
    return events


# Measurements

def settle_us(edges, start, target=TARGET_HZ):
    """Time in us from start (s) to the edge from which the frequency over the 32 reference cycles before each
    edge, the slope of a least-squares line through them (measure.fitted_settle_time), stays within 100 ppm of the
    target to the end of the record."""
    edges = np.asarray(edges, float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ModelError("the oscillator edges are too few or not in order")
    window = SETTLE_CYCLES * REFERENCE_PERIOD
    try:
        settle = measure.fitted_settle_time(edges, start, target, SETTLE_PPM, window)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if math.isnan(settle):
        last = measure.fitted_frequency(edges, edges[-1] - window, edges[-1])
        raise ModelError(f"the oscillator never stayed within {SETTLE_PPM} ppm (last window "
                         f"{(last / target - 1) * 1e6:.0f} ppm)")
    return settle * 1e6


def window_frequencies(edges, start, stop, window):
    """Frequency in each whole window from start to stop: the slope of a least-squares line through the edges."""
    edges = np.asarray(edges, float)
    count = int(math.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise ModelError("no whole window between start and stop")
    centres, frequencies = [], []
    for index in range(count):
        low = start + index * window
        inside = edges[(edges >= low) & (edges < low + window)]
        if inside.size < 8:
            raise ModelError(f"only {inside.size} edges in the window at {low * 1e6:.3f} us")
        time = inside - inside.mean()
        frequencies.append(np.sum(time * (np.arange(inside.size) - (inside.size - 1) / 2)) / np.sum(time * time))
        centres.append(low + window / 2)
    return np.array(centres), np.array(frequencies)


def programmed_frequencies(word_times, ratios, start, window, count, reference_hz=REFERENCE_HZ):
    """Reference frequency times the mean of the ratio words given to the modulator in each window."""
    word_times, ratios = np.asarray(word_times, float), np.asarray(ratios, float)
    result = []
    for index in range(count):
        low = start + index * window
        inside = ratios[(word_times >= low) & (word_times < low + window)]
        if inside.size == 0:
            raise ModelError(f"no ratio word in the window at {low * 1e6:.3f} us")
        result.append(inside.mean() * reference_hz)
    return np.array(result)


def spread_figures(edges, word_times, ratios, start, stop, window=64 * REFERENCE_PERIOD, target=TARGET_HZ):
    """Depth (%) of the down-spread below the target, and the largest departure (% of the target) of the
    measured frequency from the programmed one, over windows of 64 reference cycles."""
    _, measured = window_frequencies(edges, start, stop, window)
    programmed = programmed_frequencies(word_times, ratios, start, window, measured.size)
    depth = (target - measured.min()) / target * 100
    error = np.max(np.abs(measured - programmed)) / target * 100
    return depth, error


# Blocks one at a time

def run_pins(parameters, mode, folder, vctrl, stop, sample=10e-9, band=7, trim=8, code=32, name=None):
    """The core model with its pins driven for one block (modes ring, bias, pump_up, pump_down, preset, divider,
    comparator). Returns the rising oscillator edges (s), the samples (time s, vctrl, vc1, up, dn, near_low,
    near_high, above) and the divider record (time s, modulus counted, word on p at the edge)."""
    folder = Path(folder).resolve()
    name = name or f"pins_{mode}"
    parameters, path = prepare(parameters, folder, f"{name}_parameters.txt", f"parameters of the {mode} run")
    image = build("pins", folder)
    records = {key: folder / f"{name}_{key}.txt" for key in ("edges", "samples", "divider")}
    simulate(image, {"parameters": path, "mode": mode, "vctrl": f"{vctrl:.9f}", "stop_ps": f"{stop * 1e12:.3f}",
                     "sample_ps": f"{sample * 1e12:.3f}", "band": int(band), "trim": int(trim), "code": int(code),
                     **records}, folder, name)
    edges = records["edges"].read_text().split()
    edges = np.array([_number(value, str(records["edges"])) for value in edges]) * 1e-12
    samples = read_numbers(records["samples"], 8)
    samples[:, 0] *= 1e-12
    divider = np.zeros((0, 3))
    if records["divider"].read_text().strip():
        divider = read_numbers(records["divider"], 3)
        divider[:, 0] *= 1e-12
    return edges, samples, divider


# Model started in lock, for the comparison with the transistor runs

def run_from_state(parameters, vctrl, vc1, band, trim, step=0.0, lead=0.0, cycles=10, ratio=12.0,
                   seeds=BENCH_SEEDS, folder=None, name="state", advance=0):
    """The model started in lock, with the modulator setting the moduli from the given seeds.

    At the start vctrl and vc1 hold the given voltages and the ring starts on the edge that ends a divider
    cycle, so that the first feedback edge comes lead (s) after the first reference edge without a step. The
    reference is delayed by step (s) from its first edge on. The modulator leaves reset before the first feedback
    edge and is clocked advance times (0 to 4) before it, for a run that starts that many divider cycles after
    the modulator's reset. Returns, for each reference cycle from the first comparison to the given number of
    cycles after it, the phase error (feedback edge minus reference edge, s), vctrl and vc1 on the falling
    reference edge (V), and the divider's modulus for the cycle that the feedback edge starts."""
    if folder is None:
        raise ModelError("run_from_state needs a folder of its own")
    if not 0 <= band < BANDS or not 0 <= trim < TRIMS:
        raise ModelError(f"band {band} or trim {trim} outside 0 to 15")
    if abs(lead) > 1.5e-9 or abs(step) > 1.5e-9:
        raise ModelError("lead and step must lie within 1.5 ns")
    if len(seeds) != 3 or any(not 0 <= seed < 2 ** 24 for seed in seeds):
        raise ModelError("three 24-bit seeds are needed")
    if not 0 <= advance <= 4 or 1.0e-9 + advance * 0.1e-9 >= 2.0e-9 + lead:
        raise ModelError(f"{advance} modulator clocks don't fit before the first feedback edge")
    folder = Path(folder).resolve()
    parameters, path = prepare(parameters, folder, f"{name}_parameters.txt", "parameters of a model run in lock")
    image = build("state", folder)
    record = folder / f"{name}.txt"
    simulate(image, {
        "parameters": path, "vctrl": f"{vctrl:.9f}", "vc1": f"{vc1:.9f}", "lead_ps": f"{lead * 1e12:.4f}",
        "step_ps": f"{step * 1e12:.4f}", "ratio": f"{ratio:.9f}", "cycles": int(cycles), "band": int(band),
        "trim": int(trim), "seed1": f"{seeds[0]:06x}", "seed2": f"{seeds[1]:06x}", "seed3": f"{seeds[2]:06x}",
        "advance": int(advance), "out": record}, folder, name)
    table = read_numbers(record, 7, header=True)
    if table.shape[0] != cycles + 1 or np.any(table[:, 0] != np.arange(cycles + 1)):
        raise ModelError(f"{record}: expected cycles 0 to {cycles}")
    return {"reference": table[:, 1] * 1e-12, "feedback": table[:, 2] * 1e-12, "phase_error": table[:, 3] * 1e-12,
            "vctrl": table[:, 4], "vc1": table[:, 5], "modulus": table[:, 6].astype(int)}


# Scenarios with the logic

LOCK_LIMIT = 15e-6
AFTER_LOCK = 2e-6
IN_LOCK = 0.5e-6
STANDBY = 1e-6
SPREAD_CYCLES = 8192

# Worst stored code on a relock. Each calibration reads the comparator's offset in whole codes and standby stores
# its search result less that, so the stored code is one of the two codes either side of vctrl at standby, and
# which one depends on the offset's fraction of a code. The cases take the offset at its 3-sigma budget of 20 mV
# either way, and within the budget's last code placed so that the code lands on the far side of vctrl: above it
# in lock at 12.0, below it at the bottom of the spread triangle. Each case is (offset sign, spread at standby,
# side of vctrl for the stored code or None).
RELOCK_OFFSET = 20e-3
RELOCK_CASES = {"plus": (1, False, None), "minus": (-1, False, None), "plus_spread": (1, True, None),
                "minus_spread": (-1, True, None), "above": (1, False, "above"),
                "below_spread": (-1, True, "below")}
RELOCK_SIDE_MARGIN = 0.15
SPREAD_BOTTOM = RATIO - 4096 * 246 / 2 ** 24

# Relock with search: calibrated cold, woken hot, with the drift enlarged until the band kept cold needs this many
# DAC codes above vhi at the wake temperature
SEARCH_CALIBRATION = 0.0
SEARCH_WAKE = 110.0
SEARCH_CODES_ABOVE = 2
WINDOW_CODES = (20, 44)
TEMPCO_LIMIT = 0.005


def drift_register(parameters, temperature):
    """The drift coefficient that the product's set-up writes for these parameters: the control code per degree
    (LSB 1/256) that holds 3.75 GHz, taken at the median over the bands that reach 3.75 GHz in the window."""
    vdd = parameters["vdd"]
    controls = np.linspace(20 / 64, 44 / 64, 25) * vdd
    coefficients = []
    for band in range(BANDS):
        curve = np.array([frequency(parameters, band, control, temperature) for control in controls])
        if not curve[0] <= TARGET_HZ <= curve[-1]:
            continue
        gain = np.interp(TARGET_HZ, curve[:-1] + np.diff(curve) / 2, np.diff(curve) / np.diff(controls))
        coefficients.append(-parameters["vco_tempco"][band] * TARGET_HZ / gain * 64 / vdd)
    if not coefficients:
        raise ModelError(f"no band reaches {TARGET_HZ / 1e9:.2f} GHz within the window at {temperature} C")
    return int(np.clip(round(float(np.median(coefficients)) * 256), -128, 127))


def drift_pct(tempco, span=SEARCH_WAKE - SEARCH_CALIBRATION):
    """Largest frequency drift over the bands across the temperature span, in %, from the coefficients per C."""
    tempco = np.asarray(tempco, float)
    if tempco.size == 0 or not np.all(np.isfinite(tempco)):
        raise ModelError("the drift needs a finite coefficient for every band")
    return float(np.max(np.abs(tempco)) * span * 100)


def run_system(parameters, folder, scenario, calibration_temperature, wake_temperature, drift=0, seeded=False,
               cases=None, gear=None, name=None):
    """One run of the logic around the model, with the product's zero seeds unless seeded.

    A relock runs one standby and wake for each of cases, a list of (comparator offset V, standby at the bottom
    of the spread triangle), by default one with the parameters' offset in lock at 12.0. gear (time s, trim steps,
    R1 factor) shifts the loop's gear after each wake. Returns the oscillator edges (s), the events and, for the
    spread, the ratio words given to the modulator."""
    folder = Path(folder).resolve()
    name = name or scenario
    parameters, path = prepare(parameters, folder, f"{name}_parameters.txt", f"parameters of the {name} run")
    image = build("system", folder)
    gear_time, gear_steps, gear_resistance = gear or (0.0, 0, 1.0)
    cases = [(parameters["comparator_offset"], False)] if cases is None else list(cases)
    plusargs = {
        "parameters": path, "scenario": scenario, "edges": folder / f"{name}_edges.txt",
        "events": folder / f"{name}_events.txt", "calibration_temperature": f"{calibration_temperature:.3f}",
        "wake_temperature": f"{wake_temperature:.3f}", "lock_limit_ps": f"{LOCK_LIMIT * 1e12:.1f}",
        "after_lock_ps": f"{AFTER_LOCK * 1e12:.1f}", "in_lock_ps": f"{IN_LOCK * 1e12:.1f}",
        "standby_ps": f"{STANDBY * 1e12:.1f}",
        "spread_ps": f"{(SPREAD_CYCLES + 256) * REFERENCE_PERIOD * 1e12:.1f}", "drift": int(drift),
        "seeds": int(bool(seeded)), "cases": len(cases), "gear_ps": f"{gear_time * 1e12:.1f}",
        "gear_steps": int(gear_steps), "gear_resistance": f"{gear_resistance:.6f}"}
    for index, (offset, spread_standby) in enumerate(cases):
        plusargs[f"offset_{index}"] = f"{offset:.9f}"
        plusargs[f"spread_{index}"] = int(bool(spread_standby))
    if scenario == "spread":
        plusargs["words"] = folder / f"{name}_words.txt"
    simulate(image, plusargs, folder, name)
    events = read_events(folder / f"{name}_events.txt")
    for failure in ("cal_fail", "no_lock"):
        if failure in events:
            raise ModelError(f"{name}: {failure.replace('_', ' ')} at {events[failure][0] * 1e6:.3f} us")
    if "end" not in events:
        raise ModelError(f"{name}: the run has no end event")
    edges = read_numbers(folder / f"{name}_edges.txt", 1)[:, 0] * 1e-12
    words = read_numbers(folder / f"{name}_words.txt", 3) if scenario == "spread" else None
    return edges, events, words


def wakes(edges, events, count, name):
    """Each wake of a relock run: its events (the k-th of each standby and wake name, and the first pump turn-on
    after it), whether a calibration ran in it, and the oscillator edges from the wake to the case's end."""
    per_case = ("wake", "case_end", "offset_code", "stored_valid", "stored_code", "wake_code", "standby_vctrl_volts",
                "relock_band")
    missing = [key for key in per_case if len(events.get(key, [])) < count]
    missing += [] if events.get("lock_band") else ["lock_band"]
    if missing:
        raise ModelError(f"{name}: the run gave fewer than {count} of {', '.join(missing)}")
    found = []
    for index in range(count):
        case = {key: events[key][index] for key in per_case}
        wake, end = case["wake"], case["case_end"]
        closed = [time for time in events.get("pump_on", []) if wake < time < end]
        if not closed:
            raise ModelError(f"{name}: the pump never turned on after wake {index + 1}")
        case["pump_on"] = closed[0]
        case["searched"] = any(wake < time < end for time in events.get("trim", []))
        case["edges"] = edges[edges <= end]
        found.append(case)
    return found


def coldstart_us(parameters, folder):
    """Power-up with band search and pump trim, from the enable write to within 100 ppm (us)."""
    edges, events, _ = run_system(parameters, folder, "coldstart", _temperature(parameters),
                                  _temperature(parameters))
    return settle_us(edges, events["enable"][0])


def lock_voltage(parameters, band, temperature, target=TARGET_HZ):
    """The control voltage at which a band runs at the target (3.75 GHz) in the model, beyond the table's ends
    too, and +inf or -inf for a band that stays below or above it from -VDD to 2 VDD."""
    vdd = parameters["vdd"]
    low, high = -vdd, 2 * vdd
    error = lambda control: frequency(parameters, band, control, temperature) - target
    if error(high) < 0:
        return math.inf
    if error(low) > 0:
        return -math.inf
    return brentq(error, low, high, xtol=1e-9)


def placed_offset(vdd, control, side, sign, budget=RELOCK_OFFSET, margin=RELOCK_SIDE_MARGIN):
    """A comparator offset (V) within the budget and in its last code on the side of sign, for which the stored
    code lands on the given side ("above" or "below") of the standby control voltage.

    With an offset of o codes the walk at the preset code K reads ceil(o) - 1, and standby at x codes stores
    ceil(x + o) - 1 less that, which is ceil(x - h) for h = ceil(o) - o. That falls as h grows. It is the code
    above x when h lies below the fraction g of x, so for that side h is put margin codes below g, or at g/2
    where g leaves less room. The lowest code comes with h near 1, which is where it is put for the side below,
    margin codes short of 1."""
    if side not in ("above", "below") or sign not in (1, -1):
        raise ModelError(f"no offset placement for side {side} and sign {sign}")
    step = vdd / 64
    codes = control / step
    fraction = codes - math.floor(codes)
    if side == "above":
        shortfall = fraction - margin if fraction > 2 * margin else fraction / 2
    else:
        shortfall = 1 - margin
    limit = budget / step
    whole = math.floor(limit + shortfall) if sign > 0 else math.ceil(-limit + shortfall)
    return (whole - shortfall) * step


def relock_cases(parameters, folder, gear=None):
    """Wakes from standby on retained codes, one for each of RELOCK_CASES in a single run, each after its own
    calibration. For each, the settling time (us) from the end of standby to within 100 ppm, the offset and the
    offset code that the logic read, the stored and wake codes, when the pump turned on, and the frequency error
    at the wake code. The offsets placed for a side are worked out from the band that the search is expected to
    keep, and a case whose code does not land on its side fails."""
    parameters = _as_dictionary(parameters)
    temperature = parameters["temperature"]
    vdd = parameters["vdd"]
    expected_band = kept_band(parameters, temperature)
    cases = []
    for sign, spread_standby, side in RELOCK_CASES.values():
        offset = sign * RELOCK_OFFSET
        if side is not None:
            target = TARGET_HZ * (SPREAD_BOTTOM / RATIO if spread_standby else 1)
            control = lock_voltage(parameters, expected_band, temperature, target)
            if not math.isfinite(control):
                raise ModelError(f"band {expected_band} does not reach {target / 1e9:.4f} GHz")
            offset = placed_offset(vdd, control, side, sign)
        cases.append((offset, spread_standby))
    edges, events, _ = run_system(parameters, folder, "relock", temperature, temperature,
                                  drift_register(parameters, temperature), cases=cases, gear=gear)
    found = wakes(edges, events, len(cases), "relock")
    band = events["lock_band"][0]
    results = {}
    for (label, (_, spread_standby, side)), (offset, _), case in zip(RELOCK_CASES.items(), cases, found):
        if case["stored_valid"] != 1:
            raise ModelError(f"relock {label}: no code was stored at standby entry")
        if case["searched"]:
            raise ModelError(f"relock {label}: the wake reran the search")
        below = math.floor(case["standby_vctrl_volts"] / vdd * 64)
        if (side == "above" and case["stored_code"] <= below) or (side == "below" and case["stored_code"] > below):
            raise ModelError(f"relock {label}: stored code {case['stored_code']} for vctrl "
                             f"{case['standby_vctrl_volts']:.4f} V at standby is not the code {side} it (offset "
                             f"{offset * 1e3:+.2f} mV, band {band}, {expected_band} expected)")
        results[label] = {
            "relock_us": settle_us(case["edges"], case["wake"]), "offset": offset,
            "offset_code": case["offset_code"], "spread": spread_standby, "stored_code": case["stored_code"],
            "wake_code": case["wake_code"], "pump_on_us": (case["pump_on"] - case["wake"]) * 1e6,
            "standby_vctrl": case["standby_vctrl_volts"], "lock_vctrl": lock_voltage(parameters, band, temperature),
            "start_error_pct": (frequency(parameters, band, case["wake_code"] / 64 * vdd, temperature)
                                / TARGET_HZ - 1) * 100}
    return results


def relock_us(parameters, folder):
    """The worst of the relock cases (us)."""
    return max(case["relock_us"] for case in relock_cases(parameters, folder).values())


def search_preset_code(temperature):
    """The DAC code at which the logic searches the band, one for each quarter of 0 to 110 C."""
    for limit, code in ((28, 29), (55, 31), (83, 33)):
        if int(temperature) < limit:
            return code
    return 35


def kept_band(parameters, temperature):
    """The band that the logic's search keeps at the preset for this temperature, taking the frequencies for the
    counts: four binary steps from band 8, a bit kept while the band is not above 3.75 GHz, then the nearer of
    the last band kept and the slowest band that ran fast (the lower on a tie), with band 0 measured as a fifth
    step if every step ran fast."""
    preset = search_preset_code(temperature) / 64 * parameters["vdd"]
    at = lambda band: frequency(parameters, band, preset, temperature)
    below = above = None
    base, mask, band = 0, 8, 8
    trials = [8]
    while True:
        value = at(band)
        if value <= TARGET_HZ:
            below, base = band, band
        elif above is None or value < at(above):
            above = band
        if mask > 1:
            band = (band if value <= TARGET_HZ else base) | (mask >> 1)
            mask >>= 1
        elif below is None and 0 not in trials:
            band = 0
        else:
            break
        trials.append(band)
    if below is None:
        return above
    if above is None:
        return below
    return below if TARGET_HZ - at(below) <= at(above) - TARGET_HZ else above


def scaled_drift(parameters, scale):
    tempco = [scale * value for value in parameters["vco_tempco"]]
    if max(abs(value) for value in tempco) >= TEMPCO_LIMIT:
        raise ModelError(f"a drift {scale:.3g} times the measured one passes the model's limit of "
                         f"{TEMPCO_LIMIT} per C")
    return dict(parameters, vco_tempco=tempco)


def needed_code(parameters, band=None):
    """The control voltage, in DAC codes, at which the band kept at the calibration temperature (or the given one)
    runs at 3.75 GHz at the wake temperature."""
    if band is None:
        band = kept_band(parameters, SEARCH_CALIBRATION)
    return lock_voltage(parameters, band, SEARCH_WAKE) / parameters["vdd"] * 64


def search_scale(parameters, codes_above=SEARCH_CODES_ABOVE):
    """The least factor on the measured drift for which the band kept at the calibration temperature needs
    codes_above DAC codes above vhi at the wake temperature. The code needed only rises with the factor, because
    a larger drift slows the band when hot and, where the table lies between the two temperatures, also moves
    the search to a lower band when cold."""
    target = WINDOW_CODES[1] + codes_above
    reached = lambda scale: needed_code(scaled_drift(parameters, scale)) >= target

    if reached(1.0):
        return 1.0
    largest = 0.999 * TEMPCO_LIMIT / max(abs(value) for value in parameters["vco_tempco"])
    if not largest > 1 or not reached(largest):
        raise ModelError(f"no drift within the model's limit takes the band kept at {SEARCH_CALIBRATION:g} C "
                         f"{codes_above} codes above vhi at {SEARCH_WAKE:g} C; the case is built for a ring that "
                         "slows as it heats")
    low, high = 1.0, largest
    while high - low > 1e-6 * high:
        middle = 0.5 * (low + high)
        low, high = (low, middle) if reached(middle) else (middle, high)
    return high


def relock_search_cases(parameters, folder, attempts=4, bump=1.03):
    """Calibrated at 0 C and woken at 110 C, with the drift enlarged by search_scale. The wake runs once with the
    drift register that the enlarged drift implies and once with the one that the measured drift implies. Each
    must rerun the search, at once where the wake code leaves the window, or after the close where the ring is too
    far off to align or reaches the rail, and each gives the time (us) from the end of standby to within 100 ppm.

    The band is predicted from the model's table at the preset. Where the run's counts keep a band that needs
    fewer codes, the drift is raised by the factor bump and the case run again."""
    parameters = _as_dictionary(parameters)
    target = WINDOW_CODES[1] + SEARCH_CODES_ABOVE
    scale = search_scale(parameters)
    for _ in range(attempts):
        case = scaled_drift(parameters, scale)
        registers = {"matched": drift_register(case, SEARCH_CALIBRATION),
                     "measured": drift_register(parameters, SEARCH_CALIBRATION)}
        results, short = {}, False
        for label, register in registers.items():
            name = f"relock_search_{label}"
            edges, events, _ = run_system(case, folder, "relock", SEARCH_CALIBRATION, SEARCH_WAKE, register,
                                          name=name)
            [woken] = wakes(edges, events, 1, name)
            band = events["lock_band"][0]
            if not needed_code(case, band) >= target:
                short = True
                break
            if not woken["searched"]:
                raise ModelError(f"{name}: woken at {SEARCH_WAKE:g} C after calibration at "
                                 f"{SEARCH_CALIBRATION:g} C, the loop closed on its retained codes without a new "
                                 "search")
            results[label] = {"relock_search_us": settle_us(woken["edges"], woken["wake"]),
                              "drift_register": register, "wake_code": woken["wake_code"],
                              "relock_band": woken["relock_band"]}
        if not short:
            return {"scale": scale, "band": band, "needed_code": needed_code(case, band),
                    "drift_pct": drift_pct(case["vco_tempco"]), "cases": results}
        scale *= bump
    raise ModelError(f"after {attempts} runs the band kept at {SEARCH_CALIBRATION:g} C still needs fewer than "
                     f"{target} codes at {SEARCH_WAKE:g} C")


def relock_search_us(parameters, folder):
    """The worse of the two wakes of relock_search_cases (us)."""
    found = relock_search_cases(parameters, folder)
    return max(case["relock_search_us"] for case in found["cases"].values())


def spread(parameters, folder):
    """Spread started in lock, with the bench seeds: the depth below 3.75 GHz and the largest departure from the
    programmed triangle, both in % of 3.75 GHz, over one whole triangle."""
    temperature = _temperature(parameters)
    edges, events, words = run_system(parameters, folder, "spread", temperature, temperature, seeded=True)
    start = events["spread"][0]
    return spread_figures(edges, words[:, 0] * 1e-12, words[:, 1] + words[:, 2] / 2 ** 24, start,
                          start + SPREAD_CYCLES * REFERENCE_PERIOD)


def _as_dictionary(parameters):
    if isinstance(parameters, (str, Path)):
        return read_parameters(parameters)
    check_parameters(parameters)
    return parameters


def _temperature(parameters):
    return _as_dictionary(parameters)["temperature"]


# Scenarios as the benches print them: each gives its figures and comment lines

def coldstart_scenario(parameters, folder):
    return {"coldstart_us": coldstart_us(parameters, folder / "coldstart")}, []


def relock_scenario(parameters, folder):
    cases = relock_cases(parameters, folder / "relock")
    worst = max(cases, key=lambda label: cases[label]["relock_us"])
    notes = [f"relock {label}: offset {case['offset'] * 1e3:+.1f} mV read as {case['offset_code']:+d} codes, "
             f"{'spread bottom' if case['spread'] else 'unspread'}, vctrl {case['standby_vctrl']:.4f} V at "
             f"standby against {case['lock_vctrl']:.4f} V in lock, stored code {case['stored_code']}, wake code "
             f"{case['wake_code']}, start {case['start_error_pct']:+.2f}%, pump on at {case['pump_on_us']:.3f} us, "
             f"{case['relock_us']:.3f} us"
             for label, case in cases.items()]
    return {"relock_us": cases[worst]["relock_us"], "relock_start_error_pct": cases[worst]["start_error_pct"]}, notes


def relock_search_scenario(parameters, folder):
    found = relock_search_cases(parameters, folder / "relock_search")
    notes = [f"relock with search: measured drift times {found['scale']:.3f}, band {found['band']} kept at "
             f"{SEARCH_CALIBRATION:g} C needs code {found['needed_code']:.2f} at {SEARCH_WAKE:g} C"]
    notes += [f"relock with search, {label} drift register {case['drift_register']}: wake code "
              f"{case['wake_code']}, band {case['relock_band']} after the rerun, {case['relock_search_us']:.3f} us"
              for label, case in found["cases"].items()]
    return {"relock_search_us": max(case["relock_search_us"] for case in found["cases"].values()),
            "relock_search_drift_pct": found["drift_pct"]}, notes


def spread_scenario(parameters, folder):
    depth, error = spread(parameters, folder / "spread")
    return {"spread_depth_pct": depth, "spread_error_pct": error}, []


SCENARIOS = {"coldstart": coldstart_scenario, "relock": relock_scenario, "relock_search": relock_search_scenario,
             "spread": spread_scenario}


def main(arguments=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run the model's scenarios with the logic and print their figures")
    parser.add_argument("--parameters", required=True, type=Path, help="parameter file of the model")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--only", default=",".join(SCENARIOS), help="comma-separated scenarios")
    args = parser.parse_args(arguments)
    wanted = [name for name in args.only.split(",") if name]
    unknown = [name for name in wanted if name not in SCENARIOS]
    if unknown:
        parser.error(f"unknown scenario {', '.join(unknown)}")
    try:
        parameters = read_parameters(args.parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    failed = False
    for name in wanted:
        try:
            figures, notes = SCENARIOS[name](parameters, args.folder)
        except ModelError as error:
            print(f"model: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        for note in notes:
            print(f"# {note}", flush=True)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
