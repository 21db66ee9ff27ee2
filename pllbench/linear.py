"""Linear model of the loop: tristate detector and charge pump, passive second-order filter, oscillator, divider."""
import math
from dataclasses import dataclass, replace

import control
import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 312.5e6
RATIO = 12
OUTPUT_RANGE_HZ = (3.2e9, 4.4e9)

# Points of the control window, as DAC codes out of 64
WINDOW_POINTS = {"low": 20, "centre": 32, "high": 44}

# The logic's pump trim
TRIM_CODES = (24, 40)
TRIM_RATIO = 8
TRIM_CYCLES = 256
TRIM_TARGET = 47
TRIM_MIDDLE = 8
TRIM_STEP = 1.1
TRIM_TOP = 15


class LinearModelError(Exception):
    """Loop parameters or block tables that can't give a figure."""


@dataclass(frozen=True)
class Loop:
    icp: float      # pump current, A
    kvco: float     # oscillator gain, Hz/V
    ratio: float    # divider ratio N
    r1: float       # ohm, vctrl to vc1
    c1: float       # F, on vc1
    c2: float       # F, on vctrl

    def __post_init__(self):
        for name in ("icp", "kvco", "ratio", "r1", "c1", "c2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
                raise LinearModelError(f"{name} must be a positive number, not {value!r}")


def with_spread(loop, rspread, cspread, hold_icp_r1=True):
    """The same loop with the passives spread. With hold_icp_r1 the pump current moves against R1, as the trim
    would move it."""
    icp = loop.icp / rspread if hold_icp_r1 else loop.icp
    return replace(loop, icp=icp, r1=loop.r1 * rspread, c1=loop.c1 * cspread, c2=loop.c2 * cspread)


# Transfer functions

S = control.tf("s")


def filter_impedance(loop):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))"""
    total = loop.c1 + loop.c2
    series = loop.c1 * loop.c2 / total
    return (1 + S * loop.r1 * loop.c1) / (S * total * (1 + S * loop.r1 * series))


def open_loop(loop):
    """G(s) = Icp / 2pi . Z(s) . 2pi Kvco / s . 1 / N, in radians of reference phase."""
    detector = loop.icp / (2 * math.pi)
    oscillator = 2 * math.pi * loop.kvco / S
    return detector * filter_impedance(loop) * oscillator / loop.ratio


def jitter_transfer(loop):
    """Output phase over N times the reference phase, G / (1 + G)."""
    return control.feedback(open_loop(loop), 1)


def response(system, frequency):
    return complex(system(2j * math.pi * frequency))


# Figures

def crossover_hz(loop):
    gain = open_loop(loop)
    low, high = 1.0, 1e12
    if not abs(response(gain, low)) > 1 > abs(response(gain, high)):
        raise LinearModelError("the loop gain does not cross unity between 1 Hz and 1 THz")
    return brentq(lambda f: math.log(abs(response(gain, f))), low, high, xtol=1e-3, rtol=1e-12)


def phase_margin_deg(loop):
    phase = math.degrees(np.angle(response(open_loop(loop), crossover_hz(loop))))
    return 180.0 + phase


def peak(loop):
    """Frequency and height of the jitter transfer's peak, from a dense grid refined by a local search."""
    transfer = jitter_transfer(loop)
    centre = crossover_hz(loop)
    grid = np.geomspace(centre / 1e3, centre * 1e2, 4001)
    gains = np.abs(transfer(2j * math.pi * grid))
    index = int(np.argmax(gains))
    if index == 0:
        return 0.0, 1.0
    if index == grid.size - 1:
        raise LinearModelError("the jitter transfer still rises at a hundred times the crossover")
    low, high = grid[index - 1], grid[index + 1]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if abs(response(transfer, first)) < abs(response(transfer, second)):
            low = first
        else:
            high = second
    top = 0.5 * (low + high)
    return top, abs(response(transfer, top))


def bandwidth_hz(loop):
    """The -3 dB point of the jitter transfer, above its peak."""
    transfer = jitter_transfer(loop)
    top, _ = peak(loop)
    low = max(top, crossover_hz(loop) / 1e3)
    high = crossover_hz(loop) * 1e3
    level = 1 / math.sqrt(2)
    offset = lambda f: abs(response(transfer, f)) - level
    if not offset(low) > 0 > offset(high):
        raise LinearModelError("the jitter transfer does not fall through -3 dB above its peak")
    return brentq(offset, low, high, xtol=1e-3, rtol=1e-12)


def peaking_db(loop):
    return 20 * math.log10(peak(loop)[1])


def figures(loop):
    return {"crossover_hz": crossover_hz(loop), "bandwidth_hz": bandwidth_hz(loop),
            "phase_margin_deg": phase_margin_deg(loop), "peaking_db": peaking_db(loop)}


# The logic's trim

