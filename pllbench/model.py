"""Real-number model of the analog core: its parameter file, its builds and runs, and the figures taken from its
oscillator edges."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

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
           "dac_tau", "comparator_offset", "comparator_delay", "detector_offset", "detector_overlap",
           "detector_gain", "dead_zone", "pump_mismatch", "retimer_delay", "ring_start_delay", "vco_temperature"]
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


def read_events(path):
    """Events of the system bench, each name with its times in order (s), and the band, trim and code at the
    end (final_band, final_trim, final_code)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    events = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: unreadable event '{line}'")
        value = _number(fields[1], f"{path}:{number}")
        events.setdefault(fields[0], []).append(value if fields[0].startswith("final_") else value * 1e-12)
    return events


# Measurements

def settle_us(edges, start, target=TARGET_HZ):
    """Time in us from start (s) to the edge from which the frequency averaged over 32 reference cycles stays
    within 100 ppm of the target to the end of the record, as measure.settle_time defines it."""
    edges = np.asarray(edges, float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ModelError("the oscillator edges are too few or not in order")
    try:
        settle = measure.settle_time(edges, start, target, SETTLE_PPM, SETTLE_CYCLES * REFERENCE_PERIOD)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if math.isnan(settle):
        last = measure.frequency(edges, edges[-1] - SETTLE_CYCLES * REFERENCE_PERIOD, edges[-1])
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
                   seeds=BENCH_SEEDS, folder=None, name="state"):
    """The model started in lock, with the modulator setting the moduli from the given seeds.

    At the start vctrl and vc1 hold the given voltages and the ring starts on the edge that ends a divider
    cycle, so that the first feedback edge comes lead (s) after the first reference edge without a step. The
    reference is delayed by step (s) from its first edge on, and the modulator leaves reset before the first
    feedback edge. Returns, for each reference cycle from the first comparison to the given number of cycles
    after it, the phase error (feedback edge minus reference edge, s), vctrl and vc1 on the falling reference
    edge (V), and the divider's modulus for the cycle that the feedback edge starts."""
    if folder is None:
        raise ModelError("run_from_state needs a folder of its own")
    if not 0 <= band < BANDS or not 0 <= trim < TRIMS:
        raise ModelError(f"band {band} or trim {trim} outside 0 to 15")
    if abs(lead) > 1.5e-9 or abs(step) > 1.5e-9:
        raise ModelError("lead and step must lie within 1.5 ns")
    if len(seeds) != 3 or any(not 0 <= seed < 2 ** 24 for seed in seeds):
        raise ModelError("three 24-bit seeds are needed")
    folder = Path(folder).resolve()
    parameters, path = prepare(parameters, folder, f"{name}_parameters.txt", "parameters of a model run in lock")
    image = build("state", folder)
    record = folder / f"{name}.txt"
    simulate(image, {
        "parameters": path, "vctrl": f"{vctrl:.9f}", "vc1": f"{vc1:.9f}", "lead_ps": f"{lead * 1e12:.4f}",
        "step_ps": f"{step * 1e12:.4f}", "ratio": f"{ratio:.9f}", "cycles": int(cycles), "band": int(band),
        "trim": int(trim), "seed1": f"{seeds[0]:06x}", "seed2": f"{seeds[1]:06x}", "seed3": f"{seeds[2]:06x}",
        "out": record}, folder, name)
    table = read_numbers(record, 7, header=True)
    if table.shape[0] != cycles + 1 or np.any(table[:, 0] != np.arange(cycles + 1)):
        raise ModelError(f"{record}: expected cycles 0 to {cycles}")
    return {"reference": table[:, 1] * 1e-12, "feedback": table[:, 2] * 1e-12, "phase_error": table[:, 3] * 1e-12,
            "vctrl": table[:, 4], "vc1": table[:, 5], "modulus": table[:, 6].astype(int)}


# Scenarios with the logic

LOCK_LIMIT = 15e-6
AFTER_LOCK = 2e-6
STANDBY = 1e-6
SPREAD_CYCLES = 8192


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


