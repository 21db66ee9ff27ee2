#!/usr/bin/env python3
"""Write doc/wire_loads.md from one signoff run: each figure at the nominal and the doubled wire load."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import oscillator  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
NOMINAL, DOUBLED = 0.15e-15, 0.3e-15
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# figure, unit, limit text, worse direction, source
FIGURES = [
    ("f_min_ghz", "GHz", "at most 3.2", +1, "grid"),
    ("f_max_ghz", "GHz", "at least 4.4", -1, "grid"),
    ("overlap_min_pct", "%", "at least 3", -1, "grid"),
    ("bw_min_mhz", "MHz", "at least 3", -1, "blocks"),
    ("bw_max_mhz", "MHz", "at most 5", +1, "blocks"),
    ("pm_min_deg", "deg", "at least 50", -1, "blocks"),
    ("static_phase_error_ps", "ps", "at most 30 (stretch)", +1, "mismatch"),
]
LIMITS = {"f_min_ghz": (None, 3.2), "f_max_ghz": (4.4, None), "overlap_min_pct": (3, None),
          "bw_min_mhz": (3, None), "bw_max_mhz": (None, 5), "pm_min_deg": (50, None),
          "static_phase_error_ps": (None, 30)}
NAMES = {"f_min_ghz": "range_low", "f_max_ghz": "range_high", "overlap_min_pct": "band_overlap",
         "bw_min_mhz": "bandwidth_low", "bw_max_mhz": "bandwidth_high", "pm_min_deg": "phase_margin",
         "static_phase_error_ps": "static_phase_error"}
REMEDIES = {"f_min_ghz": "one more band at the bottom of the bank, or a wider fine range",
            "f_max_ghz": "wider devices in the ring's stages, whose own capacitance then outweighs the wire's",
            "overlap_min_pct": "a smaller band step",
            "bw_min_mhz": "a larger trim target count, which raises the pump current for every band",
            "bw_max_mhz": "a smaller trim target count",
            "pm_min_deg": "a larger ratio of C1 to C2",
            "static_phase_error_ps": "a lower gm/Id in the pump's copying devices (more gate drive or degeneration), "
                                     "because the specification's mismatch does not shrink with device size"}


def header_point(folder):
    """(corner, temperature, cwire) of a run folder, from the header that signoff wrote there."""
    header = Path(folder, "header.spice")
    if not header.is_file():
        raise MeasureError(f"{header} is missing")
    text = header.read_text()
    corner = re.search(r"7nm_(\w\w)\.pm", text)
    temp = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)", text)
    cwire = re.search(r"(?m)^\.param\s+cwire\s*=\s*([-+0-9.eE]+)", text)
    if not (corner and temp and cwire):
        raise MeasureError(f"{header} lacks the process, .temp or cwire")
    return corner.group(1).lower(), float(temp.group(1)), float(cwire.group(1))


def bench_values(folder):
    log = Path(folder, "command.log")
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return {name: float(value) for name, value in VALUE.findall(log.read_text(errors="replace"))}


def grid_values(folder):
    """Range and overlap from the tuning grid that the blocks bench saved."""
    path = Path(folder, "oscillator", "grid.csv")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 17:
        raise MeasureError(f"{path} has {data.shape[1]} columns, not 17")
    grid = oscillator.Grid(data[:, 0], data[:, 1:].T)
    return {"f_min_ghz": grid.low[0] / 1e9, "f_max_ghz": grid.high[-1] / 1e9, "overlap_min_pct": oscillator.overlap_pct(grid)}


def runs(spec, bench):
    """{(corner, cwire): folder} of one bench's runs at the corner's own temperature."""
    found = {}
    for folder in sorted(Path(spec, bench).iterdir()) if Path(spec, bench).is_dir() else []:
        if folder.is_dir() and (folder / "header.spice").is_file():
            corner, temp, cwire = header_point(folder)
            found.setdefault((corner, round(cwire * 1e18)), []).append((temp, folder))
    return found


def collect(spec):
    """{figure: {(corner, load): value}} over the three corners at both loads."""
    table = {name: {} for name, *_ in FIGURES}
    sources = {"blocks": runs(spec, "blocks"), "mismatch": runs(spec, "mismatch")}
    for name, _, _, _, source in FIGURES:
        bench = "blocks" if source == "grid" else source
        for corner in CORNERS:
            for load in (NOMINAL, DOUBLED):
                entries = sources[bench].get((corner, round(load * 1e18)))
                if not entries:
                    raise MeasureError(f"no {bench} run at {corner} with cwire {load:g}")
                folder = entries[0][1]
                values = grid_values(folder) if source == "grid" else bench_values(folder)
                if name not in values:
                    raise MeasureError(f"{folder} printed no {name}")
                table[name][(corner, load)] = values[name]
    return table


def meets(name, value):
    low, high = LIMITS[name]
    return (low is None or value >= low) and (high is None or value <= high)


def report(table, run):
    lines = [f"<!-- Generated by tools/wire_loads.py from {run}; do not edit by hand. -->",
             "# Wire loads doubled",
             "",
             "Every local net of the schematic carries an estimated wire load of 0.15 fF. Because no analog block is "
             "drawn on this kit, the layout step of the design is this check: the same benches run again with 0.3 fF "
             "on every net. The binding rows stay at 0.15 fF, and the rows at 0.3 fF are printed beside them and "
             "gate nothing. The figures below are schematic figures from " + run + ". Range and overlap come from the "
             "tuning grid on `oscillator_core` at the corner's own temperature, the bandwidth and phase margin from "
             "the linear model over every band in range with the blocks measured at that load, and the static phase "
             "error from the mismatch bench (worst of 20 seeds).",
             "",
             "| Figure | Limit | Corner | 0.15 fF | 0.3 fF | Move | Met at 0.3 fF |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for name, unit, limit, _, _ in FIGURES:
        for corner in CORNERS:
            nominal, doubled = table[name][(corner, NOMINAL)], table[name][(corner, DOUBLED)]
            move = doubled - nominal
            share = f" ({move / nominal * 100:+.1f}%)" if nominal else ""
            met = meets(name, doubled)
            if not met:
                misses.append((name, corner, doubled, unit, meets(name, nominal)))
            lines.append(f"| {NAMES[name]} ({unit}) | {limit} | {corner} | {nominal:.4g} | {doubled:.4g} | "
                         f"{move:+.3g}{share} | {'yes' if met else 'no'} |")
    lines.append("")
    if misses:
        lines.append("At 0.3 fF these figures miss their limits:")
        lines.append("")
        for name, corner, value, unit, nominal_met in misses:
            low, high = LIMITS[name]
            if low is not None and value < low:
                gap = f"{low - value:.3g} {unit} short of its limit"
            else:
                gap = f"{value - high:.3g} {unit} over its limit"
            already = "" if nominal_met else ", and it misses at 0.15 fF as well"
            lines.append(f"- {NAMES[name]} at {corner}: {value:.4g} {unit}, {gap}{already}. It would be restored by "
                         f"{REMEDIES[name]}.")
        lines.append("")
    else:
        lines.append("Every figure above still meets its limit with the wire loads doubled.")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, build/signoff/fabric_pll/spec")
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'CI on a clean clone of abc1234'")
    parser.add_argument("--out", type=Path, default=Path("doc/wire_loads.md"))
    args = parser.parse_args()
    try:
        text = report(collect(args.spec), args.run)
    except MeasureError as error:
        sys.exit(f"wire-load report: {error}")
    args.out.write_text(text)


if __name__ == "__main__":
    main()
