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

# The logic's pump trim: both holds at code 8, counted at a divider ratio of 8 over 256 reference cycles
TRIM_RATIO = 8
TRIM_SETTLE_CYCLES = 32
TRIM_CYCLES = 256
TRIM_MIDDLE = 8
TRIM_STEP = 1.1
TRIM_TOP = 15
TRIM_ONE = 65536
PRESET_CODES = (20, 44)

# Count difference that the trim brings a band to, from trim_target() with the ladder's ratio below
TRIM_TARGET = 46

# Nominal (Iup + Idn) Rs at code 8 in quarter DAC codes, which scales the preset's interpolation
TRIM_K = 66

# RATIO register: 24 fraction bits, and the lowest and highest words it accepts (10.24 and 14.08 rounded inwards)
RATIO_ONE = 1 << 24
RATIO_WORDS = (171798692, 236223201)

# Rs / R1: the ladder's own output resistance and the preset switch in series with R1 during the holds
LADDER_RATIO = 1.071

# The corners' passive spread (rspread = cspread) and the loop rows that the target must meet
PASSIVE_SPREADS = (1.0, 1.2, 0.8)
BANDWIDTH_ROWS = (3e6, 5e6)
MARGIN_ROW = 50.0
TRIM_ERROR = 0.18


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


def step_thresholds(step=TRIM_STEP, one=TRIM_ONE):
    """F(s) = round(65536 x 1.1^(s - 7.5)) for s = -1 to 15, the logic's constants."""
    return [math.floor(one * step ** (index - 7.5) + 0.5) for index in range(-1, TRIM_TOP + 1)]


THRESHOLDS = step_thresholds()


@dataclass(frozen=True)
class Trim:
    trim: int
    trim_clamped: bool
    code: int
    preset_clamped: bool


def ratio_word(ratio):
    """The RATIO register word nearest a ratio, refused outside the words that the register accepts."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float, np.integer, np.floating)) \
            or not math.isfinite(ratio):
        raise LinearModelError(f"the ratio must be a number, not {ratio!r}")
    word = int(math.floor(ratio * RATIO_ONE + 0.5))
    if not RATIO_WORDS[0] <= word <= RATIO_WORDS[1]:
        raise LinearModelError(f"the RATIO register refuses {ratio!r} (word {word})")
    return word


def trim_code(count_up, count_dn, preset, target=TRIM_TARGET, k=TRIM_K, ratio=RATIO):
    """The logic's choice from the two holds' counts, in integers as the RTL does it. With R the ratio in steps of
    1/256, the trim code is the number of steps s from 0 to 14 with 64 T R >= 3 delta F(s), which aims the count
    difference at T x ratio / 12, and the close's preset code moves from the search's preset by
    round(K (R - 4 sum) / (32 delta)) codes, which brings the sum to 768 at a ratio of 12."""
    for name, value in (("count_up", count_up), ("count_dn", count_dn), ("preset", preset), ("target", target),
                        ("k", k)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise LinearModelError(f"{name} must be a whole number of zero or more, not {value!r}")
    if not 0 <= preset <= 63:
        raise LinearModelError(f"the preset code {preset} lies outside the DAC's 0 to 63")
    fine = ratio_word(ratio) >> 16
    delta = int(count_up) - int(count_dn)
    if delta <= 0:
        raise LinearModelError(f"the holds read a count difference of {delta}, so vctrl did not move the ring up")
    scaled = 64 * int(target) * fine
    trim = sum(1 for threshold in THRESHOLDS[1:TRIM_TOP + 1] if scaled >= 3 * delta * threshold)
    trim_clamped = scaled < 3 * delta * THRESHOLDS[0] or scaled >= 3 * delta * THRESHOLDS[-1]

    total = int(count_up) + int(count_dn)
    offset = (2 * int(k) * (fine - 4 * total) + 32 * delta) // (64 * delta)
    low, high = PRESET_CODES
    code = min(high, max(low, int(preset) + offset))
    return Trim(trim, trim_clamped, code, code != int(preset) + offset)


def hold_voltages(preset_voltage, resistance, up_current, dn_current):
    """vctrl during the up and the down hold: the held tap plus or minus each side's current through Rs."""
    values = (preset_voltage, resistance, up_current, dn_current)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0
               for value in values):
        raise LinearModelError(f"the holds need a positive tap voltage, resistance and currents, not {values}")
    return preset_voltage + up_current * resistance, preset_voltage - dn_current * resistance


def band_trim(controls, frequencies, holds, preset, ratio=RATIO):
    """The counts of a band's tuning curve at vctrl of the up hold and of the down hold, and the logic's choice."""
    up, down = holds
    if not up > down:
        raise LinearModelError(f"the up hold at {up!r} V is not above the down hold at {down!r} V")
    count_up, count_dn = (counter_reading(float(np.interp(level, controls, frequencies))) for level in holds)
    return {"count_up": count_up, "count_dn": count_dn, **vars(trim_code(count_up, count_dn, preset, ratio=ratio))}


def quarter_codes(resistance, up_current, dn_current, vdd):
    """(Iup + Idn) Rs in quarter DAC codes, rounded, the logic's K."""
    return int(math.floor((up_current + dn_current) * resistance / (vdd / 256) + 0.5))


# The trim's target

