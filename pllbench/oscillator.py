"""The oscillator bench: oscillator_core over its bands and the control window, the search's band, drift, pll_core."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import corner as corners, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fabric_pll.limits.toml"
REFERENCE_HZ = 312.5e6
RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
BANDS = 16

# DAC codes out of 64: the window's thresholds, the inner pair that gives the gain and the centre, the bench's grid
# and the loop's table
LOW_CODE, HIGH_CODE = 20, 44
INNER_CODES = (24, 40)
GRID_CODES = (20, 24, 40, 44)
RANGE_CODES = (20, 44)
CURVE_CODES = (20, 24, 28, 32, 36, 40, 44)
OUTPUT_RANGE_HZ = (3.2e9, 4.4e9)
DRIFT_TEMPS = (0.0, 110.0)
TRIM_WORD = 8
MODULUS = 12
INVERTER = "nfin=3 l=20n"

# A point runs until its third rising edge of clk_out, or to STOP when the ring does not run. The first period
# after the ring is released runs about 0.03% long, so the frequency is read from the second.
STOP = 4e-9
MAX_STEP = 3e-12
FIRST_EDGE, LAST_EDGE = 2, 3

# Measure failures are expected where a ring does not run; any other error fails the run
MEASURE_FAILURE = re.compile(r"(?m)^\s*Error: measure\s.*$|^.*\.meas.* failed!\s*$")
OPERATING_POINT_FAILURE = re.compile(r"Transient op failed|operating point could not be simulated")

# Convergence aids for the operating point, tried in turn; the first is what a deck normally runs with. 10 Gohm
# from every node to ground gives floating dynamic nodes a value, and gminsteps=0 goes straight to source
# stepping, which the dynamic nodes of pll_core need.
TUNING_OPTIONS = ("", "rshunt=1e10", "gminsteps=0 rshunt=1e10")
CORE_OPTIONS = ("gminsteps=0 rshunt=1e10", "gminsteps=0 rshunt=1e9", "rshunt=1e10")


class OperatingPointError(SimulationError):
    """ngspice found no operating point to start a transient from."""


class Grid:
    """Frequencies in Hz of every band (rows) at rising DAC codes of the control window (columns). The codes
    must hold both thresholds; the figures of the gain and the band steps also need both inner codes."""

    def __init__(self, codes, controls, frequencies):
        self.codes = tuple(int(code) for code in codes)
        self.controls = np.asarray(controls, float)
        self.frequencies = np.asarray(frequencies, float)
        if len(self.codes) != self.controls.size or self.frequencies.ndim != 2 \
                or self.frequencies.shape[1] != self.controls.size:
            raise MeasureError(f"a grid of {self.frequencies.shape} against {len(self.codes)} codes and "
                               f"{self.controls.size} control voltages")
        if self.frequencies.shape[0] < 2:
            raise MeasureError("a grid needs two or more bands")
        if np.any(np.diff(self.codes) <= 0) or np.any(np.diff(self.controls) <= 0):
            raise MeasureError("the grid's codes and control voltages must rise")
        if self.codes[0] != LOW_CODE or self.codes[-1] != HIGH_CODE:
            raise MeasureError(f"the grid's codes {self.codes} lack a threshold")
        if not np.all(np.isfinite(self.frequencies)) or np.any(self.frequencies <= 0):
            missing = [(band, code) for band, row in enumerate(self.frequencies)
                       for code, value in zip(self.codes, row) if not (math.isfinite(value) and value > 0)]
            raise MeasureError(f"the ring does not run at (band, code) {missing[:4]}")

    def at(self, code):
        if code not in self.codes:
            raise MeasureError(f"the grid holds codes {self.codes}, not {code}")
        return self.frequencies[:, self.codes.index(code)]

    @property
    def inner(self):
        return set(INNER_CODES) <= set(self.codes)

    @property
    def low(self):
        return self.at(LOW_CODE)

    @property
    def high(self):
        return self.at(HIGH_CODE)

    @property
    def centre(self):
        """The mean of the two inner codes' frequencies, which stands for the window's centre."""
        return 0.5 * (self.at(INNER_CODES[0]) + self.at(INNER_CODES[1]))


def preset_code(temp):
    """DAC code of the search's preset voltage, from the temperature register (four bands over 0 to 110 C)."""
    quarter = min(3, max(0, int(temp // 27.5)))
    return 29 + 2 * quarter


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def tie(level):
    return "vdd_tie" if level else "0"


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


# Figures of the tuning grid

def range_low_hz(grid):
    """The lowest frequency of any band at the low threshold. A folded bank can put it in any band."""
    return float(np.min(grid.low))


def range_high_hz(grid):
    return float(np.max(grid.high))


def target_bands(grid, target=TARGET_HZ):
    """Bands whose window holds the target."""
    return int(np.sum((grid.low <= target) & (grid.high >= target)))


def overlap_pct(grid):
    """Least overlap of adjacent bands over the window: the lower band's top against the upper band's bottom."""
    return float(np.min((grid.high[:-1] / grid.low[1:] - 1) * 100))


def band_steps_pct(grid):
    """Step from each band to the next at the window's centre; a step of zero or less is a fold in the bank."""
    return (grid.centre[1:] / grid.centre[:-1] - 1) * 100


def fine_range_pct(grid):
    """Each band's range over the window, as a percentage of its bottom."""
    return (grid.high / grid.low - 1) * 100


def inner_slope(controls, frequencies, codes=INNER_CODES):
    """The band's gain across the window's middle, the secant between the codes 24 and 40. codes names the DAC code
    of each point, and by default the curve is those two points alone."""
    codes = tuple(int(code) for code in codes)
    if len(codes) != len(controls) or len(codes) != len(frequencies):
        raise MeasureError(f"{len(frequencies)} frequencies at {len(controls)} voltages for {len(codes)} codes")
    if not set(INNER_CODES) <= set(codes):
        raise MeasureError(f"the codes {codes} lack one of the inner codes {INNER_CODES}")
    first, last = (codes.index(code) for code in INNER_CODES)
    span = controls[last] - controls[first]
    if span <= 0:
        raise MeasureError("the inner codes are not in rising order")
    slope = (frequencies[last] - frequencies[first]) / span
    if not slope > 0:
        raise MeasureError("the tuning curve does not rise between the inner codes")
    return slope


def segment_deviation_pct(controls, frequencies, codes):
    """Each segment's slope against the inner slope, in percent."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    slopes = np.diff(frequencies) / np.diff(controls)
    return (slopes / inner_slope(controls, frequencies, codes) - 1) * 100


def kvco_spread_pct(grid, bands=None):
    """Largest departure of a segment's slope from the inner slope, over the given bands (all by default)."""
    bands = range(grid.frequencies.shape[0]) if bands is None else list(bands)
    if not bands:
        raise MeasureError("no band to judge the gain of")
    return float(max(np.max(np.abs(segment_deviation_pct(grid.controls, grid.frequencies[band], grid.codes)))
                     for band in bands))


def bands_in_range(grid, low=OUTPUT_RANGE_HZ[0], high=OUTPUT_RANGE_HZ[1]):
    """Bands whose window reaches part of the output range."""
    return [band for band in range(grid.frequencies.shape[0]) if grid.low[band] <= high and grid.high[band] >= low]


def search(frequency_at, target=TARGET_HZ, bands=BANDS):
    """The logic's band search: four binary steps, most significant first, keeping a bit while the frequency is not
    above the target, then the nearer of the kept band and its upper neighbour. frequency_at(band) gives Hz or nan.
    Returns the band and the frequencies that the search asked for."""
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = float(frequency_at(band))
        return seen[band]

    band = 0
    for bit in reversed([1 << index for index in range(bands.bit_length() - 1)]):
        trial = band | bit
        if not at(trial) > target:
            band = trial
    candidates = [value for value in (band, band + 1) if value < bands and math.isfinite(at(value))]
    if not candidates:
        raise MeasureError("no band that the search keeps runs at the preset voltage")
    return min(candidates, key=lambda value: abs(at(value) - target)), seen


def lock_voltage(controls, frequencies, target=TARGET_HZ):
    """Control voltage at which the curve meets the target, and the slope of the segment there."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    good = np.isfinite(frequencies)
    controls, frequencies = controls[good], frequencies[good]
    if controls.size < 2:
        raise MeasureError("the tuning curve has fewer than two points")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tuning curve is not monotonic")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"the band spans {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, "
                           f"not {target / 1e9:.3f} GHz")
    vlock = float(np.interp(target, frequencies, controls))
    slopes = np.diff(frequencies) / np.diff(controls)
    segment = min(int(np.searchsorted(frequencies, target)) - 1, slopes.size - 1)
    return vlock, float(slopes[max(segment, 0)])


def drift_pct(cold, hot):
    """Frequency change from the cold end to the hot end, in percent of the cold frequency."""
    if not (cold > 0 and hot > 0):
        raise MeasureError("a drift needs two running frequencies")
    return (hot / cold - 1) * 100


def context_error_pct(core, table):
    """Oscillator in pll_core against the oscillator_core table at the same control voltage, in percent."""
    if not (core > 0 and table > 0):
        raise MeasureError("a context error needs two running frequencies")
    return (core / table - 1) * 100


# Simulation

def simulate(deck, folder, name):
    """Run a deck and return its log. A measure that failed is left for the caller; every other error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {folder / name}.sp; see {log}")
    line = failure(text)
    if line:
        error = OperatingPointError if OPERATING_POINT_FAILURE.search(text) else SimulationError
        raise error(f"ngspice printed '{line}' on {folder / name}.sp; see {log}")
    return text


def converged(run, options):
    """run(options) with each set of convergence aids in turn, until one finds its operating points."""
    for index, option in enumerate(options):
        try:
            return run(option)
        except OperatingPointError:
            if index == len(options) - 1:
                raise


def failure(text):
    """The first line of a log that fails the run, other than a measure that found no edge."""
    return ngspice.failure_line(MEASURE_FAILURE.sub("", text))


def point_frequencies(text, count):
    """Frequencies of the points of a tuning log, nan where the ring did not run; a point whose run stopped
    before STOP without both edges raises."""
    ends = list(re.finditer(r"(?m)^\s*stop_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", text))
    if [int(match.group(1)) for match in ends] != list(range(count)):
        raise SimulationError(f"the log holds {len(ends)} of {count} points")
    frequencies, start = [], 0
    for match in ends:
        part = text[start:match.start()]
        start = match.end()
        edges = dict(re.findall(r"(?m)^\s*(first|last)\s*=\s*([-+0-9.eE]+)\s*$", part))
        if len(edges) == 2:
            first, last = float(edges["first"]), float(edges["last"])
            if not last > first:
                raise SimulationError(f"point {match.group(1)}: edges out of order")
            frequencies.append((LAST_EDGE - FIRST_EDGE) / (last - first))
        elif float(match.group(2)) < STOP * (1 - 1e-6):
            raise SimulationError(f"point {match.group(1)} stopped at {float(match.group(2)) * 1e9:.3f} ns "
                                  f"without its edges")
        else:
            frequencies.append(math.nan)
    return np.array(frequencies)


def bias_deck(corner):
    return f"""* bias operating point
.include {corner.header}
.include {corner.netlist}
vdda vdd 0 {{vdd}}
xbias vdd 0 vdd iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n
Nload_ivco ibias_vco ibias_vco vdd vdd pmos_lvt nfin=8 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n
.control
op
print all
.endc
.end
"""


def bias_nodes(corner, folder, prefix="xbias"):
    """The bias block's node voltages at its operating point, as .nodeset entries for a larger deck. The beta
    multiplier has a second solution with no current, and without a guess the larger decks can miss the right one."""
    text = ngspice.run(bias_deck(corner), folder, "bias_op")
    nodes = re.findall(r"(?m)^\s*xbias\.(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)
    if not nodes:
        raise SimulationError("the bias operating point printed no node of the bias block")
    return " ".join(f"v({prefix}.{name})={value}" for name, value in nodes)


def point_runs(controls):
    """The control section's runs, one a control voltage, each from a fresh operating point and ending in a
    stop_K line. reset throws away the last run's state, which is a poor start for the next operating point."""
    lines = []
    for index, vctrl in enumerate(controls):
        lines += [f"alterparam control = {vctrl:.6f}",
                  "reset",
                  f"tran 1p {STOP:.3e} 0 {MAX_STEP:.1e}",
                  "let stop_time = time[length(time) - 1]",
                  f"echo stop_{index} = $&stop_time"]
    return "\n".join(lines)


def oscillator_block(band):
    """oscillator_core enabled at one band from vctrl, with the bias block and its receivers."""
    ties = " ".join(tie(bit) for bit in bits(band, 4))
    return (f"Nen_p en 0 vdd vdd pmos_rvt {INVERTER}\nNen_n en 0 0 0 nmos_rvt {INVERTER}\nCw_en en 0 {{cwire}}\n"
            "xbias vdd 0 vdd_tie iref_pump ibias_vco ibias_amp bias\n"
            "Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n\n"
            "Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n\n"
            f"xoscillator vdd 0 en vctrl ibias_vco {ties} 0 0 clk_out fin1 div_clk oscillator_core\n")


def tuning_deck(corner, band, controls, nodeset, temp=None, options="", runs=None):
    """oscillator_core at one band, with the bias block, driven from vctrl one control voltage after another."""
    ties = " ".join(tie(bit) for bit in bits(band, 4))
    temperature = "" if temp is None else f".temp {temp:g}\n"
    return f"""* oscillator tuning, band {band}
{corner.includes()}{temperature}.param control={controls[0]:.6f}
vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
vcontrol vctrl 0 {{control}}
{oscillator_block(band)}
* the ring is held low while the operating point is found, and runs from its release
.nodeset {nodeset}
.ic v(xoscillator.ring)=0
.meas tran first when v(clk_out)={{vdd/2}} rise={FIRST_EDGE}
.meas tran last when v(clk_out)={{vdd/2}} rise={LAST_EDGE}
.option autostop {options}
.control
{runs or point_runs(controls)}
.endc
.end
"""


def band_frequencies(corner, band, controls, folder, nodeset, temp=None, name=None):
    name = name or f"band{band:02d}" + ("" if temp is None else f"_t{temp:g}")
    text = converged(lambda options: simulate(tuning_deck(corner, band, controls, nodeset, temp, options), folder,
                                              name), TUNING_OPTIONS)
    return point_frequencies(text, len(controls))


def window_controls(vdd, codes=GRID_CODES):
    return np.array([code / 64 * vdd for code in codes])


def tuning_grid(corner, folder, nodeset=None, codes=GRID_CODES):
    """Every band at the given DAC codes, simulated in folder."""
    nodeset = nodeset or bias_nodes(corner, folder)
    controls = window_controls(corner.vdd, codes)
    return Grid(codes, controls, [band_frequencies(corner, band, controls, folder, nodeset) for band in range(BANDS)])


GRID_HEADER = "code,vctrl_v," + ",".join(f"band{band}_hz" for band in range(BANDS))


def write_grid(grid, path):
    np.savetxt(path, np.column_stack([grid.codes, grid.controls, grid.frequencies.T]), delimiter=",", fmt="%.9g",
               header=GRID_HEADER, comments="")


def read_grid(path):
    """A grid that write_grid saved."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != GRID_HEADER:
        raise MeasureError(f"{path} does not start with the grid's header")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != BANDS + 2:
        raise MeasureError(f"{path} holds {data.shape}, not codes, control voltages and {BANDS} bands")
    if np.any(data[:, 0] != np.round(data[:, 0])):
        raise MeasureError(f"{path} holds a code that is not a whole number")
    return Grid(data[:, 0].astype(int), data[:, 1], data[:, 2:].T)


def tuning_curve(corner, band, folder, nodeset=None, codes=CURVE_CODES):
    """Frequency of one band at the given codes. The loop's behavioural table takes the seven by default."""
    nodeset = nodeset or bias_nodes(corner, folder)
    controls = window_controls(corner.vdd, codes)
    return controls, band_frequencies(corner, band, controls, folder, nodeset)


def oscillator_frequency(corner, band, vctrl, folder, nodeset=None):
    """Frequency at one band and control voltage, or nan where the ring does not run."""
    nodeset = nodeset or bias_nodes(corner, folder)
    name = f"tune_b{band:02d}_{vctrl * 1e3:.0f}mv"
    return float(band_frequencies(corner, band, [vctrl], folder, nodeset, name=name)[0])


def choose_band(corner, folder, nodeset=None):
    """The band that the search keeps at the preset voltage of the corner's temperature, and what it saw."""
    nodeset = nodeset or bias_nodes(corner, folder)
    preset = preset_code(corner.temp) / 64 * corner.vdd
    return search(lambda band: oscillator_frequency(corner, band, preset, folder, nodeset))


# The oscillator inside pll_core

# Nodes of the ring loop, which the operating point of pll_core finds for itself with the ring held
RING_NODES = re.compile(r"\.(n1|n2|hp\d|hn\d)$")


def oscillator_nodes(corner, band, vctrl, folder, nodeset):
    """The oscillator's own bias and control nodes at one band and control voltage, as .nodeset entries for the
    same oscillator inside pll_core."""
    def run(options):
        deck = tuning_deck(corner, band, [vctrl], nodeset, options=options, runs="op\nprint all")
        return simulate(deck, folder, "oscillator_op")

    text = converged(run, TUNING_OPTIONS)
    nodes = [(name, value) for name, value in
             re.findall(r"(?m)^\s*xoscillator\.(xvco\.\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)
             if not RING_NODES.search(name)]
    if not nodes:
        raise SimulationError("the oscillator's operating point printed no node of the oscillator")
    return " ".join(f"v(xcore.xoscillator.{name})={value}" for name, value in nodes)


def core_deck(corner, band, code, nodeset, options=CORE_OPTIONS[0]):
    """pll_core with the DAC presetting vctrl and vc1 to the code, the pump off and the divider at 12."""
    pins = {"ref": 0, "en": 1, "en_vco": 1, "en_pump": 0, "preset_vc1": 1, "preset_vctrl": 1, "hold_up": 0,
            "hold_dn": 0, "track": 1}
    words = (bits(code, 6), bits(band, 4), bits(TRIM_WORD, 4), bits(MODULUS, 5))
    ties = " ".join(tie(level) for level in [pins[name] for name in pins] + [bit for word in words for bit in word])
    level = code / 64 * corner.vdd
    return f"""* pll_core with the oscillator at band {band}, DAC code {code}
{corner.includes()}vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
xcore vdd 0 {ties} clk_out div_clk up dn near_low near_high above pll_core
Cload_up up 0 0.5f
Cload_dn dn 0 0.5f
Cload_near_low near_low 0 0.5f
Cload_near_high near_high 0 0.5f
Cload_above above 0 0.5f

.nodeset {nodeset} v(xcore.vctrl)={level:.6f} v(xcore.vc1)={level:.6f}
.ic v(xcore.xoscillator.ring)=0
.meas tran first when v(clk_out)={{vdd/2}} rise={FIRST_EDGE}
.meas tran last when v(clk_out)={{vdd/2}} rise={LAST_EDGE}
.meas tran vctrl_first find v(xcore.vctrl) when v(clk_out)={{vdd/2}} rise={FIRST_EDGE}
.meas tran vctrl_last find v(xcore.vctrl) when v(clk_out)={{vdd/2}} rise={LAST_EDGE}
.option autostop {options}
.control
tran 1p {STOP:.3e} 0 {MAX_STEP:.1e}
let stop_time = time[length(time) - 1]
echo stop_0 = $&stop_time
.endc
.end
"""


def core_check(corner, band, code, folder, nodeset):
    """The oscillator's frequency in pll_core and the control voltage that the DAC set, read at the two edges.
    nodeset holds the bias block's and the oscillator's nodes, named inside pll_core."""
    text = converged(lambda options: simulate(core_deck(corner, band, code, nodeset, options), folder, "core"),
                     CORE_OPTIONS)
    frequency = point_frequencies(text, 1)[0]
    if not math.isfinite(frequency):
        raise MeasureError("the oscillator in pll_core does not run")
    found = ngspice.values(text)
    if "vctrl_first" not in found or "vctrl_last" not in found:
        raise SimulationError("the core run printed no control voltage")
    return (found["vctrl_first"] + found["vctrl_last"]) / 2, float(frequency)


# Bench

PASSIVES = ("rspread", "cspread", "cwire")


def at_own_parameters(corner, limits=LIMITS):
    """Whether the run's rspread, cspread and cwire are those that the specification gives its corner. A corner
    that the limits do not name (a run by hand) counts as its own."""
    entries = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner.name not in entries:
        return True
    missing = [name for name in PASSIVES if name not in corner.params]
    if missing:
        raise MeasureError(f"the corner gives no {', '.join(missing)}")
    own = entries[corner.name].get("params", {})
    stray = [name for name in PASSIVES if name not in own]
    if stray:
        raise MeasureError(f"the limits give corner {corner.name} no {', '.join(stray)}")
    return all(math.isclose(corner.params[name], float(own[name]), rel_tol=1e-6) for name in PASSIVES)


def corner_by_hand(name, temp=None, vdd=None):
    tag = name + ("" if temp is None else f"_t{temp:g}") + ("" if vdd is None else f"_v{vdd:g}")
    return corners.by_hand(name, ROOT / "build" / "oscillator" / tag, temp=temp, vdd=vdd)


def grid_figures(grid):
    figure("f_min_ghz", range_low_hz(grid) / 1e9)
    figure("f_max_ghz", range_high_hz(grid) / 1e9)
    figure("overlap_min_pct", overlap_pct(grid))
    figure("target_bands", target_bands(grid))
    if not grid.inner:
        return
    steps = band_steps_pct(grid)
    figure("band_step_max_pct", float(steps.max()))
    figure("band_step_min_pct", float(steps.min()))
    figure("fine_range_min_pct", float(fine_range_pct(grid).min()))
    figure("kvco_spread_pct", kvco_spread_pct(grid))
    figure("kvco_spread_in_range_pct", kvco_spread_pct(grid, bands_in_range(grid)))


def lock_figures(corner, grid, folder, nodeset):
    """The search's band at the preset voltage, its lock voltage on the grid, drift and the check in pll_core."""
    band, seen = search(lambda trial: oscillator_frequency(
        corner, trial, preset_code(corner.temp) / 64 * corner.vdd, folder, nodeset))
    controls, frequencies = grid.controls, grid.frequencies[band]
    vlock, kvco = lock_voltage(controls, frequencies)
    figure("search_band", band)
    figure("search_steps", len(seen))
    figure("vlock_v", vlock)
    figure("kvco_ghz_per_v", kvco / 1e9)
    figure("kvco_inner_ghz_per_v", inner_slope(controls, frequencies, grid.codes) / 1e9)
    for code, value in zip(grid.codes, frequencies):
        figure(f"search_band_code{code}_ghz", value / 1e9)

    # Drift at the search's band and lock voltage, between the two ends of the temperature range
    at_temp = {}
    for temp in DRIFT_TEMPS:
        at_temp[temp] = band_frequencies(corner, band, [vlock], folder, nodeset, temp=temp,
                                         name=f"drift_t{temp:g}")[0]
    figure("drift_pct", abs(drift_pct(at_temp[DRIFT_TEMPS[0]], at_temp[DRIFT_TEMPS[1]])))
    figure("drift_hot_pct", drift_pct(at_temp[DRIFT_TEMPS[0]], at_temp[DRIFT_TEMPS[1]]))

    # The grid is straight between its codes, so oscillator_core is run again at the control voltage that the
    # DAC set inside pll_core.
    code = int(round(vlock / corner.vdd * 64))
    inside = " ".join([nodeset.replace("v(xbias.", "v(xcore.xbias."),
                       oscillator_nodes(corner, band, code / 64 * corner.vdd, folder, nodeset)])
    vctrl, frequency = core_check(corner, band, code, folder, inside)
    alone = band_frequencies(corner, band, [vctrl], folder, nodeset, name="core_alone")[0]
    figure("core_code", code)
    figure("core_vctrl_v", vctrl)
    figure("core_ghz", frequency / 1e9)
    figure("context_error_pct", context_error_pct(frequency, alone))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--temp", type=float, help="by hand only: the temperature, in place of the corner's own")
    parser.add_argument("--vdd", type=float, help="by hand only: the supply, in place of the corner's own")
    args = parser.parse_args()
    if (args.temp is not None or args.vdd is not None) and not args.corner:
        parser.error("--temp and --vdd serve runs by hand only")
    corner = corner_by_hand(args.corner, args.temp, args.vdd) if args.corner else corners.from_environment()
    folder = corner.folder / "oscillator"

    status = 0
    try:
        own = at_own_parameters(corner)
        nodeset = bias_nodes(corner, folder)
        # Rows away from the corner's own passives and wire load read the range alone
        grid = tuning_grid(corner, folder, nodeset, GRID_CODES if own else RANGE_CODES)
        grid_figures(grid)
        if own:
            lock_figures(corner, grid, folder, nodeset)
        else:
            print("# rspread, cspread or cwire is not the corner's own: the search, drift and pll_core runs are "
                  "left out", flush=True)
    except (MeasureError, SimulationError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        print(f"cpu_min = {measure.children_cpu_seconds() / 60:.3f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
