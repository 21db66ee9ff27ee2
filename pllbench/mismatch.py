"""Static phase error of the detector and pump under threshold mismatch, over fixed seeds."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, corner as corners, linear, loop, measure, ngspice, oscillator, pump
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

# The kept band's curve reaches four codes beyond the window either way, because a seed's holds can leave it
CURVE_CODES = (16, 20, 24, 28, 32, 36, 40, 44, 48)
THRESHOLDS = {"low": 20 / 64, "high": 44 / 64}
HOLD_KEYS = ("i_up", "i_dn", "v_up", "v_dn")

# A hold's vctrl must sit within 5% of its current through Rs from the preset, so that a current in the wrong unit
# or with the wrong sign is caught
HOLD_AGREEMENT = 0.05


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


def kept_curve(corner, codes=CURVE_CODES):
    """The band that the search keeps at the corner's preset and its tuning curve at the codes, where the ring
    runs. The window's thresholds must be among the running points."""
    folder = corner.folder / "oscillator"
    folder.mkdir(parents=True, exist_ok=True)
    nodeset = oscillator.bias_nodes(corner, folder)
    band, _ = oscillator.choose_band(corner, folder, nodeset)
    controls = oscillator.window_controls(corner.vdd, codes)
    frequencies = oscillator.band_frequencies(corner, band, controls, folder, nodeset, name=f"curve_b{band:02d}")
    return band, running_curve(controls, frequencies, corner.vdd)


def running_curve(controls, frequencies, vdd):
    """The points at which the ring runs, which must be one rising stretch that holds both thresholds."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if controls.shape != frequencies.shape or controls.size < 3:
        raise MeasureError(f"a curve of {frequencies.size} frequencies at {controls.size} voltages")
    running = np.flatnonzero(np.isfinite(frequencies) & (frequencies > 0))
    if running.size < 3 or np.any(np.diff(running) != 1):
        raise MeasureError("the kept band does not run over one stretch of its curve")
    controls, frequencies = controls[running], frequencies[running]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the kept band does not tune upwards over its curve")
    for name, fraction in THRESHOLDS.items():
        if not controls[0] * (1 - 1e-9) <= fraction * vdd <= controls[-1] * (1 + 1e-9):
            raise MeasureError(f"the kept band's curve does not reach past the {name} threshold")
    return controls, frequencies


def threshold_slopes(controls, frequencies, vdd):
    """Gain (Hz/V) at each threshold, from the segments beside it as the linear model takes a grid's slope."""
    slopes = linear.band_slopes(np.asarray(controls, float), np.asarray(frequencies, float))
    return {name: float(np.interp(fraction * vdd, controls, slopes)) for name, fraction in THRESHOLDS.items()}


def checked_holds(holds, preset_voltage, resistance):
    """The pump's holds as trim_holds returns them: the up side's current into vctrl and the down side's out of it,
    both in A, and vctrl at the end of each hold."""
    if not isinstance(holds, dict) or any(key not in holds for key in HOLD_KEYS):
        raise MeasureError(f"the trim's holds lack one of {', '.join(HOLD_KEYS)}")
    values = {key: holds[key] for key in HOLD_KEYS}
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values.values()):
        raise MeasureError("a value of the trim's holds is not a number")
    if not (values["i_up"] > 0 < values["i_dn"] and values["v_up"] > preset_voltage > values["v_dn"]):
        raise MeasureError(f"the holds moved vctrl to {values['v_up']:.4f} and {values['v_dn']:.4f} V with "
                           f"{values['i_up'] * 1e6:.3f} and {values['i_dn'] * 1e6:.3f} uA, not up and then down")
    for side in ("up", "dn"):
        sign = 1 if side == "up" else -1
        moved, expected = values[f"v_{side}"] - preset_voltage, sign * values[f"i_{side}"] * resistance
        if abs(moved / expected - 1) > HOLD_AGREEMENT:
            raise MeasureError(f"the {side} hold moved vctrl {moved * 1e3:.2f} mV, not the {expected * 1e3:.2f} mV "
                               f"that its current gives through Rs")
    return values


def seed_trim(curve, holds, preset):
    """The logic's choice for a seed: the counts of the kept band's curve at vctrl of each hold."""
    controls, frequencies = curve
    if min(holds["v_dn"], holds["v_up"]) < controls[0] or max(holds["v_dn"], holds["v_up"]) > controls[-1]:
        raise MeasureError(f"the holds at {holds['v_dn']:.4f} and {holds['v_up']:.4f} V leave the kept band's curve")
    try:
        return linear.band_trim(controls, frequencies, (holds["v_up"], holds["v_dn"]), preset)
    except linear.LinearModelError as error:
        raise MeasureError(str(error)) from None


