"""Random jitter estimate at the lock setting, from the ring's impulse sensitivity and .noise at frozen bias points."""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import corner as corners, linear, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = linear.REFERENCE_HZ
RATIO = linear.RATIO
CARRIER_HZ = RATIO * REFERENCE_HZ
BAND_HZ = (10e3, 156e6)

# Kicks into the ring: each a trapezoid of KICK_CHARGE, one every KICK_SPACING periods, the edges of the first
# KICK_GUARD periods after a kick left out of the fit while its shift settles
KICK_NODES = ("n1", "n2", "ring", "hp1", "hn1")
KICKS_PER_NODE = 10
KICK_CHARGE = 5e-18
KICK_RAMP = 1e-12
KICK_SPACING = 2.5
KICK_GUARD = 1.0
WARM_PERIODS = 8
STEPS_PER_PERIOD = 200
FIT_RESIDUAL_LIMIT = 20e-15

# Ring stages by their output node, and the nodes that the waveforms keep
STAGES = {1: "n1", 2: "n2", 3: "ring"}
RING_NODES = ("ring", "n1", "n2", "hp1", "hp2", "hp3", "hn1", "hn2", "hn3", "pb", "nb")
NOISE_PHASES = 16

# Frequencies of the noise runs
NOISE_SWEEP = "dec 4 1k 1g"
FLICKER_FIT_HZ = (1e3, 1e8)

# Modulator sequence for the divider's phase noise
MODULATOR_CYCLES = 1 << 17
WELCH_SEGMENT = 1 << 15


class JitterError(MeasureError):
    """An estimate that can't be made from what the runs gave."""


# Measurements

def kick_shifts(edge_sets, kicks, period, guard):
    """Shift of the oscillator's edges after each kick (s, positive when the edges come later), from one
    least-squares fit of every edge: an offset for each edge set, a common period, and a step at each kick.

    edge_sets: arrays of crossing times, one set a node and direction; kicks: kick times, rising; period: a
    first guess, refined by the fit; guard: edges this long after a kick are left out. Returns the shifts, the
    fitted period and the rms residual of the fit."""
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= guard):
        raise JitterError("kicks must rise, each more than the guard after the one before")
    if not edge_sets or not period > 0:
        raise JitterError("no edges or no period to fit")
    rows, times = [], []
    count = len(edge_sets)
    for index, edges in enumerate(edge_sets):
        edges = np.asarray(edges, float)
        if edges.size < 3 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
            raise JitterError(f"edge set {index} holds fewer than three increasing edge times")
        after = np.searchsorted(kicks, edges, side="right")
        settling = (after > 0) & (edges - kicks[np.maximum(after - 1, 0)] < guard)
        edges, after = edges[~settling], after[~settling]
        if edges.size < 2:
            raise JitterError(f"edge set {index} keeps fewer than two edges outside the guards")
        gaps = np.diff(edges) / period
        if np.any(np.abs(gaps - np.round(gaps)) > 0.2) or np.any(np.round(gaps) < 1):
            raise JitterError(f"edge set {index} misses, doubles or splits an edge")
        cycles = np.concatenate(([0.0], np.cumsum(np.round(gaps))))
        for edge, cycle, step in zip(edges, cycles, after):
            row = np.zeros(count + 1 + kicks.size)
            row[index] = 1.0
            row[count] = cycle
            row[count + 1:count + 1 + step] = 1.0
            rows.append(row)
            times.append(edge)
    matrix, times = np.array(rows), np.array(times)
    reach = matrix[:, count + 1:].sum(axis=0)
    if np.any(np.diff(np.concatenate((reach, [0]))) >= 0):
        raise JitterError("a kick has no edge after it before the next kick")
    # solved in periods, so that every unknown is of order one or less
    scaled = (times - times.min()) / period
    solution = np.linalg.lstsq(matrix, scaled, rcond=None)[0]
    residual = scaled - matrix @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)) * period)
    return solution[count + 1:] * period, float(solution[count] * period), rms


def kick_phases(rising, kicks, period):
    """Phase of each kick as a fraction of the cycle after the node's last rising crossing before it."""
    rising, kicks = np.asarray(rising, float), np.asarray(kicks, float)
    index = np.searchsorted(rising, kicks) - 1
    if np.any(index < 0):
        raise JitterError("a kick comes before the node's first rising edge")
    phases = (kicks - rising[index]) / period
    if np.any(phases < 0) or np.any(phases > 1.05):
        raise JitterError("a kick lies more than a period after the node's last rising edge")
    return np.mod(phases, 1.0)


def sensitivity(shifts, charge, period):
    """Phase per unit charge (rad/C) from an edge shift; an earlier edge is a phase advance."""
    return -2 * math.pi * np.asarray(shifts, float) / period / charge


