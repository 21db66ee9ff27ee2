"""Detector and pump characteristic, pump currents by trim code and the dump node, at one corner."""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 1 / 312.5e6
RATIO = 12
VCO_PERIOD = REFERENCE_PERIOD / RATIO
SEEDS = (0x4B3A21, 0x9E0C57, 0x21F6D3)
FRACTION_BITS = 24
TRIM_CODE = 8
WINDOW = (20 / 64, 44 / 64)
MIDDLE = 32 / 64
INVERTER = "nfin=3 l=20n"
EDGE = 20e-12
START = 1e-9

# Characteristic: points in ps, cycles at each point after one cycle of transition
PHASES_PS = (-3000, -2750, -2500, -2000, -1500, -1000, -500, -200, -100, -50, -20, 0,
             20, 50, 100, 200, 500, 1000, 1500, 2000, 2500, 2750, 3000)
SETTLE_CYCLES = 4
CYCLES = 4
TAIL_CYCLES = 2
MAX_STEP = 25e-12
LINEAR_SPAN = 1.5e-9
QUIET_GUARD = 40e-12
DEAD_SPAN = 0.3e-9
PULSE = 1.5e-9

# Dead zone: static offsets in ps with the modulus held, cycles read at each after one cycle of transition
DEAD_ZONE_OFFSETS_PS = (-80, -40, -20, -10, -5, 0, 5, 10, 20, 40, 80)
DEAD_ZONE_CYCLES = 3
SETTLED_PS = 1.0

START_FAILURE = re.compile(r"initial timepoint|Transient op failed|operating point could not|gmin stepping failed|"
                           r"source stepping failed")
START_OPTIONS = "rshunt=1e10"

# Dump check: one up and one down pulse of PULSE at each code and window point
DUMP_CODES = (0, 8, 15)
DUMP_POINTS = (20 / 64, 32 / 64, 44 / 64)

# Static currents: each setting held for a segment, its mean taken over the segment's end
SEGMENT = 15e-9
GROUP_SEGMENT = 80e-9
SETTLED = 2e-9
STATIC_STEP = 100e-12


# Modulator

def moduli(count, seeds=SEEDS, integer=RATIO, fraction=0):
    """The modulus register of rtl/sigma_delta.sv after each of count clocks from reset, dither off."""
    mask = (1 << FRACTION_BITS) - 1
    error1, error2, error3 = seeds
    sequence = []
    for _ in range(count):
        total = fraction + 3 * error1 - 3 * error2 + error3
        step = total >> FRACTION_BITS
        if not -3 <= step <= 4:
            raise MeasureError(f"modulator step {step} outside -3 to +4")
        error1, error2, error3 = total & mask, error1, error2
        sequence.append(integer + step)
    return np.array(sequence)


def wander(sequence, ratio=RATIO):
    """Displacement of each divider edge in oscillator periods: the running sum of (modulus - ratio) before it."""
    sequence = np.asarray(sequence)
    return np.concatenate(([0], np.cumsum(sequence - ratio)[:-1]))


# Measurements

def fit_line(phase, current, span=LINEAR_SPAN):
    """Least-squares gain and intercept of the points within +-span."""
    phase, current = np.asarray(phase, float), np.asarray(current, float)
    inside = np.abs(phase) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 3 or np.ptp(phase[inside]) < span:
        raise MeasureError("fewer than three points, or too narrow a spread, to fit the gain")
    gain, intercept = np.polyfit(phase[inside], current[inside], 1)
    if not gain > 0:
        raise MeasureError(f"the fitted gain {gain:.4g} is not positive")
    return float(gain), float(intercept)


def zero_crossing(phase, current, span=LINEAR_SPAN):
    """Phase within +-span at which the average current crosses zero, between the two points around it."""
    phase, current = sorted_points(phase, current)
    inside = np.abs(phase) <= span * (1 + 1e-9)
    phase, current = phase[inside], current[inside]
    sign = np.sign(current)
    zeros = np.nonzero(sign == 0)[0]
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    rising = [i for i in changes if sign[i] < 0]
    rising += [i for i in zeros if 0 < i < sign.size - 1 and sign[i - 1] < 0 < sign[i + 1]]
    if changes.size + zeros.size != 1 or len(rising) != 1:
        raise MeasureError(f"the current does not rise through zero exactly once within +-{span * 1e9:g} ns")
    if zeros.size:
        return float(phase[zeros[0]])
    i = changes[0]
    return float(phase[i] - current[i] * (phase[i + 1] - phase[i]) / (current[i + 1] - current[i]))


