"""Static phase error of the detector and pump under threshold mismatch, over fixed seeds."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, linear, loop, measure, ngspice, oscillator, pump
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SEEDS = tuple(range(1, 21))
SIGMA = 10e-3
CELLS = ("pfd", "charge_pump")

# Offsets of the feedback edge around lock (ps). Each point runs one cycle of transition and then one measured
# cycle, because about 5% of a cycle's net charge flows in the cycle after it. The inner points stay 25 ps from
# zero, outside the region where the reset of two nearly equal pulses bends the characteristic, and the outer ones
# sit far enough beyond them that the numerical noise of a point's charge (about 0.02 fC) moves a slope by 1%.
PHASES_PS = (-100, -25, 25, 100)
SETTLE_CYCLES = 0
TRANSITION_CYCLES = 1
CYCLES = 1
STEPS = (100e-12, 25e-12)


# Mismatch

def transistors(netlist, cells=CELLS):
    """(cell, instance) of every transistor of the cells, cell by cell in the given order and in netlist order
    within each."""
    found = {cell: None for cell in cells}
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            current = words[1].lower()
            if current in found:
                if found[current] is not None:
                    raise MeasureError(f"the netlist defines {current} twice")
                found[current] = []
        elif keyword == ".ends":
            current = None
        elif current in found and keyword[0] == "n":
            found[current].append(words[0])
    missing = [cell for cell, names in found.items() if not names]
    if missing:
        raise MeasureError(f"no transistor of {', '.join(missing)} in the netlist")
    return [(cell, name) for cell in cells for name in found[cell]]


def draw(seed, devices, sigma=SIGMA):
    """{device: threshold offset in V}, normal with the given sigma, from numpy's default generator."""
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    return dict(zip(devices, offsets))


def with_mismatch(netlist, offsets):
    """The netlist with delvtrand on every transistor named in offsets {(cell, instance): V}.

    The parameter goes on the device's first line ahead of any inline comment, so that continuation lines and
    comments stay as they are."""
    lines, used, current = [], set(), None
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif keyword == ".ends":
            current = None
        elif words and (current, words[0]) in offsets:
            key = (current, words[0])
            if key in used:
                raise MeasureError(f"{key[1]} appears twice in {current}")
            body, comment = re.match(r"^(.*?)(\s*[$;].*)?$", line).groups()
            if re.search(r"(?i)\bdelvtrand\s*=", body):
                raise MeasureError(f"{key[1]} in {current} already carries delvtrand")
            line = f"{body} delvtrand={offsets[key]:.6e}{comment or ''}"
            used.add(key)
        lines.append(line)
    left = set(offsets) - used
    if left:
        raise MeasureError(f"{len(left)} transistors not found, such as {sorted(left)[0]}")
    return "\n".join(lines) + "\n"


# Schedule and measurement

def schedule(phases_ps=PHASES_PS, settle=SETTLE_CYCLES, transition=TRANSITION_CYCLES, cycles=CYCLES):
    """Reference and feedback edge times with clean edges, and the first measured cycle of each point.

    The modulator is silent at 12.0 with the product's zero seeds, so every feedback edge sits at its point's
    offset. One edge pair after the last point closes its window."""
    offsets, firsts = [0.0] * settle, []
    for phase in phases_ps:
        offsets += [phase * 1e-12] * (transition + cycles)
        firsts.append(len(offsets) - cycles)
    offsets.append(offsets[-1])
    reference = pump.START + np.arange(len(offsets)) * pump.REFERENCE_PERIOD
    feedback = reference + np.array(offsets)
    stop = max(reference[-1], feedback[-1]) + pump.REFERENCE_PERIOD / 2 + 2 * pump.EDGE
    return reference, feedback, firsts, stop


def side_lines(phase, current):
    """Slope and zero of a line through the points at positive offsets, and of one through those at negative
    offsets. The point at zero, where the longer pulse changes sides, is left out."""
    phase, current = pump.sorted_points(phase, current)
    lines = []
    for side in (phase > 0, phase < 0):
        if np.count_nonzero(side) < 2:
            raise MeasureError("fewer than two points on one side of zero")
        slope, intercept = np.polyfit(phase[side], current[side], 1)
        if not slope > 0:
            raise MeasureError(f"the charge falls with the offset on one side ({slope:.3g} A/s)")
        lines.append((float(slope), float(-intercept / slope)))
    return lines