def periodic(phases, values, at):
    """Values at the phases at, linearly interpolated around the cycle."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 3 or phases.shape != values.shape:
        raise JitterError("a periodic curve needs three or more points")
    order = np.argsort(phases)
    return np.interp(np.mod(at, 1.0), phases[order], values[order], period=1.0)


def linearity_pct(reference, others):
    """Largest departure of any other curve from the reference, in percent of the reference's peak."""
    reference = np.asarray(reference, float)
    peak = np.max(np.abs(reference))
    if not peak > 0 or not others:
        raise JitterError("no reference curve or no curve to compare")
    worst = 0.0
    for other in others:
        other = np.asarray(other, float)
        if other.shape != reference.shape or not np.all(np.isfinite(other)):
            raise JitterError("curves of different lengths can't be compared")
        worst = max(worst, float(np.max(np.abs(other - reference))) / peak * 100)
    return worst


def flicker_fit(frequencies, density, band=FLICKER_FIT_HZ):
    """White level (A^2/Hz) and flicker coefficient (A^2, density K/f) of a noise density in A^2/Hz."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 3:
        raise JitterError("a noise fit needs three or more frequencies with a density each")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise JitterError("a noise density is negative or not a number")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.count_nonzero(inside) < 3:
        raise JitterError("fewer than three frequencies in the fit's band")
    f, s = frequencies[inside], density[inside]
    if not np.any(s > 0):
        return 0.0, 0.0
    weights = 1 / np.maximum(s, s.max() * 1e-12)
    matrix = np.column_stack([np.ones_like(f), 1 / f]) * weights[:, None]
    white, flicker = np.linalg.lstsq(matrix, s * weights, rcond=None)[0]
    return float(max(white, 0.0)), float(max(flicker, 0.0))


def device_phase_noise(frequencies, gamma, white, flicker):
    """Single-sided phase noise density (rad^2/Hz) of one free-running source, cyclostationary over the cycle.

    gamma: phase per unit charge at evenly spaced phases (rad/C); white, flicker: the source's white density
    (A^2/Hz) and flicker coefficient (A^2) at the same phases. White noise enters through the mean of gamma^2
    times its density, flicker through the square of the mean of gamma times its root, as the flicker of one
    device is one slow process whose strength the cycle modulates."""
    gamma, white, flicker = (np.asarray(value, float) for value in (gamma, white, flicker))
    if not (gamma.shape == white.shape == flicker.shape) or gamma.size == 0:
        raise JitterError("sensitivity and noise must be given at the same phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    frequencies = np.asarray(frequencies, float)
    rate = np.mean(gamma ** 2 * white) + np.mean(gamma * np.sqrt(flicker)) ** 2 / frequencies
    return rate / (2 * math.pi * frequencies) ** 2


def frequency_to_phase(frequencies, frequency_density):
    """Phase noise density (rad^2/Hz) of a frequency noise density (Hz^2/Hz)."""
    frequencies = np.asarray(frequencies, float)
    return np.asarray(frequency_density, float) / frequencies ** 2


def integrated_jitter(frequencies, density, band=BAND_HZ, carrier=CARRIER_HZ):
    """Rms jitter (s) of a single-sided phase noise density (rad^2/Hz) over the band, by the trapezoid rule on the
    given frequencies, with the band's ends interpolated in log-log. The frequencies must span the band."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise JitterError("a phase noise needs two or more frequencies with a density each")
    if np.any(np.diff(frequencies) <= 0) or not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise JitterError("frequencies must rise and densities be numbers of zero or more")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise JitterError(f"the phase noise spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not the band")
    ends = np.array(band, float)
    floor = 1e-300
    at_ends = np.exp(np.interp(np.log(ends), np.log(frequencies), np.log(np.maximum(density, floor))))
    inside = (frequencies > ends[0]) & (frequencies < ends[1])
    grid = np.concatenate(([ends[0]], frequencies[inside], [ends[1]]))
    values = np.concatenate(([at_ends[0]], density[inside], [at_ends[1]]))
    variance = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return math.sqrt(variance) / (2 * math.pi * carrier)