def neighbours(code):
    return tuple(value for value in (code - 1, code, code + 1) if 0 <= value <= linear.TRIM_TOP)


def seed_loop(trim, currents, slopes, passives):
    """Bandwidth (MHz) and phase margin at each threshold with the weaker of the seed's up and down currents at
    its code. The static phase error puts the net charge's zero where the weaker side's pulse is the longer, so
    a small phase change moves that side's pulse alone, and its current is the detector's gain there.
    currents: {(side, fraction, code): uA} at both thresholds and the code's neighbours, which must rise with
    the code."""
    r1, c1, c2 = passives
    found = {}
    for name, fraction in THRESHOLDS.items():
        means = []
        for code in neighbours(trim):
            keys = [(side, round(fraction, 6), code) for side in ("up", "dn")]
            if any(key not in currents for key in keys):
                raise MeasureError(f"no static current at code {code} and the {name} threshold")
            values = [float(currents[key]) for key in keys]
            if not all(np.isfinite(value) and value > 0 for value in values):
                raise MeasureError(f"a static current at code {code} and the {name} threshold is not positive")
            means.append(0.5 * sum(values))
        if np.any(np.diff(means) <= 0):
            raise MeasureError(f"the pump's current does not rise with the code around {trim} at the {name} "
                               f"threshold")
        icp = min(float(currents[(side, round(fraction, 6), trim)]) for side in ("up", "dn")) * 1e-6
        loop_model = linear.Loop(icp=icp, kvco=slopes[name], ratio=linear.RATIO, r1=r1, c1=c1, c2=c2)
        found[name] = {"icp": icp, "bandwidth": linear.bandwidth_hz(loop_model) / 1e6,
                       "margin": linear.phase_margin_deg(loop_model)}
    return found


def static_holds(corner, name, setting, code=linear.TRIM_MIDDLE):
    """The trim's two holds at code 8, as the blocks and loop benches take them: the seeded pump's static currents
    near each hold, and vctrl solved on them. The pump's matching loop acts on its replica, which the holds do not
    disturb, so a hold is the static state."""
    preset = setting["preset_voltage"]
    fractions = tuple(round(voltage / corner.vdd, 6) for voltage in blocks.hold_estimate(preset, corner.vdd))
    currents = pump.static_currents(corner, name, points=fractions, codes=(code,))
    return blocks.hold_points(preset, setting["resistance"], currents, fractions, corner.vdd, code)


def trim_run(corner, name, setting):
    """The trim of one seeded corner: the holds at code 8, the logic's choice, and the loop at both thresholds
    with the currents at that choice."""
    holds = checked_holds(static_holds(corner, f"{name}_holds", setting), setting["preset_voltage"],
                          setting["resistance"])
    chosen = seed_trim(setting["curve"], holds, setting["preset"])
    currents = pump.static_currents(corner, f"{name}_static", points=tuple(THRESHOLDS.values()),
                                    codes=neighbours(chosen["trim"]))
    return {"holds": holds, "chosen": chosen,
            "loop": seed_loop(chosen["trim"], currents, setting["slopes"], setting["passives"])}


def trim_line(seed, found):
    chosen, holds = found["chosen"], found["holds"]
    flags = [name for name in ("trim_clamped", "preset_clamped") if chosen[name]]
    return (f"# seed {seed}: holds up {holds['i_up'] * 1e6:.3f} uA to {holds['v_up']:.4f} V, down "
            f"{holds['i_dn'] * 1e6:.3f} uA to {holds['v_dn']:.4f} V; counts {chosen['count_up']} and "
            f"{chosen['count_dn']}, trim {chosen['trim']}, preset code {chosen['code']}"
            + "".join(f", {flag}" for flag in flags) + "; "
            + ", ".join(f"{name} {value['icp'] * 1e6:.3f} uA {value['bandwidth']:.3f} MHz {value['margin']:.1f} deg"
                        for name, value in found["loop"].items()))


def loop_summary(trims):
    """Least and greatest bandwidth and least phase margin over the seeds and both thresholds."""
    values = [value for found in trims.values() for value in found["loop"].values()]
    if len(trims) < 2 or not values:
        raise MeasureError(f"{len(trims)} seeds with a trim, two or more needed")
    bandwidths = [value["bandwidth"] for value in values]
    margins = [value["margin"] for value in values]
    if not all(np.isfinite(bandwidths)) or not all(np.isfinite(margins)):
        raise MeasureError("a seed's bandwidth or phase margin is not a number")
    return {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths), "pm_min_deg": min(margins)}