def static_error(phase, current):
    """Offset of the feedback edge (s, positive when it lags) at which the net pump charge of a cycle is zero.

    The charge against the offset is two lines, with the up current as the slope above the offset at which the
    longer pulse changes from down to up, and the down current below it. When the up slope is the larger, the
    charge is the greater of the two lines at every offset, so it crosses zero where the first of them does.
    Otherwise it is the lesser, which crosses where the last one does."""
    (up, up_zero), (down, down_zero) = side_lines(phase, current)
    return min(up_zero, down_zero) if up >= down else max(up_zero, down_zero)


def side_currents(phase, current, period=pump.REFERENCE_PERIOD):
    """Effective up and down currents (A), the slopes of the net charge a cycle against the offset."""
    (up, _), (down, _) = side_lines(phase, current)
    return up * period, down * period


def worst(values):
    """(key, value) of the value of largest magnitude in {key: value}; the first key wins a tie."""
    if not values:
        raise MeasureError("no value to take the worst of")
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a value is not a number")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def spread_pct(values):
    """Sample standard deviation over the mean, in %."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not values.mean() > 0:
        raise MeasureError("a spread needs two or more positive values")
    return float(100 * values.std(ddof=1) / values.mean())


# Filter and oscillator gain

def filter_values(corner):
    """R1, C1 and C2 of loop_filter in the corner's cell netlist, with the corner's rspread and cspread."""
    try:
        rspread, cspread = corner.params["rspread"], corner.params["cspread"]
    except KeyError as error:
        raise MeasureError(f"the corner has no {error.args[0]}") from None
    if not corner.netlist.is_file():
        raise MeasureError(f"{corner.netlist} is missing")
    r1, c1, c2 = loop.filter_values(corner.netlist)
    return r1 * rspread, c1 * cspread, c2 * cspread


def secant(controls, frequencies):
    """Gain (Hz/V) between the first and the last of two control voltages."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if controls.shape != (2,) or frequencies.shape != (2,):
        raise MeasureError(f"a secant needs two points, not {controls.size} and {frequencies.size}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("the ring does not run at both of the trim's codes")
    if not controls[1] > controls[0]:
        raise MeasureError("the trim's control voltages are not in rising order")
    gain = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    if not gain > 0:
        raise MeasureError(f"the band falls from {frequencies[0] / 1e9:.4f} to {frequencies[1] / 1e9:.4f} GHz "
                           f"between the trim's codes")
    return float(gain)


def oscillator_gain(corner):
    """The band that the search keeps at the corner's preset, and its gain between the trim's codes (Hz/V)."""
    folder = corner.folder / "oscillator"
    folder.mkdir(parents=True, exist_ok=True)
    nodeset = oscillator.bias_nodes(corner, folder)
    band, _ = oscillator.choose_band(corner, folder, nodeset)
    controls = oscillator.window_controls(corner.vdd, oscillator.TRIM_CODES)
    frequencies = oscillator.band_frequencies(corner, band, controls, folder, nodeset, name=f"gain_b{band:02d}")
    return band, secant(controls, frequencies)


def bandwidth_mhz(icp, kvco, passives):
    """Closed-loop bandwidth of the linear model with the pump current, the gain and the filter (R1, C1, C2)."""
    r1, c1, c2 = passives
    loop_model = linear.Loop(icp=icp, kvco=kvco, ratio=linear.RATIO, r1=r1, c1=c1, c2=c2)
    return linear.bandwidth_hz(loop_model) / 1e6


# Runs

def seeded(corner, netlist, seed, name):
    """The corner with a cell netlist that carries the seed's mismatch, written into the corner's folder."""
    path = corner.folder / f"{name}_cells.spice"
    path.write_text(with_mismatch(netlist, draw(seed, transistors(netlist))))
    return corners.Corner(corner.header, path, corner.folder, corner.vdd, corner.temp, corner.name, corner.params)


def read_points(corner, name, stop, firsts, cycles, phases_ps):
    """Net charge a cycle, as a mean current, and mean offset of every point, from a run's record."""
    waves = pump.record_of(corner, name, pump.CHARACTERISTIC, stop)
    check_reset(waves, corner.vdd)
    return pump.analyse(waves, corner.vdd, firsts, cycles, phases_ps)


def check_reset(waves, vdd, longest=pump.REFERENCE_PERIOD / 2):
    """Refuses a record in which up or dn stayed high for longer than longest, so that the detector missed a
    reset."""
    for side in ("up", "dn"):
        pulses = pump.high_intervals(waves["time"], waves[f"v({side})"], vdd / 2)
        long = pulses[pulses[:, 1] - pulses[:, 0] > longest]
        if long.size:
            start, stop = long[0]
            raise MeasureError(f"{side} stayed high from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, so the detector "
                               f"missed a reset")


def operating_point(path):
    """{node: V} of an operating point that ngspice wrote as an ASCII raw file, without internal device nodes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    fields = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [lines[start + index].split() for index in range(count)]
        words = " ".join(lines[values:]).split()
        numbers = [float(word) for word in words[1:]]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} is not an operating point in ASCII") from None
    if points != 1 or len(numbers) != count or words[0] != "0" or any(len(name) != 3 for name in names):
        raise MeasureError(f"{path} holds {len(numbers)} values of {points} points for {count} variables")
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{path} holds a value that is not a number")
    found = {name[1]: value for name, value in zip(names, numbers) if name[2] == "voltage" and "#" not in name[1]}
    if not found:
        raise MeasureError(f"{path} holds no node voltage")
    return found


def nodeset(voltages):
    names = sorted(voltages)
    return "".join(f"{'.nodeset' if index == 0 else '+'} " + " ".join(f"{name}={voltages[name]:.6e}" for name in
                   names[index:index + 6]) + "\n" for index in range(0, len(names), 6))


def find_operating_point(corner, name="operating_point"):
    """Operating point of the nominal deck. Every run starts its Newton iterations from it and finds its own
    operating point in a few, where gmin and source stepping from zero take a third of a run."""
    reference, feedback, firsts, stop = schedule()
    deck = pump.characteristic_deck(corner, reference, feedback, stop, f"{name}.txt")
    control = re.search(r"(?s)\n\.control\n.*?\n\.endc\n", deck)
    if not control or deck.count("\n.control\n") != 1:
        raise MeasureError("the characteristic deck has no single control section")
    raw = f"{name}.raw"
    deck = deck.replace(control.group(0), f"\n.control\nset filetype=ascii\nop\nwrite {raw} all\n.endc\n")
    ngspice.run(deck, corner.folder, name)
    return operating_point(corner.folder / raw)


def run_points(corner, name, start, phases_ps=PHASES_PS, steps=STEPS, **timing):
    """The points of one run, its Newton iterations started at the voltages in start. A run that stops with a
    time step too small is run again with the next, shorter, step limit."""
    reference, feedback, firsts, stop = schedule(phases_ps, **timing)
    for attempt, step in enumerate(steps):
        deck = pump.characteristic_deck(corner, reference, feedback, stop, f"{name}.txt", step)
        if deck.count("\n.tran ") != 1:
            raise MeasureError("the characteristic deck has no single .tran line")
        try:
            ngspice.run(deck.replace("\n.tran ", f"\n{nodeset(start)}.tran ", 1), corner.folder, name)
            break
        except SimulationError:
            log = corner.folder / f"{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            if attempt == len(steps) - 1 or "Timestep too small" not in text:
                raise
            print(f"# {name}: time step too small with steps of up to {step * 1e12:g} ps, run again with "
                  f"{steps[attempt + 1] * 1e12:g} ps", flush=True)
    return read_points(corner, name, stop, firsts, timing.get("cycles", CYCLES), phases_ps)


def result(points):
    """Static phase error and effective up and down currents of a run's points."""
    phase = [point["phase"] for point in points]
    current = [point["current"] for point in points]
    up, down = side_currents(phase, current)
    return {"error": static_error(phase, current), "up": up, "down": down}


def summary(results):
    """The bench's figures over the seeds' results, in the order printed."""
    if len(results) < 2:
        raise MeasureError(f"{len(results)} seeds measured, two or more needed")
    seed, error = worst({seed: found["error"] for seed, found in results.items()})
    figures = {"static_phase_error_ps": abs(error) * 1e12,
               "icp_up_spread_pct": spread_pct([found["up"] for found in results.values()]),
               "icp_dn_spread_pct": spread_pct([found["down"] for found in results.values()]),
               "icp_mismatch_worst_pct": max(found["mismatch"] for found in results.values())}
    if all("bandwidth" in found for found in results.values()):
        bandwidths = [found["bandwidth"] for found in results.values()]
        figures.update(bw_seed_min_mhz=min(bandwidths), bw_seed_max_mhz=max(bandwidths))
    return figures


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first few seeds only, by hand")
    args = parser.parse_args()
    if args.corner:
        corner = corners.by_hand(args.corner, ROOT / "build" / "mismatch" / args.corner)
    else:
        corner = corners.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    before = measure.children_cpu_seconds()
    status = 1

    try:
        netlist = corner.netlist.read_text()

        # The static error does not need the filter or the gain, so a failure here costs only the bandwidths and
        # fails the bench after the seeds have run
        gain_failure, kvco = None, None
        try:
            passives = filter_values(corner)
            band, kvco = oscillator_gain(corner)
        except (MeasureError, SimulationError) as error:
            gain_failure = error
            print(f"# no bandwidth over the seeds: {error}", flush=True)
        else:
            r1, c1, c2 = passives
            print(f"# loop_filter at the corner: R1 {r1 / 1e3:.4g} kohm, C1 {c1 * 1e12:.4g} pF, "
                  f"C2 {c2 * 1e12:.4g} pF", flush=True)
            figure("band", band)
            figure("kvco_ghz_per_v", kvco / 1e9)

        # Nominal circuit
        start = find_operating_point(corner)
        nominal = result(run_points(corner, "nominal", start))
        print(f"# nominal: up {nominal['up'] * 1e6:.3f} uA, down {nominal['down'] * 1e6:.3f} uA", flush=True)
        figure("static_phase_error_nominal_ps", nominal["error"] * 1e12)

        # Seeds
        results, failures = {}, {}
        for seed in SEEDS[:args.seeds]:
            name = f"seed{seed:02d}"
            try:
                found = result(run_points(seeded(corner, netlist, seed, name), name, start))
            except (MeasureError, SimulationError) as error:
                failures[seed] = error
                print(f"# seed {seed}: no figure, {error}", flush=True)
                continue
            found["mismatch"] = pump.mismatch_pct(found["up"], found["down"])
            line = (f"# seed {seed}: static phase error {found['error'] * 1e12:+.2f} ps, up {found['up'] * 1e6:.3f} "
                    f"uA, down {found['down'] * 1e6:.3f} uA, mismatch {found['mismatch']:.2f}%")
            if kvco is not None:
                found["bandwidth"] = bandwidth_mhz((found["up"] + found["down"]) / 2, kvco, passives)
                line += f", bandwidth {found['bandwidth']:.3f} MHz"
            results[seed] = found
            print(line, flush=True)

        # A seed without a figure leaves the worst unknown, so the other seeds' figures are only comments
        if len(results) >= 2:
            note = f"# worst seed {worst({seed: found['error'] for seed, found in results.items()})[0]}"
            if kvco is not None:
                note += (f"; bandwidth at band {band}, {kvco / 1e9:.4g} GHz/V, N {linear.RATIO} and each seed's "
                         f"mean of up and down at pump trim {pump.TRIM_CODE}")
            print(note, flush=True)
        for name, value in summary(results).items():
            if failures:
                print(f"# {name} over {len(results)} seeds: {value:.6g}", flush=True)
            else:
                figure(name, value)
        if failures:
            raise MeasureError(f"{len(failures)} of {len(failures) + len(results)} seeds gave no figure "
                               f"(seeds {', '.join(map(str, failures))})")
        if gain_failure:
            raise MeasureError(f"no oscillator gain or filter, so no bandwidth: {gain_failure}")
        status = 0
    except (MeasureError, SimulationError, linear.LinearModelError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
    finally:
        seconds = measure.children_cpu_seconds() - before
        print(f"# CPU time: {seconds:.1f} s", flush=True)
        figure("cpu_min", seconds / 60)
    return status


if __name__ == "__main__":
    sys.exit(main())
