"""The logic bench: the reset test of pll_logic alone, then every case of the self-checking bench around the
real-number model. It prints failures = N (failed checks, with every error line of a run and every case that made
no check counted as one more), reset_unknown_outputs = N and cpu_min = N."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = ROOT / "model"
MODEL_SOURCES = [MODEL / "pll_core_model.sv", MODEL / "core_detector.sv", MODEL / "core_divider.sv"]
RESET_BENCH = ROOT / "benches" / "logic" / "reset_test.sv"
LOGIC_BENCH = ROOT / "benches" / "logic" / "logic_bench.sv"
CASES_FOLDER = ROOT / "tests" / "cases"
TYPICAL = CASES_FOLDER / "model_plan_tt.txt"
SLOW_CORNER = CASES_FOLDER / "model_plan_ss.txt"
FAST_CORNER = CASES_FOLDER / "model_plan_ff.txt"
STRONG_DRIFT = CASES_FOLDER / "model_drift_15pct.txt"

# Derived parameter files, written for each run from the typical one: every band below 3.75 GHz for the
# calibration that can't succeed, the ring's first edge at once or 1.5 ns after en_vco for the restarts, and the
# pump's currents 40% below or above their own for the trim
DERIVED = {
    "slow_ring": ("every band at half its frequency", lambda parameters: parameters.update(
        vco_band={band: [value * 0.5 for value in table] for band, table in parameters["vco_band"].items()})),
    "restart_early": ("the ring's first edge at en_vco", lambda parameters: parameters.update(ring_start_delay=0.0)),
    "restart_late": ("the ring's first edge 1.5 ns after en_vco",
                     lambda parameters: parameters.update(ring_start_delay=1.5e-9)),
    "pump_weak": ("the pump's currents 40% low", lambda parameters: parameters.update(
        pump_current=[value * 0.6 for value in parameters["pump_current"]])),
    "pump_strong": ("the pump's currents 40% high", lambda parameters: parameters.update(
        pump_current=[value * 1.4 for value in parameters["pump_current"]])),
}

# Case name and the parameter file of the model
CASES = [
    ("cold_start", TYPICAL),
    ("cold_start_hot", SLOW_CORNER),
    ("silent_seeds", TYPICAL),
    ("relock", TYPICAL),
    ("offset_plus", TYPICAL),
    ("offset_minus", TYPICAL),
    ("offset_beyond", TYPICAL),
    ("relock_drift", TYPICAL),
    ("warmed_standby", STRONG_DRIFT),
    ("warmed_standby_compensated", STRONG_DRIFT),
    ("cannot_calibrate", "slow_ring"),
    ("no_divider", TYPICAL),
    ("trim_count_off_by_one", TYPICAL),
    ("standby_in_calibration", TYPICAL),
    ("near_rail_running", TYPICAL),
    ("lock_from_one_percent", TYPICAL),
    ("close_fast", SLOW_CORNER),
    ("restart_early", "restart_early"),
    ("restart_late", "restart_late"),
    ("pinned_in_lock", TYPICAL),
    ("pinned_from_close", TYPICAL),
    ("spread", TYPICAL),
    ("pump_weak", "pump_weak"),
    ("pump_strong", "pump_strong"),
    ("clamped_codes", TYPICAL),
    ("rerun_from_trim", TYPICAL),
    ("standby_in_trim", TYPICAL),
    ("flag_after_every_lock", TYPICAL),
    ("standby_in_every_rerun", TYPICAL),
    ("reruns_over_short_wakes", TYPICAL),
    ("ratio_writes", TYPICAL),
    ("ratio_low_to_high", TYPICAL),
    ("ratio_high_to_low", TYPICAL),
    ("ratio_low_to_high_ss", SLOW_CORNER),
    ("ratio_high_to_low_ss", SLOW_CORNER),
    ("ratio_low_to_high_ff", FAST_CORNER),
    ("ratio_high_to_low_ff", FAST_CORNER),
]

ERROR_LINE = re.compile(r"^\s*(ERROR|FATAL|Error|Fatal|VVP ERROR|Internal error)\b")


class LogicBenchError(Exception):
    """A build or run of the logic benches that gives no figure."""


def single_count(text, name):
    """The one 'name = N' line of a run's output, N a whole number of zero or more."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise LogicBenchError(f"no '{name} = N' line in the output")
    if len(values) > 1:
        raise LogicBenchError(f"{len(values)} '{name} = N' lines in the output")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicBenchError(f"'{name} = {values[0]}' is not a whole number")
    return int(values[0])