def on_grid(frequencies, density, grid):
    """A density moved onto another frequency grid by log-log interpolation; the grid must lie inside."""
    frequencies, density, grid = (np.asarray(value, float) for value in (frequencies, density, grid))
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise JitterError("the grid reaches outside the computed noise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("a density is negative or not a number")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))


def rms_sum(values):
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise JitterError("jitter terms must be numbers of zero or more")
    return float(math.sqrt(np.sum(values ** 2)))


def divider_phase_density(moduli, ratio=RATIO, reference=REFERENCE_HZ, carrier=CARRIER_HZ,
                          segment=WELCH_SEGMENT):
    """Single-sided density (rad^2/Hz, in reference radians) of the feedback edge's displacement from its mean
    phase, one sample a reference cycle. The displacement of each edge is the running sum of (modulus - ratio)
    oscillator periods before it."""
    moduli = np.asarray(moduli, float)
    if moduli.ndim != 1 or moduli.size < 2 * segment:
        raise JitterError(f"the modulator sequence needs {2 * segment} or more moduli")
    if not np.all(np.isfinite(moduli)) or np.any(moduli != np.round(moduli)):
        raise JitterError("a modulus is not a whole number")
    displacement = np.concatenate(([0.0], np.cumsum(moduli - ratio)[:-1])) / carrier
    phase = 2 * math.pi * reference * (displacement - displacement.mean())
    frequencies, density = signal.welch(phase, fs=reference, window="hann", nperseg=segment, detrend="constant",
                                        scaling="density", return_onesided=True)
    return frequencies[1:], density[1:]


# Loop transfers

def loop_of(setting):
    return linear.Loop(icp=float(setting["icp"]), kvco=float(setting["kvco"]), ratio=RATIO,
                       r1=float(setting["r1"]), c1=float(setting["c1"]), c2=float(setting["c2"]))


def transfers(loop, frequencies):
    """|H|^2 and |1 - H|^2 at the frequencies, H the jitter transfer (output over N times the reference)."""
    transfer = linear.jitter_transfer(loop)
    values = np.array([linear.response(transfer, frequency) for frequency in np.asarray(frequencies, float)])
    return np.abs(values) ** 2, np.abs(1 - values) ** 2


# The ring's impulse sensitivity

def node_name(node):
    return "xoscillator.ring" if node == "ring" else f"xoscillator.xvco.{node}"


def oscillator_top(corner, setting, nodeset, title):
    """oscillator_core at the kept band with vctrl from a source at the lock voltage, driven as the oscillator
    bench drives it."""
    from .oscillator import oscillator_block
    return f"""* {title}
{corner.includes()}vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
vcontrol vctrl 0 dc {float(setting["vlock"]):.6f} ac 1
{oscillator_block(int(setting["band"]))}.nodeset {nodeset}
"""


def kick_schedule(period, nodes=KICK_NODES, per_node=KICKS_PER_NODE, spacing=KICK_SPACING, warm=WARM_PERIODS):
    """(node, centre time) of every kick. Each node's kicks step through the cycle by the golden ratio, so that
    any number of them spreads evenly over the phases."""
    golden = (math.sqrt(5) - 1) / 2
    schedule = []
    for index in range(len(nodes) * per_node):
        node, turn = nodes[index % len(nodes)], index // len(nodes)
        offset = (turn * golden + index % len(nodes) / len(nodes)) % 1.0
        schedule.append((node, (warm + index * spacing + offset) * period))
    return schedule


def kick_sources(schedule, charge, ramp=KICK_RAMP):
    """One PWL current source a node, each kick a trapezoid of the charge centred on its time."""
    level = charge / (2 * ramp)
    lines = []
    for node in dict.fromkeys(node for node, _ in schedule):
        points = ["0 0"]
        for _, centre in ((name, time) for name, time in schedule if name == node):
            start = centre - 1.5 * ramp
            points += [f"{start:.6e} 0", f"{start + ramp:.6e} {level:.6e}", f"{start + 2 * ramp:.6e} {level:.6e}",
                       f"{start + 3 * ramp:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node_name(node)} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def kick_deck(corner, setting, nodeset, schedule, charge, period, stop, record):
    saved = " ".join(f"v({node_name(node)})" for node in RING_NODES)
    return oscillator_top(corner, setting, nodeset, f"ring kicks of {charge * 1e18:g} aC at band {setting['band']}") + \
        kick_sources(schedule, charge) + f""".ic v(xoscillator.ring)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5p {stop:.6e} 0 {period / STEPS_PER_PERIOD:.4e}
wrdata {record} {saved}
.endc
.end
"""


def read_ring(path, stop):
    names = [f"v({node_name(node)})" for node in RING_NODES]
    waves = measure.read_table(path, ["time", *names])
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{Path(path).name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves["time"], {node: waves[name] for node, name in zip(RING_NODES, names)}


def ring_edges(time, nodes, vdd, start):
    """Rising and falling crossings of vdd/2 of the three ring nodes, from start on."""
    edges = {}
    for node in ("ring", "n1", "n2"):
        for rising in (True, False):
            found = measure.crossings(time, nodes[node], vdd / 2, rising)
            edges[(node, rising)] = found[found >= start]
    return edges


def impulse_sensitivity(corner, setting, nodeset, folder, charge=KICK_CHARGE, name="kicks"):
    """Phase per unit charge of each kicked node against its phase, with the node's charge swing; the fitted
    period, the fit's residual, the run's waveforms and the time at which the first kick starts."""
    period = 1 / float(np.interp(setting["vlock"], setting["controls"], setting["table"][setting["band"]]))
    schedule = kick_schedule(period)
    stop = schedule[-1][1] + (KICK_SPACING + 1.5) * period
    ngspice.run(kick_deck(corner, setting, nodeset, schedule, charge, period, stop, f"{name}.txt"), folder, name)
    time, nodes = read_ring(Path(folder) / f"{name}.txt", stop)
    edges = ring_edges(time, nodes, corner.vdd, 3 * period)
    kicks = np.array([centre for _, centre in schedule])

    # the ring's own period before the first kick, which may differ from the table's where the wire load does
    quiet = edges[("ring", True)][edges[("ring", True)] < kicks[0]]
    if quiet.size < 3:
        raise JitterError("fewer than three ring periods before the first kick")
    period = float(np.median(np.diff(quiet)))
    shifts, fitted, residual = kick_shifts(list(edges.values()), kicks, period, KICK_GUARD * period)
    if residual > FIT_RESIDUAL_LIMIT:
        raise JitterError(f"the edges depart from the fit by {residual * 1e15:.1f} fs rms")
    curves = {}
    for node in KICK_NODES:
        mine = np.array([index for index, (name_, _) in enumerate(schedule) if name_ == node])
        reference = {"hp1": "n1", "hn1": "n1"}.get(node, node)
        phases = kick_phases(edges[(reference, True)], kicks[mine], fitted)
        swing = swing_charge(time, nodes[node], kicks[mine], fitted, charge)
        curves[node] = {"phase": phases, "gamma": sensitivity(shifts[mine], charge, fitted), "qmax": swing}
    return curves, fitted, residual, (time, nodes), kicks[0] - 1.5 * KICK_RAMP


def swing_charge(time, voltage, kicks, period, charge, ramp=KICK_RAMP):
    """Charge swing of a node, C (Vmax - Vmin), with C the median of the kick's charge over the step it left
    against the same instant one period before."""
    ends = np.asarray(kicks) + 1.5 * ramp
    steps = measure.sample_at(time, voltage, ends) - measure.sample_at(time, voltage, ends - period)
    steps = steps[np.abs(steps) > 0]
    if steps.size == 0:
        raise JitterError("no kick left a step on its node")
    capacitance = float(np.median(charge / steps))
    inside = (time > ends[0] - period) & (time < ends[0])
    return abs(capacitance) * float(np.ptp(voltage[inside]))


# Device noise of the ring at frozen bias points

DEVICE_LINE = re.compile(r"(?im)^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)\s+([^$\n]*)")


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise JitterError(f"the cells hold no subcircuit {name}")
    return found.group(0)


def ring_devices(cells):
    """The ring's switches and tails as the vco subcircuit holds them: name -> (drain, gate, source, bulk, model,
    sizes), with the stage each belongs to."""
    devices = {}
    for name, drain, gate, source, bulk, model, sizes in DEVICE_LINE.findall(subcircuit(cells, "vco")):
        stage = re.fullmatch(r"N(?:t?[pn])([123])", name, re.IGNORECASE)
        if stage:
            devices[name] = {"nodes": (drain.lower(), gate.lower(), source.lower(), bulk.lower()),
                             "model": model, "sizes": sizes.strip(), "stage": int(stage.group(1))}
    if len(devices) != 12:
        raise JitterError(f"the vco holds {len(devices)} ring switches and tails, not 12")
    return devices


def stage_instants(time, nodes, vdd, period, stop):
    """One rising crossing of each stage's output node in the quiet cycles before stop, and the instants of the
    noise phases after it."""
    instants = {}
    for stage, output in STAGES.items():
        rising = measure.crossings(time, nodes[output], vdd / 2)
        chosen = rising[(rising > 3 * period) & (rising < stop - 1.05 * period)]
        if chosen.size == 0:
            raise JitterError(f"no quiet cycle of {output} before the first kick")
        instants[stage] = chosen[-1] + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    return instants


def node_voltage(node, time, nodes, vdd, instant):
    if node == "vdd":
        return vdd
    if node in ("vss", "0"):
        return 0.0
    if node not in nodes:
        raise JitterError(f"no waveform of the ring node {node}")
    return float(measure.sample_at(time, nodes[node], [instant])[0])


def fixture_deck(corner, devices, samples):
    """Each ring device at each phase with its terminals held at the sampled voltages and its drain current read
    through a current-controlled source, all in one chain, so that one noise run lists every device's own drain
    current noise (A/rtHz at 1 V/A)."""
    lines = [f"* ring devices frozen at {NOISE_PHASES} phases", f".include {corner.header}"]
    chain = "0"
    for (name, phase), voltages in samples.items():
        device = devices[name]
        tag = f"{name.lower()}_{phase:02d}"
        terminals = []
        for role, voltage in zip(("d", "g", "s", "b"), voltages):
            node = f"{role}_{tag}"
            ac = " ac 1" if role == "d" else ""
            lines.append(f"v{role}_{tag} {node} 0 dc {voltage:.6f}{ac}")
            terminals.append(node)
        lines.append(f"Nf_{tag} {' '.join(terminals)} {device['model']} {device['sizes']}")
        lines.append(f"h_{tag} o_{tag} {chain} vd_{tag} 1")
        chain = f"o_{tag}"
    first = next(iter(samples))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"noise v({chain}) vd_{first[0].lower()}_{first[1]:02d} {NOISE_SWEEP} 1",
              "setplot noise1",
              "wrdata fixtures.txt " + " ".join(f"onoise_nf_{name.lower()}_{phase:02d}" for name, phase in samples),
              ".endc", ".end", ""]
    return "\n".join(lines)


def frozen_noise(corner, devices, time, nodes, instants, folder):
    """White density and flicker coefficient of each device's drain current at each phase."""
    samples = {}
    for name, device in devices.items():
        for phase, instant in enumerate(instants[device["stage"]]):
            samples[(name, phase)] = [node_voltage(node, time, nodes, corner.vdd, instant)
                                      for node in device["nodes"]]
    ngspice.run(fixture_deck(corner, devices, samples), folder, "fixtures")
    columns = [f"onoise_nf_{name.lower()}_{phase:02d}" for name, phase in samples]
    table = measure.read_table(Path(folder) / "fixtures.txt", ["frequency", *columns])
    noise = {name: {"white": np.zeros(NOISE_PHASES), "flicker": np.zeros(NOISE_PHASES)} for name in devices}
    for (name, phase), column in zip(samples, columns):
        white, flicker = flicker_fit(table["frequency"], table[column] ** 2)
        noise[name]["white"][phase], noise[name]["flicker"][phase] = white, flicker
    return noise


def device_sensitivity(device, curves):
    """Phase per unit charge of a current from the device's source to its drain, at the noise phases of its stage
    (rad/C): the drain node's sensitivity less the source node's. The tail nodes of every stage take the first
    stage's curves."""
    at = np.arange(NOISE_PHASES) / NOISE_PHASES

    def of(node):
        if node in ("vdd", "vss", "0"):
            return np.zeros(NOISE_PHASES)
        key = {"hp": "hp1", "hn": "hn1"}.get(node[:2], node)
        if key not in curves:
            raise JitterError(f"no sensitivity of the ring node {node}")
        return periodic(curves[key]["phase"], curves[key]["gamma"], at)

    drain, _, source, _ = device["nodes"]
    return of(drain) - of(source)


def ring_phase_noise(frequencies, devices, noise, curves):
    """Free-running phase noise density (rad^2/Hz) of each ring device."""
    return {name: device_phase_noise(frequencies, device_sensitivity(device, curves), noise[name]["white"],
                                     noise[name]["flicker"]) for name, device in devices.items()}


# Noise of the control path, the bias and the vdd/2 divider

CONTROL_GROUPS = (("reference", re.compile(r"xvco\.rb_")), ("bias", re.compile(r"xbias\.")),
                  ("control", re.compile(r"xvco\.")))


def control_deck(corner, setting, nodeset, weights):
    """The oscillator at its lock voltage with the ring's three nodes held at logic levels, so that its bias and
    control path sit at a frozen operating point. Held at vdd/2, the ring's loads found no operating point at tt.
    The output is the relative change of the tail currents, half from the pull-up tails and half from the
    pull-down tails, read from pb and nb through noiseless controlled sources."""
    pull_up, pull_down = weights
    held = "\n".join(f"vhold_{node} {node_name(node)} 0 {level}"
                     for node, level in (("ring", "0"), ("n1", "{vdd}"), ("n2", "0")))
    return oscillator_top(corner, setting, nodeset, "control path noise at the lock voltage") + f"""{held}
esense_n sense_n 0 xoscillator.xvco.nb 0 {0.5 * pull_down:.6e}
esense_p sense sense_n xoscillator.xvco.pb 0 {-0.5 * pull_up:.6e}
.control
noise v(sense) vcontrol {NOISE_SWEEP} 1
setplot noise1
set filetype=ascii
write control.raw
.endc
.end
"""


def tail_deck(corner, tails, voltages, step=1e-3):
    """A pull-up and a pull-down tail of the ring at the cycle's mean bias, each with its gate at -step, 0 and
    +step, for their gm/I."""
    lines = ["* ring tails at the cycle's mean bias", f".include {corner.header}"]
    for kind, (gate, drain, source) in voltages.items():
        device = tails[kind]
        for index, delta in enumerate((-step, 0.0, step)):
            tag = f"{kind}{index}"
            lines += [f"vg_{tag} g_{tag} 0 dc {gate + delta:.6f}", f"vd_{tag} d_{tag} 0 dc {drain:.6f}",
                      f"vs_{tag} s_{tag} 0 dc {source:.6f}",
                      f"N{tag} d_{tag} g_{tag} s_{tag} s_{tag} {device['model']} {device['sizes']}"]
    lines += [".control", "op", *[f"print i(vd_{kind}{index})" for kind in voltages for index in range(3)],
              ".endc", ".end", ""]
    return "\n".join(lines)


def tail_weights(corner, devices, time, nodes, period, stop, folder, step=1e-3):
    """gm/I (1/V) of a pull-up and a pull-down tail (Ntp1, Ntn1) at the mean of pb, nb and their drains over one
    quiet cycle, and their currents there."""
    inside = (time > stop - period) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise JitterError("too few samples in the quiet cycle for the tails' bias")
    mean = {node: measure.average(time, nodes[node], stop - period, stop) for node in ("pb", "nb", "hp1", "hn1")}
    voltages = {"p": (mean["pb"], mean["hp1"], corner.vdd), "n": (mean["nb"], mean["hn1"], 0.0)}
    text = ngspice.run(tail_deck(corner, {"p": devices["Ntp1"], "n": devices["Ntn1"]}, voltages, step), folder,
                       "tails")
    currents = {}
    for kind in voltages:
        values = []
        for index in range(3):
            found = re.search(rf"(?im)^\s*i\(vd_{kind}{index}\)\s*=\s*([-+0-9.eE]+)", text)
            if not found:
                raise SimulationError(f"the tail run printed no current of vd_{kind}{index}")
            values.append(float(found.group(1)))
        currents[kind] = values
    weights = []
    for kind in ("p", "n"):
        low, middle, high = currents[kind]
        if middle == 0:
            raise JitterError(f"the {kind} tail carries no current")
        weights.append(abs((high - low) / (2 * step) / middle))
    return tuple(weights), {kind: abs(values[1]) for kind, values in currents.items()}


def control_noise(corner, setting, nodeset, weights, folder):
    """Frequency noise density (Hz^2/Hz) of the oscillator from its control path, bias and vdd/2 divider, each
    group apart. The output's gain from vctrl at the lowest frequency stands for Kvco, so that every source is
    scaled by the measured Kvco over the gain that the same path gives vctrl. The deck starts from the
    oscillator's own operating point, because with the ring held it does not find one at every corner."""
    from .oscillator import oscillator_nodes
    own = oscillator_nodes(corner, int(setting["band"]), float(setting["vlock"]), folder, nodeset)
    ngspice.run(control_deck(corner, setting, f"{nodeset} {own.replace('v(xcore.', 'v(')}", weights), folder,
                "control")
    return grouped_noise(Path(folder) / "control.raw", CONTROL_GROUPS, float(setting["kvco"]))


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot: {name: array}. A name given twice keeps its first."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        head, values = text.split("\nValues:\n", 1)
        variables = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head).group(1))
        names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t", head.split("\nVariables:\n", 1)[1])
        numbers = np.array(values.split(), float)
    except (AttributeError, IndexError, ValueError) as error:
        raise JitterError(f"{path}: not an ASCII raw file of one real plot ({error})") from None
    if len(names) != variables or numbers.size != points * (variables + 1) or points == 0:
        raise JitterError(f"{path}: {numbers.size} numbers for {points} points of {variables} vectors")
    table = numbers.reshape(points, variables + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: a point is out of order or not a number")
    vectors = {}
    for index, name in names:
        vectors.setdefault(name.lower(), table[:, int(index) + 1])
    return vectors


def device_columns(vectors):
    """Every device's own total in a noise plot: the columns whose name, with _1overf added, is a column too."""
    return sorted(name for name in vectors if name.startswith("onoise_") and f"{name}_1overf" in vectors)


def grouped_noise(path, groups, scale, at_input=False):
    """Frequencies, the density of each group of devices and the total, all referred through scale over the
    path's gain: its gain at the lowest frequency, or with at_input its gain at each frequency, which refers every
    source to the input. groups: (name, pattern) pairs, the first pattern that a device matches takes it; a
    device that none matches is left out of the groups and stays in the total."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise JitterError(f"{path} has no {name}")
    frequency = vectors["frequency"]
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not at_input:
        gain = np.full_like(gain, gain[0])
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise JitterError(f"{path}: no gain from the input")
    totals = {name: np.zeros_like(frequency) for name, _ in groups}
    devices = device_columns(vectors)
    if not devices:
        raise JitterError(f"{path} lists no device's own noise")
    for column in devices:
        for name, pattern in groups:
            if pattern.search(column):
                totals[name] += vectors[column] ** 2
                break
    total = vectors["onoise_spectrum"] ** 2
    if np.any(sum(totals.values()) > total * (1 + 1e-6)):
        raise JitterError(f"{path}: the groups add up to more than the total noise")
    factor = (scale / gain) ** 2
    return frequency, {name: values * factor for name, values in totals.items()}, total * factor


# Pump, filter and bias at the filter node in lock

PUMP_GROUPS = (("filter", re.compile(r"xfilter\.")), ("pump", re.compile(r"xpump\.|xbias\.")))

# Inductance that holds vctrl at its lock voltage for the operating point and is open in the band. The noise is
# read referred to a current into vctrl, which the hold does not change.
HOLD_HENRY = 1e6


def pump_deck(corner, setting, conducting, name):
    """Pump, filter and bias at the kept trim with vctrl held at the lock voltage through a large inductance; up
    and dn both asserted (the reset overlap) or both low (the rest of the cycle), each driven through a
    kit-sized inverter from a level. The input is a current into vctrl, so the input noise is the equivalent
    noise current at the pump's output."""
    from .pump import bias_block, driven, levels, trim_bits
    vdd = corner.vdd
    pins = {"up": conducting, "upb": not conducting, "dn": conducting, "dnb": not conducting}
    drive = "".join(f"v{pin}_in {pin}_in 0 dc {0.0 if level else vdd:.6f}\n" + driven(pin, f"{pin}_in")
                    for pin, level in pins.items())
    trim = levels(trim_bits(int(setting["trim"])), vdd)
    return f"""* pump and filter noise in lock, up and dn {'on' if conducting else 'off'}
{corner.includes([])}vsupply vdd 0 {{vdd}}
{bias_block()}{drive}xpump vdd 0 vdd vdd up upb dn dnb {trim} iref_pump ibias_amp vctrl charge_pump
xfilter vctrl vc1 0 loop_filter
Cw_vctrl vctrl 0 {{cwire}}
vlock lock 0 dc {float(setting["vlock"]):.6f}
Lhold lock vctrl {HOLD_HENRY:g}
iinput 0 vctrl dc 0 ac 1
.control
noise v(vctrl) iinput {NOISE_SWEEP} 1
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
"""


def pump_noise(corner, setting, folder):
    """Equivalent noise current density at the pump's output (A^2/Hz), by group, for both states."""
    states = {}
    for conducting, name in ((False, "pump_off"), (True, "pump_on")):
        ngspice.run(pump_deck(corner, setting, conducting, name), folder, name)
        states[conducting] = grouped_noise(Path(folder) / f"{name}.raw", PUMP_GROUPS, 1.0, at_input=True)
    return states


def windowed_noise(frequencies, off, on, duty):
    """Density of a noise present as `on` for a fraction duty of each reference cycle and as `off` for the rest.
    The part that conduction adds (on less off) is split into white and flicker: its white part is averaged by
    the window (duty), its flicker part is slow against the cycle and passes as the window's mean (duty^2)."""
    if not 0 < duty < 1:
        raise JitterError(f"a conduction duty of {duty} is not a fraction of the cycle")
    frequencies, off, on = (np.asarray(value, float) for value in (frequencies, off, on))
    added = np.maximum(on - off, 0.0)
    white, flicker = flicker_fit(frequencies, added)
    return off + duty * white + duty ** 2 * flicker / frequencies


# The estimate

GRID_POINTS_PER_DECADE = 100


def solver_check(folder, names):
    """KLU gives wrong .noise results, so every noise run must have used the sparse solver."""
    for name in names:
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if "KLU" in text or "SPARSE" not in text:
            raise JitterError(f"{name} did not run .noise on the sparse solver")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def estimate(corner, setting, folder):
    """Random jitter at the lock setting, spread off, from 10 kHz to 156 MHz: figures in ps and notes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    nodeset = setting.get("nodeset")
    if not nodeset:
        from .oscillator import bias_nodes
        nodeset = bias_nodes(corner, folder)

    # ring sensitivity and the ring's own devices
    curves, period, residual, (time, nodes), quiet_end = impulse_sensitivity(corner, setting, nodeset, folder)
    devices = ring_devices(corner.netlist.read_text())
    instants = stage_instants(time, nodes, corner.vdd, period, quiet_end)
    noise = frozen_noise(corner, devices, time, nodes, instants, folder)

    # control path, pump and filter
    weights, tails = tail_weights(corner, devices, time, nodes, period, quiet_end, folder)
    control_frequencies, control_groups, _ = control_noise(corner, setting, nodeset, weights, folder)
    states = pump_noise(corner, setting, folder)
    solver_check(folder, ("fixtures", "control", "pump_off", "pump_on"))
    duty = float(setting["detector"]["detector_overlap"]) * REFERENCE_HZ

    grid = np.geomspace(BAND_HZ[0], BAND_HZ[1], int(GRID_POINTS_PER_DECADE * math.log10(BAND_HZ[1] / BAND_HZ[0])))
    loop = loop_of(setting)
    passed, error = transfers(loop, grid)
    pump_gain = (2 * math.pi / loop.icp * RATIO) ** 2 * passed

    ring = ring_phase_noise(grid, devices, noise, curves)
    free = {"oscillator": sum(ring.values())}
    for name, values in control_groups.items():
        free[name] = frequency_to_phase(grid, on_grid(control_frequencies, values, grid))
    output = {name: values * error for name, values in free.items()}

    pump_frequencies, off_groups, off_total = states[False]
    _, on_groups, _ = states[True]
    output["pump"] = pump_gain * on_grid(pump_frequencies, windowed_noise(pump_frequencies, off_groups["pump"],
                                                                         on_groups["pump"], duty), grid)
    output["filter"] = pump_gain * on_grid(pump_frequencies, off_groups["filter"], grid)

    from .pump import SEEDS, moduli
    divider_frequencies, divider_density = divider_phase_density(moduli(MODULATOR_CYCLES, SEEDS))
    inside = (divider_frequencies >= BAND_HZ[0] * 0.5)
    modulator_passed, _ = transfers(loop, divider_frequencies[inside])
    modulator = (divider_frequencies[inside], RATIO ** 2 * modulator_passed * divider_density[inside])

    figures = {f"jitter_{name}_ps": integrated_jitter(grid, values) * 1e12 for name, values in output.items()}
    figures["jitter_modulator_ps"] = integrated_jitter(*modulator) * 1e12
    figures["jitter_ps"] = rms_sum(figures.values())

    leftover = np.max((off_total - sum(off_groups.values())) / off_total)
    notes = [
        "random jitter is an estimate from the schematic: the ring's impulse sensitivity from charge kicks in one "
        "transient, device noise from .noise at frozen bias points, the pump and filter from .noise in lock, the "
        "modulator from its own sequence with the bench seeds; ngspice's devices are silent in transient",
        f"band {setting['band']}, vctrl {float(setting['vlock']):.4f} V, "
        f"Kvco {float(setting['kvco']) / 1e9:.3f} GHz/V, Icp {loop.icp * 1e6:.2f} uA, "
        f"bandwidth {linear.bandwidth_hz(loop) / 1e6:.2f} MHz",
        f"{len(kick_schedule(period))} kicks of {KICK_CHARGE * 1e18:g} aC, period {period * 1e12:.3f} ps, "
        f"edges fit to {residual * 1e15:.1f} fs rms",
        "sensitivity per node (mean, rms, peak in 1e15 rad/C; qmax in fC): " + ", ".join(
            f"{node} {np.mean(curve['gamma']) / 1e15:+.2f} {np.sqrt(np.mean(curve['gamma'] ** 2)) / 1e15:.2f} "
            f"{np.max(np.abs(curve['gamma'])) / 1e15:.2f} {curve['qmax'] * 1e15:.2f}"
            for node, curve in curves.items()),
        f"tail currents at the cycle's mean bias {tails['p'] * 1e6:.2f} uA (pull-up) and {tails['n'] * 1e6:.2f} uA "
        f"(pull-down)",
        "free-running phase noise at 1 MHz (dBc/Hz): " + ", ".join(
            f"{name} {10 * math.log10(np.interp(1e6, grid, values) / 2):.1f}" for name, values in free.items()),
        f"pump noise present for the reset overlap only, a duty of {duty * 100:.2f}% of the reference cycle: white "
        f"part scaled by the duty, flicker by its square",
        f"noise of devices outside the pump and filter groups at most {leftover * 100:.2g}% of the filter node's",
        "the divider's and retimer's own device noise is not in the estimate",
        f"CPU time of the estimate {cpu_seconds() - started:.0f} s",
    ]
    spectra = {"frequency": grid, **output}
    np.savez(folder / "phase_noise.npz", **spectra, modulator_frequency=modulator[0], modulator=modulator[1],
             corner=corner.name)
    return figures, notes


# Plot

def plot(path, spectra, title):
    """Output phase noise of each source and their sum, as L(f) = S/2 in dBc/Hz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = spectra["frequency"]
    curves = {name: values for name, values in spectra.items()
              if name not in ("frequency", "modulator_frequency", "modulator")}
    reach = frequency >= spectra["modulator_frequency"][0]
    modulator = np.zeros_like(frequency)
    modulator[reach] = on_grid(spectra["modulator_frequency"], spectra["modulator"], frequency[reach])
    curves["modulator"] = modulator
    total = sum(curves.values())

    figure_, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    with np.errstate(divide="ignore"):
        for name, values in curves.items():
            axes.semilogx(frequency, 10 * np.log10(values / 2), label=name, linewidth=1)
        axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", label="total", linewidth=1.6)
    top = 10 * math.log10(total.max() / 2)
    axes.set_ylim(top - 80, top + 10)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def linearity(corner, setting, folder):
    """The kicked run at half, full and double charge: each node's curve against the full one."""
    from .oscillator import bias_nodes
    nodeset = bias_nodes(corner, folder)
    curves = {scale: impulse_sensitivity(corner, setting, nodeset, folder, KICK_CHARGE * scale, f"kicks_{scale:g}")[0]
              for scale in (0.5, 1.0, 2.0)}
    for node in KICK_NODES:
        reference = curves[1.0][node]["gamma"]
        for scale in (0.5, 2.0):
            gamma = curves[scale][node]["gamma"]
            print(f"{node} at {scale:g} x: largest kick {linearity_pct(reference, [gamma]):.1f}% of the peak, "
                  f"rms {np.sqrt(np.mean(gamma ** 2)) / np.sqrt(np.mean(reference ** 2)) * 100 - 100:+.2f}%, "
                  f"mean {(np.mean(gamma) - np.mean(reference)) / 1e15:+.3f}e15 rad/C")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss", help="corner of the run by hand")
    parser.add_argument("--parameters", type=Path, help="model parameter file of the blocks bench at that corner")
    parser.add_argument("--folder", type=Path, help="run folder, build/jitter/CORNER by default")
    parser.add_argument("--plot", type=Path, help="draw the phase noise by source into this PNG")
    parser.add_argument("--linearity", action="store_true",
                        help="only the kicked run at half, full and double charge, compared kick by kick")
    args = parser.parse_args()
    folder = (args.folder or ROOT / "build" / "jitter" / args.corner).resolve()
    corner = corners.by_hand(args.corner, folder)
    if not args.parameters:
        parser.error("--parameters is needed: the model parameter file that the blocks bench wrote at the corner")
    from .blocks import setting_from_parameters
    from .model import ModelError
    try:
        setting = setting_from_parameters(args.parameters, corner)
        if args.linearity:
            return linearity(corner, setting, folder / "linearity")
        figures, notes = estimate(corner, setting, folder / "jitter")
    except (MeasureError, SimulationError, linear.LinearModelError, ModelError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        with np.load(folder / "jitter" / "phase_noise.npz") as saved:
            spectra = {key: saved[key] for key in saved.files if key != "corner"}
        plot(args.plot, spectra, f"Output phase noise by source, estimate from the schematic at {args.corner}\n"
                                 f"(python3 -m pllbench.jitter --corner {args.corner}), "
                                 f"{figures['jitter_ps']:.1f} ps rms from 10 kHz to 156 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
