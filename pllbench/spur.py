"""Reference spur: the detector, pump, filter and bias on transistors in lock with the spread off."""
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError
from .pump import START_FAILURE, START_OPTIONS, clock_source, detector_block, levels, trim_bits

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
START = 1e-9
SETTLE_CYCLES = 4
MEASURED_CYCLES = 4
TRIAL_CYCLES = 2
# A run that stops with a time step too small is made again once at the second cap
STEPS = (20e-12, 10e-12)
HARMONICS = 3
SAMPLES_PER_CYCLE = 4096
# The fundamental over each half of the window may differ by this share of its size
REPEAT_TOLERANCE = 0.05
# A fundamental below this (V) is rounding, not ripple
RIPPLE_FLOOR = 1e-9
WAVES = ["time", "v(vctrl)", "v(vc1)", "v(ref)", "v(fb)", "v(up)", "v(dn)"]


# Measurements

def window_grid(time, value, start, cycles, frequency=REFERENCE_HZ):
    """The record resampled on a uniform grid over whole cycles from start, the end point left out."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("a record needs two or more samples of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if cycles < 2 or int(cycles) != cycles or not frequency > 0:
        raise MeasureError(f"the window must be two or more whole cycles, not {cycles}")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasureError(f"the record does not span {start:.4g} s to {stop:.4g} s")
    grid = start + np.arange(int(cycles) * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    return grid, np.interp(grid, time, value)


def drift(time, value, start, cycles, frequency=REFERENCE_HZ):
    """Slope (V/s) of a line through the means of each whole cycle of the window. A cycle's mean holds no part
    of the reference frequency or its harmonics, so the ripple does not tilt the line."""
    grid, samples = window_grid(time, value, start, cycles, frequency)
    means = samples.reshape(int(cycles), SAMPLES_PER_CYCLE).mean(axis=1)
    centres = start + (np.arange(int(cycles)) + 0.5) / frequency
    return float(np.polyfit(centres, means, 1)[0])


def component(time, value, start, cycles, harmonic=1, frequency=REFERENCE_HZ, slope=0.0):
    """Complex peak amplitude of the tone at harmonic times frequency over whole cycles from start, with the
    slope (V/s) taken out first."""
    grid, samples = window_grid(time, value, start, cycles, frequency)
    samples = samples - slope * (grid - start)
    phase = np.exp(-2j * math.pi * harmonic * frequency * (grid - start))
    return complex(2 * np.mean(samples * phase))


def repeat_error(time, value, start, cycles, slope, frequency=REFERENCE_HZ):
    """Change of the fundamental from the first half of the window to the second, as a share of the larger."""
    if int(cycles) % 2:
        raise MeasureError("the repeat check needs an even number of cycles")
    half = int(cycles) // 2
    first = component(time, value, start, half, 1, frequency, slope)
    second = component(time, value, start + half / frequency, half, 1, frequency, slope)
    size = max(abs(first), abs(second))
    if not size > RIPPLE_FLOOR:
        raise MeasureError(f"no ripple at the reference frequency to compare ({size:.3g} V)")
    return abs(second - first) / size


def sideband_dbc(amplitude, kvco, frequency=REFERENCE_HZ):
    """Narrowband FM sideband of a tone of peak amplitude (V) at frequency on the control voltage, relative to the
    carrier: the modulation index Kvco A / f over two."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"the ripple amplitude {amplitude} V can't give a sideband")
    if not (math.isfinite(kvco) and kvco > 0 and frequency > 0):
        raise MeasureError(f"an oscillator gain of {kvco} Hz/V can't give a sideband")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def ripple(time, value, start, cycles, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    """Drift and the ripple's tones over the window: {slope, amplitudes (V, peak, harmonics 1 up), repeat}."""
    slope = drift(time, value, start, cycles, frequency)
    amplitudes = [abs(component(time, value, start, cycles, harmonic, frequency, slope))
                  for harmonic in range(1, harmonics + 1)]
    return {"slope": slope, "amplitudes": amplitudes,
            "repeat": repeat_error(time, value, start, cycles, slope, frequency)}


def zero_charge_offset(detector):
    """Feedback edge minus reference edge at which the net pump charge a cycle is zero. The model's
    detector_offset delays its feedback input and its mismatch makes an offset of its own during the overlap,
    so the characteristic's zero lies at minus both."""
    try:
        offset, mismatch, overlap = (float(detector[name]) for name in
                                     ("detector_offset", "pump_mismatch", "detector_overlap"))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the setting lacks the detector's offset, mismatch or overlap") from None
    if not all(math.isfinite(value) for value in (offset, mismatch, overlap)):
        raise MeasureError("a detector term is not a number")
    return -offset - mismatch * overlap


# Deck

def spur_deck(corner, setting, offset, stop, record, step=STEPS[0], options=""):
    vdd = corner.vdd
    code = int(round(setting["vlock"] / vdd * 64))
    if not 0 <= code <= 63:
        raise MeasureError(f"a lock voltage of {setting['vlock']:.4f} V has no DAC code")
    rises = START + np.arange(int(stop / REFERENCE_PERIOD) + 1) * REFERENCE_PERIOD
    high = REFERENCE_PERIOD / 2
    codes = levels([(code >> bit) & 1 for bit in reversed(range(6))], vdd)
    bands = levels([(setting["band"] >> bit) & 1 for bit in reversed(range(4))], vdd)
    trims = levels(trim_bits(setting["trim"]), vdd)
    vlock = setting["vlock"]
    nodeset = f".nodeset {setting['nodeset']}\n" if setting.get("nodeset") else ""
    return f"""* reference spur at {corner.name}, band {setting['band']}, trim {setting['trim']}, DAC code {code}
{corner.includes([])}vsupply vdd 0 {{vdd}}

* bias
xbias vdd 0 vdd iref_pump ibias_vco ibias_amp bias
Cw_iref iref_pump 0 {{cwire}}
Cw_ivco ibias_vco 0 {{cwire}}
Cw_iamp ibias_amp 0 {{cwire}}

* reference, and feedback at the offset of zero net charge
{clock_source("ref", rises, high, vdd, stop)}{clock_source("fb", rises + offset, high, vdd, stop)}
* detector and pump into the filter
{detector_block()}xpump vdd 0 vdd vdd up upb dn dnb {trims} iref_pump ibias_amp vctrl charge_pump
xfilter vctrl vc1 0 loop_filter

* DAC at the lock code with its preset switches off, and the comparator on the reference
xdac vdd 0 vdd {codes} 0 0 vctrl vc1 vref vlo vhi vdac
Cw_vref vref 0 {{cwire}}
Cw_vlo vlo 0 {{cwire}}
Cw_vhi vhi 0 {{cwire}}
xcomparator vdd 0 ref vdd vctrl vlo vhi vref near_low near_high above window_comparator
Cnear_low near_low 0 0.5f
Cnear_high near_high 0 0.5f
Cabove above 0 0.5f

* oscillator's control input
* The ring is held stopped. Its control amplifier stays on while it is, so vctrl sees the same input, and a
* running ring would cost a step of a fiftieth of its period.
xvco vdd 0 0 vctrl ibias_vco {bands} ring vco
Cw_ring ring 0 {{cwire}}

{nodeset}.ic v(vctrl)={vlock:.6f} v(vc1)={vlock:.6f}
{f".option {options}" if options else ""}
.save {' '.join(WAVES[1:])}
.tran 1p {stop:.6e} 0 {step:.3e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} {' '.join(WAVES[1:])}
.endc
.end
"""


def simulate(corner, setting, offset, stop, folder, name):
    """Runs the deck and returns the step cap that carried it to its end. A deck that finds no operating point
    runs again with 10 Gohm from every node to ground, as the pump's characteristic deck does, and one that stops
    later runs again at the smaller step."""
    options = ""
    for step in STEPS:
        for attempt in range(2):
            try:
                ngspice.run(spur_deck(corner, setting, offset, stop, f"{name}.txt", step, options), folder, name)
                return step
            except SimulationError:
                log = Path(folder) / f"{name}.log"
                text = log.read_text(errors="replace") if log.is_file() else ""
                if START_FAILURE.search(text) and not options:
                    options = START_OPTIONS
                    continue
                if "Timestep too small" not in text or step == STEPS[-1]:
                    raise
                break


def run(corner, setting, offset, folder, name, settle=SETTLE_CYCLES, cycles=MEASURED_CYCLES, tones=True):
    """One run in lock: the drift of both filter nodes over the measured cycles, and with tones the ripple."""
    stop = START + (settle + cycles + 1) * REFERENCE_PERIOD
    step = simulate(corner, setting, offset, stop, folder, name)
    waves = measure.read_table(Path(folder) / f"{name}.txt", WAVES)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    start = START + (settle + 0.5) * REFERENCE_PERIOD
    time = waves["time"]
    found = {"step": step, "slope": drift(time, waves["v(vctrl)"], start, cycles),
             "vc1_slope": drift(time, waves["v(vc1)"], start, cycles),
             "pulses": pulse_widths(waves, corner.vdd, start, cycles)}
    if tones:
        found.update(ripple(time, waves["v(vctrl)"], start, cycles))
    return found


def pulse_widths(waves, vdd, start, cycles):
    """Mean up and down pulse widths (s) in the window, each of which must pulse once a cycle."""
    stop = start + cycles * REFERENCE_PERIOD
    widths = []
    for name in ("v(up)", "v(dn)"):
        time, level = waves["time"], waves[name]
        rises = measure.crossings(time, level, vdd / 2)
        falls = measure.crossings(time, level, vdd / 2, rising=False)
        rises = rises[(rises >= start) & (rises < stop)]
        if rises.size != cycles:
            raise MeasureError(f"{name} pulsed {rises.size} times in {cycles} cycles")
        after = np.searchsorted(falls, rises)
        if np.any(after >= falls.size):
            raise MeasureError(f"a pulse of {name} does not end in the record")
        widths.append(float(np.mean(falls[after] - rises)))
    return widths


def net_current(vctrl_slope, vc1_slope, c1, c2):
    """Net pump current (A) from the drifts of both filter nodes. Charge that moves from C2 to C1 through R1 leaves
    this sum alone, so it holds while vctrl - vc1 still settles from the start."""
    if not (math.isfinite(vctrl_slope) and math.isfinite(vc1_slope) and c1 > 0 and c2 > 0):
        raise MeasureError("the net current needs finite drifts and positive capacitors")
    return c1 * vc1_slope + c2 * vctrl_slope


def corrected_offset(offset, current, icp, period=REFERENCE_PERIOD):
    """The feedback offset that cancels a net pump current, the average current rising by icp / period for each
    second of feedback delay."""
    if not (math.isfinite(current) and math.isfinite(icp) and icp > 0):
        raise MeasureError(f"the offset can't be corrected with a pump current of {icp} A")
    return offset - current * period / icp


def reference_spur(corner, setting, folder):
    """Reference spur of the kept band in lock at the corner: (figures, notes).

    The trial run puts the feedback edge at the zero of the detector's characteristic. That was taken at trim 8,
    with vc1 at mid window and without the comparator, whose kickback draws a net current from vctrl. The trial's
    drift gives the net current left here, and the run that counts moves the feedback edge to cancel it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not setting.get("nodeset"):
        from . import oscillator
        setting = dict(setting, nodeset=oscillator.bias_nodes(corner, folder))
    c1, c2 = setting["c1"], setting["c2"]
    first = zero_charge_offset(setting["detector"])
    trial = run(corner, setting, first, folder, "spur_trial", 0, TRIAL_CYCLES, tones=False)
    trial_current = net_current(trial["slope"], trial["vc1_slope"], c1, c2)
    offset = corrected_offset(first, trial_current, setting["icp"])
    found = run(corner, setting, offset, folder, "spur")
    current = net_current(found["slope"], found["vc1_slope"], c1, c2)

    kvco = float(setting["kvco"])
    amplitudes = found["amplitudes"]
    figures = {
        "spur_dbc": sideband_dbc(amplitudes[0], kvco),
        "spur_ripple_uv": amplitudes[0] * 1e6,
        "spur_drift_uv_per_us": current / (c1 + c2),
        "spur_repeat_pct": 100 * found["repeat"],
    }
    up, down = found["pulses"]
    notes = [f"spur run: band {setting['band']}, trim {setting['trim']}, vctrl from {setting['vlock']:.4f} V, "
             f"Kvco {kvco / 1e9:.3f} GHz/V, schematic",
             f"spur trial: feedback edge {first * 1e12:+.2f} ps from the reference, net pump current "
             f"{trial_current * 1e9:+.3f} nA, step cap {trial['step'] * 1e12:g} ps",
             f"spur run: feedback edge {offset * 1e12:+.2f} ps, net pump current {current * 1e9:+.3f} nA, "
             f"up {up * 1e12:.1f} ps, down {down * 1e12:.1f} ps, step cap {found['step'] * 1e12:g} ps"]
    notes += [f"spur run: harmonic {harmonic}, {amplitude * 1e6:.4g} uV, "
              f"{sideband_dbc(amplitude, kvco, harmonic * REFERENCE_HZ):.1f} dBc"
              for harmonic, amplitude in enumerate(amplitudes, 1) if amplitude > 0]
    if found["repeat"] > REPEAT_TOLERANCE:
        raise MeasureError(f"the ripple's fundamental changed by {100 * found['repeat']:.1f}% between the halves "
                           f"of the window, more than {100 * REPEAT_TOLERANCE:g}%")
    return figures, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--parameters", type=Path,
                        help="the model parameter file of the corner, build/blocks/CORNER/model by default")
    parser.add_argument("--folder", type=Path, help="the run folder, build/spur/CORNER by default")
    args = parser.parse_args()
    from . import blocks, linear, model

    folder = (args.folder or ROOT / "build" / "spur" / args.corner).resolve()
    corner = corners.by_hand(args.corner, folder)
    parameters = args.parameters or ROOT / "build" / "blocks" / args.corner / "model" / "model_parameters.txt"
    try:
        setting = blocks.setting_from_parameters(parameters, corner)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures, notes = reference_spur(corner, setting, folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (MeasureError, SimulationError, model.ModelError, linear.LinearModelError, blocks.BenchError) as error:
        print(f"spur estimate failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"# CPU time of the simulations: {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