def error_lines(text):
    """Lines that the simulator or an assertion printed as errors."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]


def check_count(text):
    """Lines of a case that report a check, passed or failed."""
    return sum(1 for line in text.splitlines() if line.startswith(("pass:", "FAIL:")))


def bench_failures(text):
    """Failed checks of one case: its own count, which must match its FAIL lines, plus every error line, plus one
    if the case checked nothing."""
    failures = single_count(text, "failures")
    failed_checks = sum(1 for line in text.splitlines() if line.startswith("FAIL:"))
    if failed_checks != failures:
        raise LogicBenchError(f"failures = {failures} but {failed_checks} FAIL lines")
    if not re.search(r"^case \w+$", text, re.MULTILINE):
        raise LogicBenchError("the run names no case")
    return failures + len(error_lines(text)) + (0 if check_count(text) else 1)


def reset_unknowns(text):
    """Unknown output bits of the reset test. An error line makes the test unusable."""
    errors = error_lines(text)
    if errors:
        raise LogicBenchError(f"reset test: {errors[0]}")
    return single_count(text, "reset_unknown_outputs")


def run(command, folder, log):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise LogicBenchError(f"{command[0]} is not installed") from error
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    return done.returncode, text


def build(sources, image, folder, include=None):
    command = ["iverilog", "-g2012", "-o", image]
    if include:
        command += ["-I", include]
    code, text = run(command + list(sources), folder, f"{Path(image).stem}.build.log")
    if code != 0 or not (folder / image).is_file():
        raise LogicBenchError(f"iverilog failed on {Path(image).stem}: {text.strip()}")


def simulate(image, plusargs, folder, log):
    code, text = run(["vvp", "-n", image, *(f"+{key}={value}" for key, value in plusargs.items())], folder, log)
    if code != 0:
        raise LogicBenchError(f"{log}: vvp exited with {code}: {text.strip()[-400:]}")
    return text


def derived_parameters(name, folder):
    """A derived parameter file of DERIVED, written into the run folder."""
    sys.path.insert(0, str(ROOT))
    from pllbench.model import ModelError, read_parameters, write_parameters

    what, change = DERIVED[name]
    try:
        parameters = read_parameters(TYPICAL)
        change(parameters)
        return write_parameters(parameters, folder / f"{name}.txt",
                                f"{TYPICAL.name} with {what}, written by pllbench/logic.py")
    except ModelError as error:
        raise LogicBenchError(str(error)) from error


def run_bench(cases, folder):
    try:
        build([RESET_BENCH, *RTL], "reset_test.vvp", folder)
        unknown = reset_unknowns(simulate("reset_test.vvp", {}, folder, "reset_test.log"))

        build([LOGIC_BENCH, *MODEL_SOURCES, *RTL], "logic_bench.vvp", folder, include=MODEL)
        failures = 0
        for name, source in cases:
            parameters = derived_parameters(source, folder) if source in DERIVED else source
            text = simulate("logic_bench.vvp", {"case": name, "parameters": parameters}, folder, f"{name}.log")
            failed = bench_failures(text)
            failures += failed
            checks = check_count(text)
            print(f"case {name}: {failed} failed of {checks} checks" if checks else
                  f"case {name}: no checks, counted as a failure", flush=True)
            for line in text.splitlines():
                if line.startswith("FAIL:") or ERROR_LINE.match(line):
                    print(f"    {line.strip()}", flush=True)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--only", help="comma-separated cases of the model bench")
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = CASES
    if args.only:
        wanted = args.only.split(",")
        unknown = sorted(set(wanted) - {name for name, _ in CASES})
        if unknown:
            parser.error(f"unknown case {', '.join(unknown)}")
        cases = [case for case in CASES if case[0] in wanted]

    started = measure.children_cpu_seconds()
    try:
        return run_bench(cases, folder)
    finally:
        print(f"cpu_min = {(measure.children_cpu_seconds() - started) / 60:.4g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