def dead_zone(phase, current, gain, span=DEAD_SPAN):
    """Width of the run of segments through the zero crossing, within +-span, whose slope is under half the gain.

    It can't resolve less than the spacing of the points there."""
    phase, current = sorted_points(phase, current)
    inside = np.abs(phase) <= span * (1 + 1e-9)
    phase, current = phase[inside], current[inside]
    if phase.size < 3:
        raise MeasureError("fewer than three points near zero for the dead zone")
    flat = np.diff(current) / np.diff(phase) < gain / 2
    crossing = zero_crossing(phase, current, span)
    touching = np.nonzero((phase[:-1] <= crossing) & (phase[1:] >= crossing) & flat)[0]
    if touching.size == 0:
        return 0.0
    low, high = touching.min(), touching.max()
    while low > 0 and flat[low - 1]:
        low -= 1
    while high < flat.size - 1 and flat[high + 1]:
        high += 1
    return float(phase[high + 1] - phase[low])


def static_dead_zone(phase, current, gain):
    """Width of the dead zone from points at static offsets near zero: the gap at zero current between the two
    branches of the characteristic.

    The run of segments at the zero crossing whose slope is under half the gain marks the dead zone. Each edge is
    where a line of the characteristic's gain through the first point beyond the run reaches zero, so a hard dead
    zone reads its own width and a soft one the phase that its branches lose. A dead zone that leaves no segment
    that flat, one as narrow as the spacing of the points at zero, reads 0."""
    phase, current = sorted_points(phase, current)
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"the gain {gain!r} is not a positive number")
    if phase.size < 5:
        raise MeasureError("fewer than five offsets for the dead zone")
    if not current[0] < 0 < current[-1]:
        raise MeasureError("the current does not rise through zero over the offsets")
    slope = np.diff(current) / np.diff(phase)
    if np.any(slope <= -gain / 2):
        index = int(np.argmin(slope))
        raise MeasureError(f"the current falls between {phase[index] * 1e12:.0f} and "
                           f"{phase[index + 1] * 1e12:.0f} ps")

    # segments from the last negative point before zero to the first positive one after it
    flat = slope < gain / 2
    first = int(np.argmax(current >= 0)) - 1
    last = int(np.nonzero(current <= 0)[0][-1])
    runs = first + np.nonzero(flat[first:last + 1])[0]
    if runs.size == 0:
        return 0.0
    low, high = runs.min(), runs.max()
    if not np.all(flat[low:high + 1]):
        raise MeasureError("the current crosses zero more than once outside a flat run")

    while low > 0 and flat[low - 1]:
        low -= 1
    while high < flat.size - 1 and flat[high + 1]:
        high += 1
    if low == 0 or high == flat.size - 1:
        raise MeasureError(f"the dead zone reaches the outermost offset, {phase[0] * 1e12:.0f} or "
                           f"{phase[-1] * 1e12:.0f} ps")
    below = phase[low - 1] - current[low - 1] / gain
    above = phase[high + 2] - current[high + 2] / gain
    return float(max(above - below, 0.0))


def dead_zone_of(points, gain, offsets=DEAD_ZONE_OFFSETS_PS, settled=SETTLED_PS, period=REFERENCE_PERIOD):
    """Dead zone from the points of the static offsets. Every offset must be there once, its measured phase
    error within a picosecond of it, and its cycles' charges within the charge of settled ps of each other."""
    found = sorted(round(point["offset"] * 1e12, 3) for point in points)
    if found != sorted(float(offset) for offset in offsets):
        raise MeasureError(f"the dead zone needs a point at each of {list(offsets)} ps, not {found}")
    scale = gain * period * settled * 1e-12
    for point in points:
        charges = np.asarray(point["charges"], float)
        if charges.size < 2 or not np.all(np.isfinite(charges)) or not math.isfinite(point["phase"]):
            raise MeasureError(f"the point at {point['offset'] * 1e12:+.0f} ps needs two or more cycles of charge")
        if abs(point["phase"] - point["offset"]) > 1e-12:
            raise MeasureError(f"the point at {point['offset'] * 1e12:+.0f} ps was measured at "
                               f"{point['phase'] * 1e12:+.2f} ps")
        if np.ptp(charges) > scale:
            raise MeasureError(f"the charge at {point['offset'] * 1e12:+.0f} ps has not settled: "
                               + ", ".join(f"{charge * 1e15:.4f}" for charge in charges) + " fC")
    phase = [point["phase"] for point in points]
    current = [np.mean(point["charges"]) / period for point in points]
    return static_dead_zone(phase, current, gain)