def counter_reading(frequency, ratio=TRIM_RATIO, cycles=TRIM_CYCLES, reference=REFERENCE_HZ):
    """Divider edges counted over the reference cycles, rounded down as the counter gives them."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise LinearModelError(f"no count for an oscillator at {frequency!r} Hz")
    return math.floor(cycles * frequency / (ratio * reference))


def trim_code(count24, count40, target=TRIM_TARGET):
    """trim = clamp(8 + round(ln(target / delta) / ln 1.1), 0, 15), with delta = count40 - count24."""
    delta = count40 - count24
    if delta <= 0:
        raise LinearModelError(f"the trim reads a count difference of {delta}, so the band does not tune upwards")
    steps = math.log(target / delta) / math.log(TRIM_STEP)
    return min(TRIM_TOP, max(0, TRIM_MIDDLE + math.floor(steps + 0.5)))


def band_trim(controls, frequencies, trim_levels):
    """The counts of a band's tuning curve at the trim's two control levels, and the trim code they give."""
    count24, count40 = (counter_reading(float(np.interp(level, controls, frequencies))) for level in trim_levels)
    return trim_code(count24, count40), count24, count40


# Figures over the bands

def band_slopes(controls, frequencies):
    """Slope of a tuning curve at each of its points, Hz/V: the mean of the two segments beside a point, and the
    end segment at either end. The real-number model interpolates the same table linearly, and a second-order
    end estimate turns negative on a curve as flat at its foot as a square-law ring."""
    segments = np.diff(frequencies) / np.diff(controls)
    return np.concatenate(([segments[0]], 0.5 * (segments[:-1] + segments[1:]), [segments[-1]]))


def over_bands(controls, table, trim_levels, currents, r1, c1, c2, points, ratio=RATIO):
    """Loop figures of every band whose range meets the output range, at each named control voltage.

    controls: grid of control voltages (V, rising); table: frequency per band and grid point (Hz), nan where the
    ring does not run; trim_levels: the DAC's voltages at the trim's two codes; currents: pump current per trim
    code (A), one array for every point or {name: array} for each; points: {name: control voltage} at which the
    loop is judged. Returns one row per band and point."""
    controls = np.asarray(controls, float)
    table = np.asarray(table, float)
    if controls.ndim != 1 or controls.size < 3 or np.any(np.diff(controls) <= 0) or not np.all(np.isfinite(controls)):
        raise LinearModelError("the control grid needs three or more rising voltages")
    if table.ndim != 2 or table.shape[1] != controls.size or table.shape[0] == 0:
        raise LinearModelError(f"a table of {table.shape} does not fit a grid of {controls.size} voltages")
    if not isinstance(currents, dict):
        currents = {name: currents for name in points}
    if set(currents) != set(points):
        raise LinearModelError(f"pump currents for {sorted(currents)}, points {sorted(points)}")
    currents = {name: np.asarray(values, float) for name, values in currents.items()}
    for values in currents.values():
        if values.shape != (TRIM_TOP + 1,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise LinearModelError(f"the pump needs {TRIM_TOP + 1} positive currents, one a trim code")
    span = controls[-1] - controls[0]
    for name, voltage in list(points.items()) + [("trim", level) for level in trim_levels]:
        if not (controls[0] - 0.01 * span <= voltage <= controls[-1] + 0.01 * span):
            raise LinearModelError(f"the {name} point {voltage!r} V lies outside the grid")

    rows = []
    for band, frequencies in enumerate(table):
        running = np.isfinite(frequencies)
        if not running.any():
            continue
        if not (frequencies[running].min() <= OUTPUT_RANGE_HZ[1] and frequencies[running].max() >= OUTPUT_RANGE_HZ[0]):
            continue
        if not running.all():
            raise LinearModelError(f"band {band} meets the output range but stops at part of the window")
        if np.any(np.diff(frequencies) <= 0):
            raise LinearModelError(f"band {band} does not tune upwards over the window")

        trim, count24, count40 = band_trim(controls, frequencies, trim_levels)
        slopes = band_slopes(controls, frequencies)
        for name, voltage in points.items():
            voltage = min(max(voltage, controls[0]), controls[-1])
            loop = Loop(icp=float(currents[name][trim]), kvco=float(np.interp(voltage, controls, slopes)), ratio=ratio,
                        r1=r1, c1=c1, c2=c2)
            rows.append({"band": band, "point": name, "vctrl": voltage, "count24": count24, "count40": count40,
                         "trim": trim, "icp": loop.icp, "kvco": loop.kvco, **figures(loop)})
    if not rows:
        raise LinearModelError("no band meets the output range")
    return rows


def summary(rows):
    """Least and greatest bandwidth and least phase margin over the rows."""
    if not rows:
        raise LinearModelError("no rows to sum up")
    bandwidths = [row["bandwidth_hz"] for row in rows]
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6,
            "pm_min_deg": min(row["phase_margin_deg"] for row in rows)}