def trim_setting(corner):
    """What every seed's trim shares at the corner: the filter, Rs, the preset and the kept band's curve with its
    slopes at the thresholds."""
    passives = filter_values(corner)
    preset = oscillator.preset_code(corner.temp)
    resistance = passives[0] + blocks.measure_dac_resistance(corner, preset)
    band, curve = kept_curve(corner)
    return {"passives": passives, "preset": preset, "preset_voltage": preset / 64 * corner.vdd,
            "resistance": resistance, "band": band, "curve": curve, "slopes": threshold_slopes(*curve, corner.vdd)}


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

        # The static error needs neither the filter nor the curve, so a failure here costs only the loop figures
        # and fails the bench after the seeds have run
        setting_failure, setting = None, None
        try:
            setting = trim_setting(corner)
        except (MeasureError, SimulationError, linear.LinearModelError) as error:
            setting_failure = error
            print(f"# no trim over the seeds: {error}", flush=True)
        else:
            r1, c1, c2 = setting["passives"]
            print(f"# loop_filter at the corner: R1 {r1 / 1e3:.4g} kohm, C1 {c1 * 1e12:.4g} pF, "
                  f"C2 {c2 * 1e12:.4g} pF; Rs {setting['resistance']:.1f} ohm; preset code {setting['preset']}",
                  flush=True)
            controls, frequencies = setting["curve"]
            print("# kept band's curve: " + ", ".join(f"{voltage:.4f} V {value / 1e9:.4f} GHz"
                                                      for voltage, value in zip(controls, frequencies)), flush=True)
            figure("band", setting["band"])
            for name, slope in setting["slopes"].items():
                figure(f"kvco_{name}_ghz_per_v", slope / 1e9)

        # Nominal circuit
        start = find_operating_point(corner)
        nominal = result(run_points(corner, "nominal", start))
        print(f"# nominal: up {nominal['up'] * 1e6:.3f} uA, down {nominal['down'] * 1e6:.3f} uA", flush=True)
        figure("static_phase_error_nominal_ps", nominal["error"] * 1e12)

        # Seeds
        results, failures, trims, trim_failures = {}, {}, {}, {}
        for seed in SEEDS[:args.seeds]:
            name = f"seed{seed:02d}"
            here = seeded(corner, netlist, seed, name)
            try:
                found = result(run_points(here, name, start))
            except (MeasureError, SimulationError) as error:
                failures[seed] = error
                print(f"# seed {seed}: no static phase error, {error}", flush=True)
            else:
                found["mismatch"] = pump.mismatch_pct(found["up"], found["down"])
                results[seed] = found
                print(f"# seed {seed}: static phase error {found['error'] * 1e12:+.2f} ps, up "
                      f"{found['up'] * 1e6:.3f} uA, down {found['down'] * 1e6:.3f} uA, mismatch "
                      f"{found['mismatch']:.2f}%", flush=True)
            if setting is None:
                continue
            try:
                trims[seed] = trim_run(here, f"{name}_trim", setting)
            except (MeasureError, SimulationError, linear.LinearModelError) as error:
                trim_failures[seed] = error
                print(f"# seed {seed}: no trim, {error}", flush=True)
                continue
            print(trim_line(seed, trims[seed]), flush=True)

        # A seed without a figure leaves the worst unknown, so the other seeds' figures are only comments
        if len(results) >= 2:
            print(f"# worst seed {worst({seed: found['error'] for seed, found in results.items()})[0]}", flush=True)
        for name, value in summary(results).items():
            if failures:
                print(f"# {name} over {len(results)} seeds: {value:.6g}", flush=True)
            else:
                figure(name, value)
        if setting is not None and trims:
            print(f"# loop at band {setting['band']}, N {linear.RATIO}, each seed's weaker side at its own "
                  f"trim", flush=True)
            for name, value in loop_summary(trims).items():
                if trim_failures:
                    print(f"# {name} over {len(trims)} seeds: {value:.6g}", flush=True)
                else:
                    figure(name, value)
        if failures:
            raise MeasureError(f"{len(failures)} of {len(failures) + len(results)} seeds gave no static phase error "
                               f"(seeds {', '.join(map(str, failures))})")
        if setting_failure:
            raise MeasureError(f"no filter, Rs or kept band, so no loop figures: {setting_failure}")
        if trim_failures:
            raise MeasureError(f"{len(trim_failures)} of {len(trim_failures) + len(trims)} seeds gave no trim "
                               f"(seeds {', '.join(map(str, trim_failures))})")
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