def gain_window(loop, spreads=PASSIVE_SPREADS, bandwidth=BANDWIDTH_ROWS, margin=MARGIN_ROW):
    """The least and greatest multiple of the loop's Icp R1 Kvco that meets the bandwidth and phase margin rows at
    every passive spread, with Icp R1 held as the trim holds it."""
    def meets(scale):
        for spread in spreads:
            found = figures(with_spread(replace(loop, icp=loop.icp * scale), spread, spread))
            if not (bandwidth[0] <= found["bandwidth_hz"] <= bandwidth[1] and found["phase_margin_deg"] >= margin):
                return False
        return True

    scales = np.geomspace(0.25, 4, 17)
    good = [scale for scale in scales if meets(scale)]
    if not good:
        raise LinearModelError("no loop gain meets the rows at every passive spread")
    between = [scale for scale in scales if good[0] <= scale <= good[-1]]
    if good[0] == scales[0] or good[-1] == scales[-1] or len(between) != len(good):
        raise LinearModelError("the loop gains that meet the rows do not form one window inside a factor of 4")

    def edge(inside, outside):
        for _ in range(24):
            middle = math.sqrt(inside * outside)
            inside, outside = (middle, outside) if meets(middle) else (inside, middle)
        return inside

    index_low = int(np.searchsorted(scales, good[0]))
    index_high = int(np.searchsorted(scales, good[-1]))
    return edge(good[0], scales[index_low - 1]), edge(good[-1], scales[index_high + 1])


def counts_per_hz(ratio=TRIM_RATIO, cycles=TRIM_CYCLES, reference=REFERENCE_HZ):
    return cycles / (ratio * reference)


def centred_target(window, error=TRIM_ERROR):
    """The whole count nearest the middle of a window of count differences, which must take the trim's error
    either way."""
    low, high = window
    target = int(math.floor(0.5 * (low + high) + 0.5))
    if not (0 < low <= target * (1 - error) and target * (1 + error) <= high):
        raise LinearModelError(f"a target of {target} counts with {error:.0%} either way leaves the window "
                               f"{low:.2f} to {high:.2f}")
    return target


def trim_target(loop, ladder_ratio=LADDER_RATIO, error=TRIM_ERROR, detector_gain=1.0, **rows):
    """The count difference at the middle of the loop gains that the rows allow, as an integer.

    The loop's Icp R1 Kvco is the product that the bandwidth follows. The holds read (Iup + Idn) Rs Kvco of the
    static currents, which is 2 Rs/R1 / detector_gain times it."""
    low, high = gain_window(loop, **rows)
    product = loop.icp * loop.r1 * loop.kvco
    scale = 2 * ladder_ratio / detector_gain * counts_per_hz()
    window = (low * product * scale, high * product * scale)
    return {"target": centred_target(window, error), "window": window, "gain_window": (low, high)}


# Figures over the bands

def band_slopes(controls, frequencies):
    """Slope of a tuning curve at each of its points, Hz/V: the mean of the two segments beside a point, and the
    end segment at either end. The real-number model interpolates the same table linearly, and a second-order
    end estimate turns negative on a curve as flat at its foot as a square-law ring."""
    segments = np.diff(frequencies) / np.diff(controls)
    return np.concatenate(([segments[0]], 0.5 * (segments[:-1] + segments[1:]), [segments[-1]]))


def holds_frequency(controls, frequencies, frequency):
    """True where a band's tuning curve reaches the frequency within the grid."""
    frequencies = np.asarray(frequencies, float)
    return bool(np.all(np.isfinite(frequencies)) and frequencies[0] <= frequency <= frequencies[-1])


def over_bands(controls, table, holds, preset, currents, r1, c1, c2, points, ratio=RATIO, holding=False):
    """Loop figures of every band whose range meets the output range, at each named control voltage, with the trim
    that the logic chooses at the ratio. With holding, only the bands that reach ratio x the reference within the
    grid are judged, as at the ends of the ratios that the register accepts.

    controls: grid of control voltages (V, rising); table: frequency per band and grid point (Hz), nan where the
    ring does not run; holds: vctrl during the trim's up and down holds (V); preset: the search's preset code;
    currents: pump current per trim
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
    for name, voltage in list(points.items()) + [("hold", level) for level in holds]:
        if not (controls[0] - 0.01 * span <= voltage <= controls[-1] + 0.01 * span):
            raise LinearModelError(f"the {name} point {voltage!r} V lies outside the grid")

    rows = []
    for band, frequencies in enumerate(table):
        running = np.isfinite(frequencies)
        if not running.any():
            continue
        if not (frequencies[running].min() <= OUTPUT_RANGE_HZ[1] and frequencies[running].max() >= OUTPUT_RANGE_HZ[0]):
            continue
        if holding and not holds_frequency(controls, frequencies, ratio * REFERENCE_HZ):
            continue
        if not running.all():
            raise LinearModelError(f"band {band} meets the output range but stops at part of the window")
        if np.any(np.diff(frequencies) <= 0):
            raise LinearModelError(f"band {band} does not tune upwards over the window")

        chosen = band_trim(controls, frequencies, holds, preset, ratio=ratio)
        slopes = band_slopes(controls, frequencies)
        for name, voltage in points.items():
            voltage = min(max(voltage, controls[0]), controls[-1])
            loop = Loop(icp=float(currents[name][chosen["trim"]]), kvco=float(np.interp(voltage, controls, slopes)),
                        ratio=ratio, r1=r1, c1=c1, c2=c2)
            rows.append({"band": band, "point": name, "vctrl": voltage, **chosen, "icp": loop.icp, "kvco": loop.kvco,
                         **figures(loop)})
    if not rows:
        raise LinearModelError(f"no band holds {ratio * REFERENCE_HZ / 1e9:.3f} GHz" if holding
                               else "no band meets the output range")
    return rows


def summary(rows):
    """Least and greatest bandwidth and least phase margin over the rows."""
    if not rows:
        raise LinearModelError("no rows to sum up")
    bandwidths = [row["bandwidth_hz"] for row in rows]
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6,
            "pm_min_deg": min(row["phase_margin_deg"] for row in rows)}