def run_system(parameters, folder, scenario, calibration_temperature, wake_temperature, drift=0, seeded=True,
               name=None):
    """One run of the logic around the model. Returns the oscillator edges (s), the events (s) and, for the
    spread, the ratio words given to the modulator."""
    folder = Path(folder).resolve()
    name = name or scenario
    parameters, path = prepare(parameters, folder, f"{name}_parameters.txt", f"parameters of the {name} run")
    image = build("system", folder)
    plusargs = {
        "parameters": path, "scenario": scenario, "edges": folder / f"{name}_edges.txt",
        "events": folder / f"{name}_events.txt", "calibration_temperature": f"{calibration_temperature:.3f}",
        "wake_temperature": f"{wake_temperature:.3f}", "lock_limit_ps": f"{LOCK_LIMIT * 1e12:.1f}",
        "after_lock_ps": f"{AFTER_LOCK * 1e12:.1f}", "standby_ps": f"{STANDBY * 1e12:.1f}",
        "spread_ps": f"{(SPREAD_CYCLES + 256) * REFERENCE_PERIOD * 1e12:.1f}", "drift": int(drift),
        "seeds": int(bool(seeded))}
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


def coldstart_us(parameters, folder):
    """Power-up with band search and pump trim, from the enable write to within 100 ppm (us)."""
    edges, events, _ = run_system(parameters, folder, "coldstart", _temperature(parameters),
                                  _temperature(parameters))
    return settle_us(edges, events["enable"][0])


def relock_us(parameters, folder):
    """Wake from standby on retained codes to within 100 ppm (us). The stored code carries the comparator's
    offset, so the wake runs with the offset in each direction and the worse figure is returned."""
    parameters = _as_dictionary(parameters)
    results = []
    for sign, label in ((1, "plus"), (-1, "minus")):
        case = dict(parameters, comparator_offset=sign * abs(parameters["comparator_offset"]))
        temperature = _temperature(case)
        edges, events, _ = run_system(case, folder, "relock", temperature, temperature,
                                      drift_register(case, temperature), name=f"relock_{label}")
        results.append(settle_us(edges, events["wake"][0]))
    return max(results)


def searched_after(events, time):
    """Whether a calibration ran after the given time: its trim sets the divider to 8 under preset."""
    return any(start > time for start in events.get("trim", []))


def relock_search_us(parameters, folder, calibration_temperature=0.0, wake_temperature=110.0):
    """Wake after the die moved from the calibration to the wake temperature in standby, to within 100 ppm (us).
    The figure stands only for a wake that reran the search, which is checked."""
    parameters = _as_dictionary(parameters)
    edges, events, _ = run_system(parameters, folder, "relock", calibration_temperature, wake_temperature,
                                  drift_register(parameters, calibration_temperature), name="relock_search")
    wake = events["wake"][0]
    if not searched_after(events, wake):
        raise ModelError(f"woken at {wake_temperature:g} C after calibration at {calibration_temperature:g} C, "
                         "the loop closed on its retained codes without a new search")
    return settle_us(edges, wake)


def spread(parameters, folder):
    """Spread started in lock: the depth below 3.75 GHz and the largest departure from the programmed triangle,
    both in % of 3.75 GHz, over one whole triangle."""
    temperature = _temperature(parameters)
    edges, events, words = run_system(parameters, folder, "spread", temperature, temperature)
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


FIGURES = {
    "coldstart_us": lambda parameters, folder: coldstart_us(parameters, folder / "coldstart"),
    "relock_us": lambda parameters, folder: relock_us(parameters, folder / "relock"),
    "relock_search_us": lambda parameters, folder: relock_search_us(parameters, folder / "relock_search"),
    "spread": lambda parameters, folder: spread(parameters, folder / "spread"),
}


def main(arguments=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run the model's scenarios with the logic and print their figures")
    parser.add_argument("--parameters", required=True, type=Path, help="parameter file of the model")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--only", default=",".join(FIGURES), help="comma-separated scenarios")
    args = parser.parse_args(arguments)
    wanted = [name for name in args.only.split(",") if name]
    unknown = [name for name in wanted if name not in FIGURES]
    if unknown:
        parser.error(f"unknown scenario {', '.join(unknown)}")
    failed = False
    parameters = None
    try:
        parameters = read_parameters(args.parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in wanted:
        try:
            value = FIGURES[name](parameters, args.folder)
        except ModelError as error:
            print(f"model: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        if name == "spread":
            print(f"spread_depth_pct = {value[0]:.6g}\nspread_error_pct = {value[1]:.6g}", flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