def linearity(phase, current, gain, intercept, span=LINEAR_SPAN):
    """Largest departure from the fitted line within +-span, in % of the line's value at span."""
    phase, current = np.asarray(phase, float), np.asarray(current, float)
    inside = np.abs(phase) <= span * (1 + 1e-9)
    if not np.any(inside):
        raise MeasureError("no point within the linear span")
    departure = np.abs(current[inside] - (gain * phase[inside] + intercept))
    return float(100 * departure.max() / (gain * span))


def wrong_signs(phase, current, offset):
    """Points whose current has the sign opposite to their phase error taken from the offset."""
    phase, current = np.asarray(phase, float), np.asarray(current, float)
    return int(np.count_nonzero(np.sign(current) != np.sign(phase - offset)))


def sorted_points(phase, current):
    phase, current = np.asarray(phase, float), np.asarray(current, float)
    if phase.shape != current.shape or phase.ndim != 1 or phase.size < 2:
        raise MeasureError("phase and current must be two lists of the same length, two or more long")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(current))):
        raise MeasureError("a phase or current is not a number")
    order = np.argsort(phase)
    if np.any(np.diff(phase[order]) == 0):
        raise MeasureError("two points share one phase")
    return phase[order], current[order]


def high_intervals(time, voltage, level):
    """(start, stop) of every interval in which the voltage is above level, clipped to the record."""
    rises = measure.crossings(time, voltage, level)
    falls = measure.crossings(time, voltage, level, rising=False)
    if voltage[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    if voltage[-1] >= level:
        falls = np.concatenate((falls, [time[-1]]))
    if rises.size != falls.size or np.any(falls < rises):
        raise MeasureError("rising and falling edges do not alternate")
    return np.column_stack((rises, falls))


def union(first, second):
    """Union of two sets of intervals, as sorted disjoint intervals."""
    spans = sorted(map(tuple, np.concatenate((first, second)).reshape(-1, 2)))
    merged = []
    for start, stop in spans:
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return np.array(merged).reshape(-1, 2)


def overlap(first, second):
    """Total time in which both sets of intervals are high."""
    total = 0.0
    for start, stop in first:
        total += np.sum(np.clip(np.minimum(stop, second[:, 1]) - np.maximum(start, second[:, 0]), 0, None))
    return float(total)


def quiet_instants(busy, guard=QUIET_GUARD):
    """An instant in every gap between busy intervals: guard before the next one starts, or the gap's middle
    if the gap is shorter than two guards. Late in the gap, the dump buffer has settled from the last pulse
    and puts next to no charge across the instant."""
    busy = np.asarray(busy, float).reshape(-1, 2)
    return np.maximum((busy[:-1, 1] + busy[1:, 0]) / 2, busy[1:, 0] - guard)


def largest_departure(time, dump, vctrl, windows):
    """Largest |dump - vctrl| at the samples inside the windows."""
    time = np.asarray(time, float)
    during = np.zeros(time.size, bool)
    for start, end in windows:
        during |= (time >= start) & (time <= end)
    if not np.any(during):
        raise MeasureError("no sample inside the windows")
    return float(np.max(np.abs(np.asarray(dump, float)[during] - np.asarray(vctrl, float)[during])))


def settled_mean(time, current, end, span=None, tolerance=1e-3):
    """Mean of the current over the span before end, whose two halves must agree within tolerance."""
    span = SETTLED if span is None else span
    early = measure.average(time, current, end - span, end - span / 2)
    late = measure.average(time, current, end - span / 2, end)
    if not abs(early - late) <= tolerance * abs(late) + 1e-9:
        raise MeasureError(f"not settled: {early * 1e6:.3f} then {late * 1e6:.3f} uA")
    return (early + late) / 2


def worst_mismatch(currents):
    """Largest up/down mismatch, in %, over the points and codes at which both were measured."""
    pairs = [(up, currents[("dn", point, code)]) for (side, point, code), up in currents.items()
             if side == "up" and ("dn", point, code) in currents]
    if not pairs:
        raise MeasureError("no code with both an up and a down current")
    return max(mismatch_pct(up, down) for up, down in pairs)


def charge(time, current, start, stop):
    return measure.average(time, current, start, stop) * (stop - start)


def point_average(time, current, busy, reference, feedback, first, cycles, period=REFERENCE_PERIOD):
    """Average current and mean phase error of the comparisons of cycles first to first + cycles - 1.

    The charge is taken between the quiet instants that open the first cycle and the cycle after, so that no
    pulse is cut, and divided by the cycles' time. A cycle opens at the quiet instant of the gap before the first
    busy interval that has not ended by its first edge: the gap that holds the edge, whose quiet instant can lie
    after the edge when the detector takes longer than the guard to start the cycle's pulses, or the gap before
    a pulse that the edge falls in. Reference and feedback edges are paired by count."""
    busy = np.asarray(busy, float).reshape(-1, 2)
    quiet = quiet_instants(busy)
    pairs = min(reference.size, feedback.size)
    if pairs <= first + cycles:
        raise MeasureError(f"the record holds {pairs} edge pairs, not {first + cycles + 1}")
    bounds = []
    for index in (first, first + cycles):
        edge = min(reference[index], feedback[index])
        following = min(reference[index + 1], feedback[index + 1]) if index + 1 < pairs else edge + period
        pending = busy[busy[:, 1] > edge, 0]
        if not pending.size or pending[0] >= following:
            raise MeasureError(f"no pulse between the first edges of cycles {index} and {index + 1}")
        before = quiet[quiet < pending[0]]
        if before.size == 0:
            raise MeasureError(f"no quiet instant before cycle {index}")
        bounds.append(before[-1])
    start, stop = bounds
    if stop <= start:
        raise MeasureError(f"no quiet instant between cycles {first} and {first + cycles}")
    average = charge(time, current, start, stop) / (cycles * period)
    error = float(np.mean(feedback[first:first + cycles] - reference[first:first + cycles]))
    return average, error, (start, stop)


# Decks

def levels(bits, vdd):
    return " ".join("vdd" if bit else "0" for bit in bits)


def trim_bits(code):
    return [(code >> index) & 1 for index in (3, 2, 1, 0)]


def driven(name, source):
    """A pin driven by a kit-sized inverter from the named source node."""
    return (f"N{name}_p {name} {source} vdd vdd pmos_rvt {INVERTER}\n"
            f"N{name}_n {name} {source} 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def clock_source(name, rises, high, vdd, stop):
    """PWL of a clock's inverse, so that the inverter after it rises at each time in rises."""
    points, fall = [f"0 {vdd}"], 0.0
    for rise in rises:
        if rise + high + EDGE >= stop:
            break
        if rise - EDGE / 2 <= fall:
            raise MeasureError(f"{name} rises at {rise * 1e9:.4f} ns before its last pulse has ended")
        fall = rise + high + EDGE / 2
        points += [f"{rise - EDGE / 2:.6e} {vdd}", f"{rise + EDGE / 2:.6e} 0",
                   f"{rise + high - EDGE / 2:.6e} 0", f"{fall:.6e} {vdd}"]
    return f"v{name} {name}_in 0 pwl({' '.join(points)})\n" + driven(name, f"{name}_in")


def bias_block():
    """The transistor bias as pll_core has it, enabled, its oscillator output loaded like the ring's tail."""
    return ("xbias vdd 0 vdd iref_pump ibias_vco ibias_amp bias\n"
            "Nload_ivco ibias_vco ibias_vco vdd vdd pmos_lvt nfin=10 l=40n\n"
            "Cw_iref iref_pump 0 {cwire}\nCw_ivco ibias_vco 0 {cwire}\nCw_iamp ibias_amp 0 {cwire}\n")


def detector_block():
    """The detector with its wires and the logic's sampling load on up and dn."""
    return ("xpfd vdd 0 ref fb 0 0 up upb dn dnb pfd\n"
            "Cw_upb upb 0 {cwire}\nCw_dnb dnb 0 {cwire}\nCw_up up 0 {cwire}\nCw_dn dn 0 {cwire}\n"
            "* the logic samples up and dn\nClogic_up up 0 0.5f\nClogic_dn dn 0 0.5f\n")


def characteristic_deck(corner, reference, feedback, stop, record, step=None, options="", trim=TRIM_CODE):
    vdd = corner.vdd
    high = REFERENCE_PERIOD / 2
    trims = levels(trim_bits(trim), vdd)
    return f"""* detector and pump characteristic at {corner.name}
{corner.includes([])}vsupply vdd 0 {{vdd}}
{bias_block()}
* reference and feedback through kit-sized inverters
{clock_source("ref", reference, high, vdd, stop)}{clock_source("fb", feedback, high, vdd, stop)}
{detector_block()}
* pump into the loop filter, vc1 held at mid window
xpump vdd 0 vdd vdd up upb dn dnb {trims} iref_pump ibias_amp pump_out charge_pump
vmeter pump_out vctrl 0
xfilter vctrl vc1 0 loop_filter
vhold vc1 0 {MIDDLE * vdd:.6f}

{f".option {options}" if options else ""}
.tran 1p {stop:.6e} 0 {step or MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} v(ref) v(fb) v(up) v(dn) i(vmeter) v(xpump.dump) v(vctrl)
.endc
.end
"""


CHARACTERISTIC = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vmeter)", "v(xpump.dump)", "v(vctrl)"]


def static_schedule(points=(MIDDLE, WINDOW[0], WINDOW[1]), codes=tuple(range(16))):
    """(side, point, code, start, length) of every setting of the static run. The codes are taken up and down in
    turn, so that the code does not jump between window points. The first setting at each point is held longer,
    because the matching loop takes up to 40 ns to follow a step of vctrl across the window at code 0."""
    segments, start = [], START
    groups = [(side, point) for side in ("up", "dn") for point in points]
    for index, (side, point) in enumerate(groups):
        for order, code in enumerate(codes if index % 2 == 0 else codes[::-1]):
            length = GROUP_SEGMENT if order == 0 else SEGMENT
            segments.append((side, point, code, start, length))
            start += length
    return segments


def level_source(name, changes, vdd, inverted=True):
    """PWL that holds each (time, level) until the next, with real edges; inverted for a pin behind an inverter."""
    points, last = [], None
    for time, level in changes:
        value = (vdd - level) if inverted else level
        if last is None:
            points.append(f"0 {value:.6f}")
        elif value != last:
            points += [f"{time:.6e} {last:.6f}", f"{time + EDGE:.6e} {value:.6f}"]
        last = value
    return f"v{name} {name}{'_in' if inverted else ''} 0 pwl({' '.join(points)})\n"


def static_deck(corner, segments, stop, record):
    """Up and down current at every trim code and window point, each held for one segment of a transient."""
    vdd = corner.vdd
    pins = ""
    for bit in range(4):
        changes = [(start, vdd * ((code >> bit) & 1)) for side, point, code, start, length in segments]
        pins += level_source(f"trim{bit}", changes, vdd) + driven(f"trim{bit}", f"trim{bit}_in")
    steering = {"up": lambda side: vdd * (side == "up"), "upb": lambda side: vdd * (side != "up"),
                "dn": lambda side: vdd * (side == "dn"), "dnb": lambda side: vdd * (side != "dn")}
    for pin, level in steering.items():
        changes = [(start, level(side)) for side, point, code, start, length in segments]
        pins += level_source(pin, changes, vdd) + driven(pin, f"{pin}_in")
    changes = [(start, point * vdd) for side, point, code, start, length in segments]
    control = level_source("control", changes, vdd, inverted=False)
    return f"""* pump current at each trim code at {corner.name}
{corner.includes([])}vsupply vdd 0 {{vdd}}
{bias_block()}
{pins}
xpump vdd 0 vdd vdd up upb dn dnb trim3 trim2 trim1 trim0 iref_pump ibias_amp pump_out charge_pump
vmeter pump_out vctrl 0
{control}Rcontrol control vctrl 10

.tran 1p {stop:.6e} 0 {STATIC_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} i(vmeter)
.endc
.end
"""


def dump_deck(corner, code, point, record):
    """One up pulse and then one down pulse of PULSE, steered by kit-sized inverters, vctrl held near point."""
    vdd = corner.vdd
    up_at, down_at, stop = 2e-9, 5.5e-9, 9e-9

    def pulse(name, start, active):
        idle, busy = (vdd, 0) if active else (0, vdd)
        return (f"v{name}_in {name}_in 0 pwl(0 {idle} {start:.4e} {idle} {start + EDGE:.4e} {busy} "
                f"{start + PULSE:.4e} {busy} {start + PULSE + EDGE:.4e} {idle})\n" + driven(name, f"{name}_in"))

    return f"""* dump node during a pulse at {corner.name}, code {code}, vctrl {point * 64:.0f}/64 VDD
{corner.includes([])}vsupply vdd 0 {{vdd}}
{bias_block()}
{pulse("up", up_at, True)}{pulse("upb", up_at, False)}{pulse("dn", down_at, True)}{pulse("dnb", down_at, False)}
xpump vdd 0 vdd vdd up upb dn dnb {levels(trim_bits(code), vdd)} iref_pump ibias_amp pump_out charge_pump
vmeter pump_out vctrl 0
vhold hold 0 {point * vdd:.6f}
Rhold hold vctrl 100
Chold vctrl 0 2p
.tran 1p {stop:.4e} 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} v(xpump.dump) v(vctrl) i(vmeter)
.endc
.end
""", [(up_at, up_at + PULSE + EDGE), (down_at, down_at + PULSE + EDGE)], stop


DUMP = ["time", "v(xpump.dump)", "v(vctrl)", "i(vmeter)"]


# Runs

def record_of(corner, name, names, stop):
    waves = measure.read_table(corner.folder / f"{name}.txt", names)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


def schedule(phases=PHASES_PS, cycles=CYCLES, settle=SETTLE_CYCLES, seeds=SEEDS):
    """Reference and feedback edge times, and the first measured cycle of each point.

    Each feedback edge is moved by the divider's wander, one oscillator period for each unit of the running sum
    of (modulus - 12) from the modulator with the bench seeds.
    Each point runs one cycle of transition and then its measured cycles, and a tail of cycles at the last
    point's phase closes the run, so that its last window can end. The wander is taken about its own mean
    over the point's measured cycles, so that a point's mean phase error is its nominal one."""
    phases = np.asarray(phases, float) * 1e-12
    total = settle + phases.size * (1 + cycles) + TAIL_CYCLES
    displacement = wander(moduli(total, seeds)) * VCO_PERIOD
    nominal = np.zeros(total)
    firsts = []
    for index, phase in enumerate(phases):
        begin = settle + index * (1 + cycles)
        measured = slice(begin + 1, begin + 1 + cycles)
        nominal[begin:begin + 1 + cycles] = phase - np.mean(displacement[measured])
        firsts.append(begin + 1)
    nominal[:settle] = -np.mean(displacement[:settle])
    nominal[total - TAIL_CYCLES:] = nominal[total - TAIL_CYCLES - 1]
    reference = START + np.arange(total) * REFERENCE_PERIOD
    feedback = reference + nominal + displacement
    if np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges out of order")
    return reference, feedback, firsts


def halves(phases=PHASES_PS):
    """The points of each half of the characteristic, from zero outwards.

    A tristate detector remembers a feedback edge that has passed the next reference edge, and then reads the
    error less a whole period until the error swings back past it. Each half therefore runs on its own and moves
    away from zero, so that a slip near a whole period can spoil only the points beyond it."""
    return {"negative": sorted((phase for phase in phases if phase < 0), reverse=True),
            "positive": sorted(phase for phase in phases if phase >= 0)}


def offset_schedule(offsets=DEAD_ZONE_OFFSETS_PS, cycles=DEAD_ZONE_CYCLES, settle=SETTLE_CYCLES):
    """Reference and feedback edge times for static offsets, and the first measured cycle of each offset.

    The divider's modulus is held, so every feedback edge sits exactly its offset from its reference edge. The
    run settles at the first offset and ends with a tail at the last."""
    offsets = np.asarray(offsets, float) * 1e-12
    total = settle + offsets.size * (1 + cycles) + TAIL_CYCLES
    error = np.full(total, offsets[-1])
    error[:settle] = offsets[0]
    firsts = []
    for index, offset in enumerate(offsets):
        begin = settle + index * (1 + cycles)
        error[begin:begin + 1 + cycles] = offset
        firsts.append(begin + 1)
    reference = START + np.arange(total) * REFERENCE_PERIOD
    return reference, reference + error, firsts


def characteristic(corner, phases=PHASES_PS, cycles=CYCLES, name="characteristic", step=None, trim=TRIM_CODE):
    """Average pump current against phase error, with the modulator's wander on every feedback edge."""
    points = []
    for half, members in halves(phases).items():
        if not members:
            continue
        reference_times, feedback_times, firsts = schedule(members, cycles)
        run = f"{name}_{half}"
        waves = run_characteristic(corner, reference_times, feedback_times, run, step, trim)
        points += analyse(waves, corner.vdd, firsts, cycles, members)
    return sorted(points, key=lambda point: point["nominal"])


def run_characteristic(corner, reference, feedback, run, step=None, trim=TRIM_CODE):
    """The characteristic deck on the given edges, and its record."""
    stop = reference[-1] + REFERENCE_PERIOD
    try:
        ngspice.run(characteristic_deck(corner, reference, feedback, stop, f"{run}.txt", step, trim=trim),
                    corner.folder, run)
    except SimulationError as error:
        # slow and cold, the deck's operating point can fail to converge; 10 Gohm to ground lets source
        # stepping through and loads no node measurably
        if not START_FAILURE.search(str(error)):
            raise
        print(f"# {run}: no operating point, run again with {START_OPTIONS}", flush=True)
        ngspice.run(characteristic_deck(corner, reference, feedback, stop, f"{run}.txt", step, START_OPTIONS,
                                        trim=trim), corner.folder, run)
    return record_of(corner, run, CHARACTERISTIC, stop)


def analyse(waves, vdd, firsts, cycles, phases):
    time = waves["time"]
    level = vdd / 2
    reference = measure.crossings(time, waves["v(ref)"], level)
    feedback = measure.crossings(time, waves["v(fb)"], level)
    up = high_intervals(time, waves["v(up)"], level)
    down = high_intervals(time, waves["v(dn)"], level)
    busy = union(up, down)
    current = waves["i(vmeter)"]
    departure = waves["v(xpump.dump)"] - waves["v(vctrl)"]

    points = []
    for phase, first in zip(np.asarray(phases, float) * 1e-12, firsts):
        average, error, (begin, end) = point_average(time, current, busy, reference, feedback, first, cycles)
        inside = (time >= begin) & (time <= end)
        both = overlap(up[(up[:, 1] > begin) & (up[:, 0] < end)], down[(down[:, 1] > begin) & (down[:, 0] < end)])
        points.append({"nominal": phase, "phase": error, "current": average,
                       "dump_mv": 1e3 * np.max(np.abs(departure[inside])),
                       "overlap": both / cycles})
    return points


def offset_points(waves, vdd, firsts, cycles, offsets):
    """Charge of each measured cycle and the mean phase error at each static offset."""
    time = waves["time"]
    level = vdd / 2
    reference = measure.crossings(time, waves["v(ref)"], level)
    feedback = measure.crossings(time, waves["v(fb)"], level)
    busy = union(high_intervals(time, waves["v(up)"], level), high_intervals(time, waves["v(dn)"], level))
    current = waves["i(vmeter)"]

    points = []
    for offset, first in zip(np.asarray(offsets, float) * 1e-12, firsts):
        charges = [point_average(time, current, busy, reference, feedback, first + cycle, 1)[0] * REFERENCE_PERIOD
                   for cycle in range(cycles)]
        error = float(np.mean(feedback[first:first + cycles] - reference[first:first + cycles]))
        points.append({"offset": offset, "phase": error, "charges": charges})
    return points


def offset_charges(corner, offsets=DEAD_ZONE_OFFSETS_PS, cycles=DEAD_ZONE_CYCLES, name="dead_zone",
                   trim=TRIM_CODE):
    """Charge per cycle at each static offset, in one run of the characteristic deck with the modulus held."""
    reference, feedback, firsts = offset_schedule(offsets, cycles)
    waves = run_characteristic(corner, reference, feedback, name, trim=trim)
    return offset_points(waves, corner.vdd, firsts, cycles, offsets)


def summary(points):
    """The figures of a characteristic."""
    phase = np.array([point["phase"] for point in points])
    current = np.array([point["current"] for point in points])
    nominal = np.array([point["nominal"] for point in points])
    gain, intercept = fit_line(phase, current)
    offset = zero_crossing(phase, current)
    central = np.abs(nominal) <= 0.2e-9
    at_pulse = np.abs(np.abs(nominal) - PULSE) < 1e-15
    if not np.any(at_pulse):
        raise MeasureError("no point at a phase error of the pulse width")
    return {
        "gain_ua_per_ns": gain * 1e6 * 1e-9,
        "icp_effective_ua": gain * REFERENCE_PERIOD * 1e6,
        "kpd_ua_per_rad": gain * REFERENCE_PERIOD / (2 * math.pi) * 1e6,
        "offset_ps": offset * 1e12,
        # The wander puts each point's comparisons on both sides of zero, where a dead zone's losses cancel, so
        # this misses most dead zones. dead_zone_of reads one from static offsets.
        "dead_zone_ps": dead_zone(phase, current, gain) * 1e12,
        "linearity_pct": linearity(phase, current, gain, intercept),
        "wrong_sign_points": wrong_signs(phase, current, offset),
        "reset_overlap_ps": 1e12 * float(np.mean([point["overlap"] for point in np.array(points)[central]])),
        "dump_departure_mv": float(max(point["dump_mv"] for point in np.array(points)[at_pulse])),
    }


def static_currents(corner, name="static", points=(MIDDLE, WINDOW[0], WINDOW[1]), codes=tuple(range(16))):
    """{(side, point, code): current in uA, positive both ways} at the given codes and window points, by default
    every code at the window's edges and middle.

    Each setting is held for one segment of a transient, and its current is the settled mean at the segment's
    end."""
    if not points or not codes or any(not 0 <= code <= 15 for code in codes):
        raise MeasureError("the static currents need one or more window points and trim codes from 0 to 15")
    segments = static_schedule(tuple(points), tuple(codes))
    stop = segments[-1][3] + segments[-1][4] + EDGE
    ngspice.run(static_deck(corner, segments, stop, f"{name}.txt"), corner.folder, name)
    waves = record_of(corner, name, ["time", "i(vmeter)"], stop)
    found = {}
    for side, point, code, start, length in segments:
        try:
            value = settled_mean(waves["time"], waves["i(vmeter)"], start + length)
        except MeasureError as error:
            raise MeasureError(f"{side} current at code {code}, {point * 64:.0f}/64 VDD: {error}") from None
        found[(side, round(point, 6), code)] = 1e6 * value * (1 if side == "up" else -1)
    return found


def mismatch_pct(up, down):
    if not (up > 0 and down > 0):
        raise MeasureError(f"up {up:.4g} and down {down:.4g} must both be positive")
    return 200 * abs(up - down) / (up + down)


def dump_departures(corner, codes=DUMP_CODES, points=DUMP_POINTS):
    """{(code, point): largest |dump - vctrl| in mV while a pulse flows, up or down}."""
    found = {}
    for code in codes:
        for point in points:
            name = f"dump_c{code:02d}_{point * 64:.0f}"
            deck, windows, stop = dump_deck(corner, code, point, f"{name}.txt")
            ngspice.run(deck, corner.folder, name)
            waves = record_of(corner, name, DUMP, stop)
            found[(code, point)] = 1e3 * largest_departure(waves["time"], waves["v(xpump.dump)"], waves["v(vctrl)"],
                                                           windows)
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--all-codes", action="store_true", help="check the dump node at all 16 trim codes")
    args = parser.parse_args()
    if args.corner:
        corner = corners.by_hand(args.corner, ROOT / "build" / "pump" / args.corner)
    else:
        corner = corners.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        points = characteristic(corner)
        for point in points:
            print(f"# {point['nominal'] * 1e12:+7.0f} ps nominal, {point['phase'] * 1e12:+8.1f} ps mean, "
                  f"{point['current'] * 1e6:+8.3f} uA, dump {point['dump_mv']:.2f} mV", flush=True)
        figures = summary(points)
        static_points = offset_charges(corner)
        for point in static_points:
            print(f"# {point['offset'] * 1e12:+4.0f} ps static, {point['phase'] * 1e12:+7.2f} ps measured, "
                  + ", ".join(f"{charge * 1e15:+.4f}" for charge in point["charges"]) + " fC a cycle", flush=True)
        figures["dead_zone_ps"] = dead_zone_of(static_points, figures["gain_ua_per_ns"] * 1e3) * 1e12
        for key, value in figures.items():
            figure(f"pump_{key}", value)

        currents = static_currents(corner)
        for code in range(16):
            figure(f"icp_up_ua_code{code}", currents[("up", round(MIDDLE, 6), code)])
            figure(f"icp_dn_ua_code{code}", currents[("dn", round(MIDDLE, 6), code)])
        figure("pump_mismatch_worst_pct", worst_mismatch(currents))

        codes = range(16) if args.all_codes else DUMP_CODES
        departures = dump_departures(corner, codes)
        for (code, point), value in sorted(departures.items()):
            print(f"# dump at code {code}, vctrl {point * 64:.0f}/64 VDD: {value:.2f} mV", flush=True)
        figure("dump_departure_worst_mv", max(departures.values()))
        figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)
    except (MeasureError, SimulationError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
