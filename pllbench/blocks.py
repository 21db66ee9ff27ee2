"""The blocks bench: every block measured at the corner, then the linear and real-number models."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import corner as corners, linear, measure, model, ngspice
from .linear import LinearModelError
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 1 / linear.REFERENCE_HZ
INVERTER = "nfin=3 l=20n"
EDGE = 20e-12

JITTER_CORNER = "ss"

# DAC levels, one code a slot
LEVEL_SLOT = 1.5e-9

# DAC preset steps: (code before, code after); the first starts from discharged capacitors
PRESET_STEPS = [(None, 35), (35, 24), (24, 40), (40, 44), (44, 20)]
PRESET_WINDOW = 150e-9
PRESET_START = 2e-9

# Comparator ramp: input differences in mV, one a clock cycle, around each of the three references
RAMP_MV = np.arange(-7, 8, 2.0)
WARM_CYCLES = 2
DECISION_MARGIN_MV = 5
LATCHES = [("near_low", "vlo"), ("above", "vref"), ("near_high", "vhi")]

# Bias
WAKE = 20e-9
BIAS_STOPS = {"wake": 420e-9, "power_up": 2e-6}
SUPPLY_RAMP = 10e-9
BIAS_TOLERANCE = 0.01
BIAS_SMOOTHING = 2e-9
BIAS_OUTPUTS = ["iref_pump", "ibias_vco", "ibias_amp"]


class BenchError(Exception):
    """A block run that gave no usable figure."""


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def driven(name, events, vdd, supply="vdd_drive"):
    """A pin driven through a kit-sized inverter, whose source steps so that the pin takes each (time, level)."""
    points = []
    level = events[0][1]
    points.append(f"0 {0.0 if level else vdd}")
    for instant, new in events[1:]:
        if new != level:
            points += [f"{instant:.6e} {0.0 if level else vdd}", f"{instant + EDGE:.6e} {0.0 if new else vdd}"]
            level = new
    return (f"v{name}_in {name}_in 0 pwl({' '.join(points)})\n"
            f"N{name}_p {name} {name}_in {supply} {supply} pmos_rvt {INVERTER}\n"
            f"N{name}_n {name} {name}_in 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def read_waves(corner, name, columns, stop):
    waves = measure.read_table(corner.folder / f"{name}.txt", ["time", *columns])
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


# Loop filter

FILTER_FREQUENCIES = "dec 10 1k 10g"


def filter_deck(corner):
    return f"""* loop filter admittance at {corner.name}
.include {corner.header}
.include {corner.netlist}
vdrive vctrl 0 dc 0 ac 1
xfilter vctrl vc1 0 loop_filter
.ac {FILTER_FREQUENCIES}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let g = real(-i(vdrive))
let b = imag(-i(vdrive))
wrdata filter.txt g b
.endc
.end
"""


def filter_admittance(r1, c1, c2, frequency):
    s = 2j * np.pi * np.asarray(frequency, float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of the second-order filter from its admittance at vctrl, Y = s C2 + s C1 / (1 + s R1 C1)."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.shape != admittance.shape or frequency.size < 6:
        raise MeasureError("the filter fit needs six or more frequencies with an admittance each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance)) and np.all(frequency > 0)):
        raise MeasureError("the filter's admittance holds a value that is not a number")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    if not (total > c2 > 0):
        raise MeasureError("the filter does not look like C2 beside R1 in series with C1")
    c1 = total - c2
    conductance = admittance.real
    corner_index = int(np.argmax(conductance / omega))
    r1 = 1 / (omega[corner_index] * c1)

    def error(logs):
        fitted = filter_admittance(*np.exp(logs), frequency)
        relative = (fitted - admittance) / np.abs(admittance)
        return np.concatenate([relative.real, relative.imag])

    result = least_squares(error, np.log([r1, c1, c2]), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    r1, c1, c2 = np.exp(result.x)
    if np.max(np.abs(error(result.x))) > 1e-3:
        raise MeasureError("the filter's admittance departs from the second-order network by more than 0.1%")
    return float(r1), float(c1), float(c2)


def measure_filter(corner):
    ngspice.run(filter_deck(corner), corner.folder, "filter")
    table = measure.read_table(corner.folder / "filter.txt", ["frequency", "g", "b"])
    return fit_filter(table["frequency"], table["g"] + 1j * table["b"])


# DAC levels and preset

def tied(name, level, vdd, supply="vdd_drive"):
    """A static pin driven through a kit-sized inverter."""
    return (f"v{name}_in {name}_in 0 {0.0 if level else vdd}\n"
            f"N{name}_p {name} {name}_in {supply} {supply} pmos_rvt {INVERTER}\n"
            f"N{name}_n {name} {name}_in 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def dac_static_deck(corner):
    """The DAC walks the 64 codes in a transient, one a slot, because a DC sweep of the large drivers needs gmin
    stepping at every code and costs more. Its loads draw no static current, so they are left out here."""
    vdd = corner.vdd
    stop = 64 * LEVEL_SLOT
    codes = "".join(driven(f"code{index}", [(code * LEVEL_SLOT, (code >> index) & 1) for code in range(64)], vdd)
                    for index in range(6))
    return f"""* DAC levels at {corner.name}
.include {corner.header}
.include {corner.netlist}
vsupply vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
{tied("en", 1, vdd)}{tied("preset", 0, vdd)}{codes}
vmeter vdd vdd_dac 0
xdac vdd_dac 0 en code5 code4 code3 code2 code1 code0 preset preset vctrl vc1 vref vlo vhi vdac
Cw_vctrl vctrl 0 {{cwire}}
Cw_vc1 vc1 0 {{cwire}}
.tran 10p {stop:.6e} 0 200p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let power = i(vmeter)*{vdd}
wrdata dac_levels.txt v(vref) v(vlo) v(vhi) power
.endc
.end
""", stop


def dac_levels(time, vref, vlo, vhi, power, slot=LEVEL_SLOT):
    """Code levels, thresholds and the DAC's supply power, each read at the end of its code's slot."""
    time = np.asarray(time, float)
    instants = (np.arange(64) + 0.95) * slot
    if time.size < 2 or time[-1] < instants[-1]:
        raise MeasureError("the DAC record ends before the last code")
    levels = measure.sample_at(time, vref, instants)
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the DAC levels do not rise with the code")
    thresholds = [measure.sample_at(time, wave, instants) for wave in (vlo, vhi)]
    for name, wave in zip(("vlo", "vhi"), thresholds):
        if np.ptp(wave) > 1e-3 * np.max(np.abs(wave)):
            raise MeasureError(f"{name} moves with the code")
    return {"levels": levels, "vlo": float(np.mean(thresholds[0])), "vhi": float(np.mean(thresholds[1])),
            "power": measure.sample_at(time, power, instants)}


def preset_events():
    """Times of the preset sequence: preset rises at PRESET_START, then the code moves every PRESET_WINDOW."""
    starts = [PRESET_START + index * PRESET_WINDOW for index in range(len(PRESET_STEPS))]
    return starts, starts[-1] + PRESET_WINDOW


def dac_preset_deck(corner):
    vdd = corner.vdd
    starts, stop = preset_events()
    code_events = {index: [(0, bits(PRESET_STEPS[0][1], 6)[5 - index])] for index in range(6)}
    for start, (_, code) in zip(starts[1:], PRESET_STEPS[1:]):
        for index in range(6):
            code_events[index].append((start, bits(code, 6)[5 - index]))
    codes = "".join(driven(f"code{index}", code_events[index], vdd) for index in range(6))
    return f"""* DAC preset at {corner.name}
.include {corner.header}
.include {corner.netlist}
vsupply vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
{driven("en", [(0, 1)], vdd)}{driven("preset", [(0, 0), (PRESET_START, 1)], vdd)}{codes}{driven("clk", [(0, 0)], vdd)}
xdac vdd 0 en code5 code4 code3 code2 code1 code0 preset preset vctrl vc1 vref vlo vhi vdac
xfilter vctrl vc1 0 loop_filter
* The comparator loads the taps but is not clocked here, because its kickback is measured in its own run.
xcomparator vdd 0 clk en vctrl vlo vhi vref near_low near_high above window_comparator
.ic v(vctrl)=0 v(vc1)=0
.tran 10p {stop:.6e} 0 500p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata preset.txt v(vctrl) v(vc1)
.endc
.end
"""


def preset_figures(time, vctrl, vc1, vdd, starts, steps, window):
    """For each step, the time from its start until vctrl and vc1 both stay within VDD/128 of code/64 VDD, and
    the time constant of an exponential that takes as long to get there."""
    tolerance = vdd / 128
    results = []
    for start, (before, code) in zip(starts, steps):
        target = code / 64 * vdd
        inside = (time >= start) & (time <= start + window)
        times = [measure.preset_time(time[inside], wave[inside], target, tolerance, start) for wave in (vctrl, vc1)]
        if not all(math.isfinite(value) for value in times):
            raise MeasureError(f"the preset to code {code} is not within VDD/128 after {window * 1e9:.0f} ns")
        origin = 0.0 if before is None else before / 64 * vdd
        distance = abs(target - origin)
        if distance <= tolerance:
            raise MeasureError(f"the preset step to code {code} is smaller than VDD/128")
        settle = max(times)
        results.append({"code": code, "settle": settle, "tau": settle / math.log(distance / tolerance)})
    return results


def measure_dac(corner):
    deck, stop = dac_static_deck(corner)
    ngspice.run(deck, corner.folder, "dac_levels")
    table = read_waves(corner, "dac_levels", ["v(vref)", "v(vlo)", "v(vhi)", "power"], stop)
    result = dac_levels(table["time"], table["v(vref)"], table["v(vlo)"], table["v(vhi)"], table["power"])

    ngspice.run(dac_preset_deck(corner), corner.folder, "dac_preset")
    starts, stop = preset_events()
    waves = read_waves(corner, "preset", ["v(vctrl)", "v(vc1)"], stop)
    result["steps"] = preset_figures(waves["time"], waves["v(vctrl)"], waves["v(vc1)"], corner.vdd, starts,
                                     PRESET_STEPS, PRESET_WINDOW)
    return result


# DAC output resistance at vc1

PROBE_CURRENT = 10e-6


def dac_resistance_deck(corner, code):
    """The DAC at the search's preset code with preset_vc1 on and preset_vctrl off, as in the trim's holds, and a
    current swept into vc1."""
    vdd = corner.vdd
    codes = "".join(tied(f"code{index}", (code >> index) & 1, vdd) for index in range(6))
    return f"""* DAC output resistance at vc1 at {corner.name}, code {code}
.include {corner.header}
.include {corner.netlist}
vsupply vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
{tied("en", 1, vdd)}{tied("preset_vc1", 1, vdd)}{tied("preset_vctrl", 0, vdd)}{codes}
xdac vdd 0 en code5 code4 code3 code2 code1 code0 preset_vc1 preset_vctrl vctrl vc1 vref vlo vhi vdac
Cw_vctrl vctrl 0 {{cwire}}
Cw_vc1 vc1 0 {{cwire}}
iprobe 0 vc1 dc 0
.dc iprobe {-PROBE_CURRENT:.3e} {PROBE_CURRENT:.3e} {PROBE_CURRENT:.3e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dac_resistance.txt v(vc1)
.endc
.end
"""


def output_resistance(current, voltage, step=PROBE_CURRENT):
    """Slope of vc1 against the current pushed into it, from a sweep of -step, 0 and +step. Both halves must agree
    within 10%, so that a switch that runs out of drive is seen."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if current.shape != (3,) or voltage.shape != (3,) or not np.all(np.isfinite(voltage)):
        raise MeasureError(f"the DAC's resistance needs vc1 at three currents, not {voltage.size}")
    if not np.allclose(current, [-step, 0, step], rtol=0, atol=1e-3 * step):
        raise MeasureError(f"the probe currents {current} are not -{step:.3g}, 0 and {step:.3g} A")
    halves = np.diff(voltage) / step
    if not np.all(halves > 0) or abs(halves[1] / halves[0] - 1) > 0.1:
        raise MeasureError(f"vc1 moves by {halves[0]:.4g} and {halves[1]:.4g} ohm either side of zero")
    return float(np.mean(halves))


def measure_dac_resistance(corner, code):
    ngspice.run(dac_resistance_deck(corner, code), corner.folder, "dac_resistance")
    table = measure.read_table(corner.folder / "dac_resistance.txt", ["i-sweep", "v(vc1)"])
    return output_resistance(table["i-sweep"], table["v(vc1)"])


# Window comparator

def comparator_schedule(dac):
    """vctrl at each rising clock edge: a warm-up at vref, then the ramp across vlo, vref and vhi in turn."""
    schedule = [dac["levels"][32]] * WARM_CYCLES
    for target in (dac["vlo"], dac["levels"][32], dac["vhi"]):
        schedule += list(target + RAMP_MV * 1e-3)
    return np.array(schedule)


def comparator_deck(corner, schedule):
    vdd = corner.vdd
    first = 1.6e-9
    period = REFERENCE_PERIOD
    # vctrl moves a quarter period before each rising edge, in the reset phase
    points = [f"0 {schedule[0]:.6f}"]
    for index in range(1, schedule.size):
        instant = first + index * period - period / 4
        points += [f"{instant:.6e} {schedule[index - 1]:.6f}", f"{instant + EDGE:.6e} {schedule[index]:.6f}"]
    stop = first + schedule.size * period + period / 2
    code = " ".join("vdd" if bit else "0" for bit in bits(32, 6))
    return f"""* window comparator decisions at {corner.name}
.include {corner.header}
.include {corner.netlist}
vsupply vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
{driven("en", [(0, 1)], vdd)}{driven("preset", [(0, 0)], vdd)}
vclock clk_in 0 pulse({vdd} 0 {first - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
Nclk_p clk clk_in vdd_drive vdd_drive pmos_rvt {INVERTER}
Nclk_n clk clk_in 0 0 nmos_rvt {INVERTER}
Cw_clk clk 0 {{cwire}}
* The taps come from the DAC at code 32, and vctrl from a source that stands for the filter's C2.
xdac vdd 0 en {code} preset preset vctrl vc1 vref vlo vhi vdac
xfilter vctrl vc1 0 loop_filter
vcontrol vctrl 0 pwl({' '.join(points)})
xcomparator vdd 0 clk en vctrl vlo vhi vref near_low near_high above window_comparator
* next stage, one kit-sized inverter on each output
Nlow_p low_load near_low vdd_drive vdd_drive pmos_rvt {INVERTER}
Nlow_n low_load near_low 0 0 nmos_rvt {INVERTER}
Nhigh_p high_load near_high vdd_drive vdd_drive pmos_rvt {INVERTER}
Nhigh_n high_load near_high 0 0 nmos_rvt {INVERTER}
Nabove_p above_load above vdd_drive vdd_drive pmos_rvt {INVERTER}
Nabove_n above_load above 0 0 nmos_rvt {INVERTER}
* A step of 5 ps, because at 10 ps the run stopped on a time step too small while a latch resolved 0.5 mV.
.tran 2p {stop:.6e} 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata comparator.txt v(clk) v(vctrl) v(vlo) v(vref) v(vhi) v(near_low) v(near_high) v(above)
.endc
.end
""", stop


def comparator_decisions(waves, vdd):
    """The input differences at each rising clock edge and the outputs read just before the next edge."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2)
    if edges.size < 2:
        raise MeasureError("the comparator clock gave fewer than two rising edges")
    period = float(np.median(np.diff(edges)))
    readings = edges + 0.85 * period
    edges, readings = edges[readings <= time[-1]], readings[readings <= time[-1]]
    control = measure.sample_at(time, waves["v(vctrl)"], edges)
    result = {}
    for output, reference in LATCHES:
        difference = control - measure.sample_at(time, waves[f"v({reference})"], edges)
        level = measure.sample_at(time, waves[f"v({output})"], readings)
        if np.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
            raise MeasureError(f"{output} sits between the rails when it is read")
        result[output] = (difference, level > vdd / 2)
    return result


def comparator_delay(waves, vdd):
    """Longest time from a rising clock edge to an output crossing VDD/2, either way, over every output."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2)
    delays = []
    for output, _ in LATCHES:
        for rising in (True, False):
            for crossing in measure.crossings(time, waves[f"v({output})"], vdd / 2, rising):
                before = edges[edges <= crossing]
                if before.size == 0:
                    raise MeasureError(f"{output} moves before the first clock edge")
                delays.append(crossing - before[-1])
    if not delays:
        raise MeasureError("no comparator output changed")
    return max(delays)


def expected(output, difference):
    """What each output should read: near_low below vlo, above and near_high above their references."""
    return difference < 0 if output == "near_low" else difference > 0


def latch_offset(difference, decision, output):
    """The input difference (vctrl minus reference) at which the output changes, from a rising ramp: the midpoint
    of the two steps on either side of the change. A ramp with no change or with more than one fails."""
    difference = np.asarray(difference, float)
    reads_above = np.asarray(decision, bool) != (output == "near_low")
    if difference.size < 2 or np.any(np.diff(difference) <= 0):
        raise MeasureError(f"the {output} ramp needs two or more rising steps")
    changes = np.nonzero(reads_above[1:] != reads_above[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"{output} does not change over the ramp of {difference[0] * 1e3:.1f} to "
                           f"{difference[-1] * 1e3:.1f} mV")
    if changes.size > 1 or reads_above[0]:
        raise MeasureError(f"{output} changes more than once, or the wrong way, over its ramp")
    index = changes[0]
    return 0.5 * (difference[index] + difference[index + 1])


def comparator_figures(decisions, count):
    """Offset of each latch from its own ramp, and wrong decisions DECISION_MARGIN_MV or more from a threshold,
    over every output at every tested edge."""
    offsets, wrong, judged = {}, 0, 0
    for number, (output, _) in enumerate(LATCHES):
        difference, decision = decisions[output]
        if difference.size < WARM_CYCLES + count * len(LATCHES):
            raise MeasureError(f"{output} has {difference.size} decisions, fewer than the ramps need")
        tested = slice(WARM_CYCLES, WARM_CYCLES + count * len(LATCHES))
        ramp = slice(WARM_CYCLES + number * count, WARM_CYCLES + (number + 1) * count)
        offsets[output] = latch_offset(difference[ramp], decision[ramp], output)
        clear = np.abs(difference[tested]) >= DECISION_MARGIN_MV * 1e-3
        wrong += int(np.sum(decision[tested][clear] != expected(output, difference[tested][clear])))
        judged += int(np.sum(clear))
    return offsets, wrong, judged


def measure_comparator(corner, dac):
    schedule = comparator_schedule(dac)
    deck, stop = comparator_deck(corner, schedule)
    ngspice.run(deck, corner.folder, "comparator")
    columns = ["v(clk)", "v(vctrl)", "v(vlo)", "v(vref)", "v(vhi)", "v(near_low)", "v(near_high)", "v(above)"]
    waves = read_waves(corner, "comparator", columns, stop)
    offsets, wrong, judged = comparator_figures(comparator_decisions(waves, corner.vdd), RAMP_MV.size)
    return offsets, wrong, judged, comparator_delay(waves, corner.vdd)


# Bias

def bias_deck(corner, power_up):
    """The bias block woken from standby, its core running, or powered up with en high from the start."""
    vdd = corner.vdd
    loads = {"iref_pump": "nfin=11 l=40n", "ibias_vco": "nfin=10 l=40n", "ibias_amp": "nfin=2 l=40n"}
    receivers = "".join(f"vmeter_{name} vdd {name}_meter 0\n"
                        f"Nreceiver_{name} {name} {name} {name}_meter {name}_meter pmos_lvt {size}\n"
                        for name, size in loads.items())
    if power_up:
        supply = f"vsupply vdd 0 pwl(0 0 {WAKE:.6e} 0 {WAKE + SUPPLY_RAMP:.6e} {{vdd}})"
        enable = f"{tied('en', 1, vdd, supply='vdd')}"
        start = " uic"
    else:
        supply = "vsupply vdd 0 {vdd}"
        enable = driven("en", [(0, 0), (WAKE, 1)], vdd)
        start = ""
    name = "power_up" if power_up else "wake"
    stop = BIAS_STOPS[name]
    return f"""* bias {name} at {corner.name}
.include {corner.header}
.include {corner.netlist}
{supply}
vdrive vdd_drive 0 {{vdd}}
{enable}
xbias vdd 0 en iref_pump ibias_vco ibias_amp bias
* receivers sized as the diodes of the pump at trim 8, the oscillator and the pump's amplifier
{receivers}
.tran 100p {stop:.6e} 0 200p{start}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata bias_{name}.txt {" ".join(f"i(vmeter_{name})" for name in BIAS_OUTPUTS)} v(xbias.gate_n)
.endc
.end
"""


def smoothed(time, value, width):
    """Running mean over width on a uniform grid. Trap integration makes the current of a source that feeds a
    capacitance alternate from one time point to the next, and the mean removes that."""
    time = np.asarray(time, float)
    grid = np.arange(time[0], time[-1], width / 20)
    samples = np.interp(grid, time, np.asarray(value, float))
    kernel = np.ones(20) / 20
    return grid[19:], np.convolve(samples, kernel, mode="valid")


def bias_figures(time, currents, wake, stop, tolerance=BIAS_TOLERANCE, width=BIAS_SMOOTHING):
    """Final current of each output (mean over the last 10% of the run) and the time after wake from which its
    running mean stays within tolerance of it."""
    results = {}
    tail = stop - 0.1 * (stop - wake)
    for name, current in currents.items():
        final = measure.average(time, current, tail, stop)
        if not final > 0:
            raise MeasureError(f"{name} carries no current after wake")
        grid, mean = smoothed(time, current, width)
        ready = measure.preset_time(grid, mean, final, tolerance * final, wake)
        if not math.isfinite(ready) or ready > 0.5 * (tail - wake):
            raise MeasureError(f"{name} is not within {tolerance:.0%} of its final current well before the run ends")
        results[name] = {"final": final, "ready": ready}
    return results


def measure_bias(corner):
    """Currents and ready times after a wake from standby and after power-up. The ready time counts from the
    rising edge of en, or from the end of the supply ramp."""
    columns = [f"i(vmeter_{name})" for name in BIAS_OUTPUTS]
    results = {}
    for name, start in (("wake", WAKE), ("power_up", WAKE + SUPPLY_RAMP)):
        stop = BIAS_STOPS[name]
        ngspice.run(bias_deck(corner, name == "power_up"), corner.folder, f"bias_{name}")
        waves = read_waves(corner, f"bias_{name}", columns + ["v(xbias.gate_n)"], stop)
        if name == "wake" and not waves["v(xbias.gate_n)"][0] > 0.1 * corner.vdd:
            raise MeasureError("the beta multiplier is not running in standby before the wake")
        results[name] = bias_figures(waves["time"], {output: waves[f"i(vmeter_{output})"] for output in BIAS_OUTPUTS},
                                     start, stop)
    return results


# Detector and pump

CENTRE = 32 / 64
POINT_FRACTIONS = {"low": 20 / 64, "centre": 32 / 64, "high": 44 / 64}

# The characteristic's points for the model: the gain and offset come from a line through the points within
# 1.5 ns, and the reset overlap from those within 0.2 ns. The points at 1 ns keep the line wide enough where the
# wander puts a 1.5 ns point's mean just outside the span. Two cycles a point are enough, because the schedule
# centres the modulator's wander on each point's own cycles. The dead zone has a run of its own at static
# offsets, because the wander puts each point's comparisons on both sides of zero, where a dead zone's losses
# cancel.
PUMP_PHASES_PS = (-1500, -1000, -100, -20, 0, 20, 100, 1000, 1500)
PUMP_CYCLES = 2


# Ends of the ratios that the RATIO register accepts, where the linear model is judged besides 12
RATIO_ENDS = {"ratio_low": 10.24, "ratio_high": 14.08}


def trims_in_use(controls, table, trim):
    """The trim code that the logic gives each band in the output range at a ratio of 12, and each band that holds
    an end of the accepted ratios at that ratio, from the tuning grid at the holds as linear.over_bands reads it.
    A band that the linear model can't judge is left to it to report, and with no band at all the edges are
    measured at trim 8."""
    trims = set()
    for frequencies in np.asarray(table, float):
        if not np.all(np.isfinite(frequencies)):
            continue
        if not (frequencies.min() <= linear.OUTPUT_RANGE_HZ[1] and frequencies.max() >= linear.OUTPUT_RANGE_HZ[0]):
            continue
        ratios = [linear.RATIO] + [ratio for ratio in RATIO_ENDS.values()
                                   if linear.holds_frequency(controls, frequencies, ratio * linear.REFERENCE_HZ)]
        for ratio in ratios:
            try:
                trims.add(linear.band_trim(controls, frequencies, trim["holds"], trim["preset"], ratio=ratio)["trim"])
            except LinearModelError:
                continue
    return sorted(trims) or [8]


def hold_estimate(preset_voltage, vdd, k=linear.TRIM_K):
    """vctrl of the up and the down hold with the nominal K split evenly, where the pump is measured first."""
    half = k / 8 * vdd / 64
    return preset_voltage + half, preset_voltage - half


def hold_points(preset_voltage, resistance, currents, fractions, vdd, code=linear.TRIM_MIDDLE):
    """vctrl and the current of each hold. Each side's current at the code is taken as a line through its values
    at the two measured points (fractions of VDD; currents in uA keyed by side, rounded fraction and code), and
    vctrl = vP + Iup Rs or vP - Idn Rs is solved on that line. A solution far outside the points fails, because
    the line would not hold there."""
    if len(fractions) != 2 or not fractions[0] != fractions[1]:
        raise MeasureError(f"the holds need the pump at two different points, not {fractions}")
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"Rs of {resistance!r} ohm is not a positive number")
    voltages = [fraction * vdd for fraction in fractions]
    span = abs(voltages[1] - voltages[0])
    found = {}
    for side, sign in (("up", 1), ("dn", -1)):
        keys = [(side, round(fraction, 6), code) for fraction in fractions]
        if any(key not in currents for key in keys):
            raise MeasureError(f"the pump's {side} current at code {code} was not measured at both hold points")
        values = [float(currents[key]) * 1e-6 for key in keys]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"the pump's {side} current at code {code} is not positive at both hold points")
        slope = (values[1] - values[0]) / (voltages[1] - voltages[0])
        voltage = (preset_voltage + sign * resistance * (values[0] - slope * voltages[0])) / (1 - sign * resistance
                                                                                               * slope)
        if not min(voltages) - span <= voltage <= max(voltages) + span:
            raise MeasureError(f"the {side} hold at {voltage:.4f} V lies far from the points where the pump was "
                               f"measured")
        found[f"v_{side}"] = voltage
        found[f"i_{side}"] = values[0] + slope * (voltage - voltages[0])
    return found


def measure_holds(corner, dac, r1):
    """The trim's hold voltages at the corner: the DAC's level at the search's preset, Rs = R1 plus the DAC's
    output resistance, and the pump's static current at code 8 near each hold."""
    preset = sibling("oscillator", "preset_code")(corner.temp)
    resistance = r1 + dac["resistance"]
    preset_voltage = float(dac["levels"][preset])
    fractions = tuple(round(voltage / corner.vdd, 6) for voltage in hold_estimate(preset_voltage, corner.vdd))
    currents = sibling("pump", "static_currents")(corner, "static_holds", points=fractions,
                                                  codes=(linear.TRIM_MIDDLE,))
    holds = hold_points(preset_voltage, resistance, currents, fractions, corner.vdd)
    figure("hold_up_v", holds["v_up"])
    figure("hold_dn_v", holds["v_dn"])
    figure("hold_up_ua", holds["i_up"] * 1e6)
    figure("hold_dn_ua", holds["i_dn"] * 1e6)
    figure("trim_k", linear.quarter_codes(resistance, holds["i_up"], holds["i_dn"], corner.vdd))
    return {"preset": preset, "holds": (holds["v_up"], holds["v_dn"]), "resistance": resistance, **holds}


def detector_terms(summary, static_ua, mismatch):
    """The model's detector parameters from the characteristic at trim 8 (summary: effective current, offset,
    dead zone width and reset overlap), the mean static current of both sides at the window centre (uA) and the
    pump's mismatch. The characteristic's effective current over the static one is the detector's gain. The model
    makes an offset of its own from mismatch during the overlap, so that part is taken out; a positive
    detector_offset delays the model's feedback input, which moves the zero the other way.

    The model's switches pass a pulse only once it has lasted dead_zone, and every pulse lasts the overlap, so a
    dead zone of width W in the characteristic takes dead_zone = overlap + W/2. The overlap then passes no
    charge and the model makes no offset from mismatch. With no dead zone, dead_zone is 0."""
    names = ["icp_effective_ua", "offset_ps", "dead_zone_ps", "reset_overlap_ps"]
    if any(name not in summary or not math.isfinite(summary[name]) for name in names):
        raise MeasureError("the pump characteristic lacks one of " + ", ".join(names))
    gain = summary["icp_effective_ua"] / static_ua
    if not 0.5 < gain < 2:
        raise MeasureError(f"the characteristic's current is {gain:.3g} times the static one at its trim")
    if summary["dead_zone_ps"] < 0:
        raise MeasureError(f"the dead zone of {summary['dead_zone_ps']:.4g} ps is negative")
    overlap = summary["reset_overlap_ps"] * 1e-12
    width = summary["dead_zone_ps"] * 1e-12
    dead, own = (overlap + width / 2, 0.0) if width > 0 else (0.0, mismatch * overlap)
    return {"detector_gain": gain, "detector_overlap": overlap, "dead_zone": dead,
            "detector_offset": -summary["offset_ps"] * 1e-12 - own}


def pump_fit(summary, currents, edge_codes=tuple(range(16))):
    """Pump current per trim code at each window point for the linear model, and the model's detector and pump
    parameters.

    summary is the characteristic at trim 8 and the window centre (gain as an effective current, offset, dead
    zone and reset overlap); currents holds the static current of each side (uA) at every code at the centre, and
    at edge_codes at the window's edges. The characteristic sets the scale and the static currents the ratios
    between codes and points. At the edges a code outside edge_codes takes its centre current, and
    checked_rows refuses a linear model that used one."""
    wanted = [(side, round(CENTRE, 6), code) for side in ("up", "dn") for code in range(16)]
    wanted += [(side, round(fraction, 6), code) for side in ("up", "dn") for name, fraction in POINT_FRACTIONS.items()
               if name != "centre" for code in edge_codes]
    missing = [key for key in wanted if key not in currents]
    if missing:
        raise MeasureError(f"the pump's static currents lack {len(missing)} entries, {missing[0]} the first")
    values = {key: float(currents[key]) for key in wanted}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError("a static pump current is not a positive number")

    def mean(fraction, code):
        key = round(fraction if code in edge_codes else CENTRE, 6)
        return 0.5 * (values[("up", key, code)] + values[("dn", key, code)])

    key = round(CENTRE, 6)
    mismatch = (values[("up", key, 8)] - values[("dn", key, 8)]) / mean(CENTRE, 8)
    detector = detector_terms(summary, mean(CENTRE, 8), mismatch)
    gain = detector["detector_gain"]
    per_point = {name: np.array([mean(fraction, code) for code in range(16)]) * gain * 1e-6
                 for name, fraction in POINT_FRACTIONS.items()}
    fitted = {"pump_current": [0.5 * (values[("up", key, code)] + values[("dn", key, code)]) * 1e-6
                              for code in range(16)],
             "pump_mismatch": mismatch, **detector}
    return per_point, fitted


def checked_rows(rows, edge_codes):
    """The linear model's rows, each of which must use a trim whose currents were measured at every point."""
    stray = sorted({row["trim"] for row in rows} - set(edge_codes))
    if stray:
        raise MeasureError(f"the linear model used trim {stray[0]}, which was not measured at the window's edges")
    return rows


# Oscillator start and retimer

STOP_AT = 0.2e-9
START_AT = 1.0e-9
START_STOP = 5.5e-9
DIVIDED_PERIOD = 1.37e-9


def start_deck(corner, band, vctrl, nodeset):
    """oscillator_core stopped and started again by en, with the retimer's data input toggling so that div_clk
    follows it. The run starts with the ring enabled, because at ff the operating point of the stopped ring
    does not converge."""
    vdd = corner.vdd
    bands = "".join(tied(f"band{index}", (band >> index) & 1, vdd) for index in range(4))
    toggles = [(0, 0)] + [(START_AT + 1e-9 + index * DIVIDED_PERIOD / 2, (index + 1) % 2) for index in range(8)]
    return f"""* oscillator start and retimer at {corner.name}
{corner.includes()}vsupply vdd 0 {{vdd}}
vdrive vdd_drive 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.6f}
{driven("en", [(0, 1), (STOP_AT, 0), (START_AT, 1)], vdd)}{bands}{tied("p0", 0, vdd)}{driven("divided", toggles, vdd)}
xbias vdd 0 vdd iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=11 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=2 l=40n
xoscillator vdd 0 en vctrl ibias_vco band3 band2 band1 band0 p0 divided clk_out fin1 div_clk oscillator_core
.nodeset {nodeset}
.tran 1p {START_STOP:.6e} 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata start.txt v(en) v(xoscillator.vco_clk) v(div_clk)
.endc
.end
"""


def start_figures(waves, vdd):
    """Delay from en to the first rising edge of the ring's clock (vco_clk, which clocks the retimer), and from a
    rising edge of that clock to each rising edge of div_clk."""
    time = waves["time"]
    level = vdd / 2
    enable = measure.crossings(time, waves["v(en)"], level)
    stopped = measure.crossings(time, waves["v(en)"], level, rising=False)
    if stopped.size != 1 or enable.size != 1 or not stopped[0] < enable[0]:
        raise MeasureError("en must fall once and then rise once")
    clock = measure.crossings(time, waves["v(xoscillator.vco_clk)"], level)
    divided = measure.crossings(time, waves["v(div_clk)"], level)
    clock = clock[clock > enable[0]]
    if clock.size < 8:
        raise MeasureError("the ring gave fewer than eight edges after en")
    delays = [edge - clock[clock < edge][-1] for edge in divided[divided > clock[0]]]
    if len(delays) < 2:
        raise MeasureError("div_clk rose fewer than twice after the ring started")
    return clock[0] - enable[0], float(np.mean(delays))


def measure_start(corner, band, vctrl, nodeset):
    ngspice.run(start_deck(corner, band, vctrl, nodeset), corner.folder, "start")
    waves = read_waves(corner, "start", ["v(en)", "v(xoscillator.vco_clk)", "v(div_clk)"], START_STOP)
    return start_figures(waves, corner.vdd)


# Drift

def other_temperature(temp):
    """The end of the specification's 0 to 110 C range that is further from temp."""
    return 0.0 if temp > 55 else 110.0


def tempco(here, there, temp_here, temp_there):
    """Relative frequency change per degree, from one frequency at each temperature."""
    here, there = np.asarray(here, float), np.asarray(there, float)
    if temp_here == temp_there:
        raise MeasureError("two runs at one temperature give no drift")
    if not (np.all(np.isfinite(here)) and np.all(np.isfinite(there)) and np.all(here > 0) and np.all(there > 0)):
        raise MeasureError("the drift needs a running ring at both temperatures")
    return (there / here - 1) / (temp_there - temp_here)


# Model parameters

def corner_spread(corner):
    missing = [name for name in ("rspread", "cspread") if name not in corner.params]
    if missing:
        raise BenchError(f"the corner gives no {', '.join(missing)}")
    return corner.params["rspread"], corner.params["cspread"]


def model_parameters(corner, filter_values, dac, comparator, bias, pump, ring):
    """The real-number model's parameter file, as a dictionary, from this run's block figures."""
    rspread, cspread = corner_spread(corner)
    points, table = model_table(ring["controls"], ring["table"])
    r1, c1, c2 = filter_values
    offsets, delay = comparator
    worst = max(offsets.values(), key=abs)
    return {
        "vdd": corner.vdd, "temperature": corner.temp, "rspread": rspread, "cspread": cspread,
        # the model spreads its nominal values, so the fitted ones are divided back
        "r1": r1 / rspread, "c1": c1 / cspread, "c2": c2 / cspread,
        "bias_ready_cold": max(result["ready"] for result in bias["power_up"].values()),
        "bias_ready_wake": max(result["ready"] for result in bias["wake"].values()),
        "dac_tau": max(step["tau"] for step in dac["steps"]),
        # Rs - R1 at the corner, which the model must not spread
        "dac_resistance": dac["resistance"],
        # the model compares vctrl + offset, the measured offset is the vctrl - reference at which a latch flips
        "comparator_offset": -worst, "comparator_delay": delay,
        **pump,
        "retimer_delay": ring["retimer_delay"], "ring_start_delay": ring["start_delay"],
        "vco_temperature": corner.temp, "vco_tempco": list(ring["tempco"]),
        "vco_vctrl": list(points),
        "vco_band": {band: list(row) for band, row in enumerate(table)},
    }


# Bench

def sibling(name, function):
    """A function of another bench's module, which must be there for the figures that need it."""
    import importlib
    try:
        module = importlib.import_module(f"pllbench.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"pllbench.{name}":
            raise
        raise BenchError(f"pllbench/{name}.py is missing") from None
    if not hasattr(module, function):
        raise BenchError(f"pllbench/{name}.py has no {function}()")
    return getattr(module, function)


# Codes 20 and 44 give the gain at the thresholds, 32 the gain and drift at the centre, and 24 and 40 put points
# near the trim's holds, which lie about 8 codes either side of the preset
GRID_CODES = (20, 24, 32, 40, 44)

# The model's reader takes 7 to 32 points, so the grid is written on seven even steps (codes 20 to 44 by 4). The
# points at 28 and 36 lie on the straight segments either side of 32, and the model interpolates linearly, so its
# curve is the measured one.
MODEL_POINTS = 7


def tuning_grid(corner, folder):
    """Frequency of every band at GRID_CODES, simulated here with the oscillator module's decks, and the bias
    operating point that those decks start from."""
    nodeset = sibling("oscillator", "bias_nodes")(corner, folder)
    grid = sibling("oscillator", "tuning_grid")(corner, folder, nodeset, codes=GRID_CODES)
    controls, table = np.asarray(grid.controls, float), np.asarray(grid.frequencies, float)
    if table.shape != (16, len(GRID_CODES)):
        raise MeasureError(f"the oscillator grid is {table.shape}, not 16 bands by {len(GRID_CODES)} codes")
    sibling("oscillator", "write_grid")(grid, Path(folder) / "grid.csv")
    return controls, table, nodeset


def model_table(controls, table):
    """The grid on the model's evenly spaced points, each measured voltage among them."""
    controls, table = np.asarray(controls, float), np.asarray(table, float)
    points = np.linspace(controls[0], controls[-1], MODEL_POINTS)
    step = points[1] - points[0]
    if not all(np.min(np.abs(points - value)) <= 1e-6 * step for value in controls):
        raise MeasureError("the grid's control voltages do not fall on the model's even steps")
    return points, np.array([np.interp(points, controls, row) for row in table])


def ring_frequency(corner, band, vctrl, folder, nodeset, temp):
    """One band at one control voltage and another temperature."""
    frequencies = sibling("oscillator", "band_frequencies")(corner, band, [vctrl], folder, nodeset, temp=temp,
                                                            name=f"drift_b{band:02d}_t{temp:g}")
    return float(frequencies[0])


def own_blocks(corner):
    """The loop filter, DAC, comparator and bias, measured and printed."""
    r1, c1, c2 = measure_filter(corner)
    figure("r1_kohm", r1 / 1e3)
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)

    dac = measure_dac(corner)
    ideal = np.arange(64) / 64 * corner.vdd
    figure("dac_inl_mv", np.max(np.abs(dac["levels"] - ideal)) * 1e3)
    figure("vlo_err_mv", (dac["vlo"] - 20 / 64 * corner.vdd) * 1e3)
    figure("vhi_err_mv", (dac["vhi"] - 44 / 64 * corner.vdd) * 1e3)
    figure("dac_power_code32_uw", dac["power"][32] * 1e6)
    figure("dac_power_max_uw", np.max(dac["power"]) * 1e6)
    for step in dac["steps"]:
        figure(f"preset_ns_code{step['code']}", step["settle"] * 1e9)
    figure("preset_ns", max(step["settle"] for step in dac["steps"]) * 1e9)
    figure("preset_tau_ns", max(step["tau"] for step in dac["steps"]) * 1e9)
    dac["resistance"] = measure_dac_resistance(corner, sibling("oscillator", "preset_code")(corner.temp))
    figure("dac_resistance_ohm", dac["resistance"])
    figure("rs_over_r1", (r1 + dac["resistance"]) / r1)

    offsets, wrong, judged, delay = measure_comparator(corner, dac)
    for output, offset in offsets.items():
        figure(f"offset_{output}_mv", offset * 1e3)
    figure("comparator_offset_mv", max(abs(value) for value in offsets.values()) * 1e3)
    figure("comparator_wrong", wrong)
    figure("comparator_judged", judged)
    figure("comparator_delay_ps", delay * 1e12)

    bias = measure_bias(corner)
    for name, result in bias["wake"].items():
        figure(f"{name}_ua", result["final"] * 1e6)
    figure("bias_ready_wake_ns", max(result["ready"] for result in bias["wake"].values()) * 1e9)
    figure("bias_ready_cold_ns", max(result["ready"] for result in bias["power_up"].values()) * 1e9)
    return (r1, c1, c2), dac, (offsets, delay), bias


def detector_and_pump(corner, edge_codes):
    """The characteristic at the model's points, the dead zone at static offsets, every trim code at the window
    centre, and the codes that the bands use at the window's edges."""
    summary = sibling("pump", "summary")(sibling("pump", "characteristic")(corner, phases=PUMP_PHASES_PS,
                                                                             cycles=PUMP_CYCLES))
    summary["dead_zone_ps"] = measure_dead_zone(corner, summary["gain_ua_per_ns"] * 1e3)
    static = sibling("pump", "static_currents")
    currents = static(corner, "static_centre", points=(CENTRE,), codes=tuple(range(16)))
    currents.update(static(corner, "static_edges", points=(POINT_FRACTIONS["low"], POINT_FRACTIONS["high"]),
                           codes=tuple(edge_codes)))
    per_point, fitted = pump_fit(summary, currents, edge_codes)
    figure("icp_trim8_ua", per_point["centre"][8] * 1e6)
    figure("detector_gain", fitted["detector_gain"])
    figure("detector_offset_ps", fitted["detector_offset"] * 1e12)
    figure("detector_overlap_ps", fitted["detector_overlap"] * 1e12)
    figure("dead_zone_ps", summary["dead_zone_ps"])
    return per_point, fitted


def measure_dead_zone(corner, gain, trim=linear.TRIM_MIDDLE):
    """Dead zone in ps from the charge per cycle at static offsets, with the characteristic's gain (A/s). Each
    offset's charges and the run's CPU time are printed as comment lines."""
    before = measure.children_cpu_seconds()
    points = sibling("pump", "offset_charges")(corner, trim=trim)
    for point in points:
        print(f"# dead zone at {point['offset'] * 1e12:+4.0f} ps: {point['phase'] * 1e12:+7.2f} ps measured, "
              + ", ".join(f"{charge * 1e15:+.4f}" for charge in point["charges"]) + " fC a cycle", flush=True)
    width = sibling("pump", "dead_zone_of")(points, gain)
    print(f"# CPU time of the dead zone: {measure.children_cpu_seconds() - before:.1f} s", flush=True)
    return width * 1e12


def trim_note(chosen):
    """The logic's choice for a band as a comment: counts, trim, preset code and the clamp flags."""
    flags = [name for name in ("trim_clamped", "preset_clamped") if chosen[name]]
    return (f"counts {chosen['count_up']} and {chosen['count_dn']}, trim {chosen['trim']}, preset code "
            f"{chosen['code']}" + (f" ({', '.join(flags)})" if flags else ""))


def loop_figures(controls, table, trim, dac, currents, filter_values, edge_codes):
    """Bandwidth and phase margin of every band in range, at the window thresholds and the centre, with the
    logic's trim. Each band's trim is printed as a comment line."""
    points = {"low": dac["vlo"], "centre": dac["levels"][32], "high": dac["vhi"]}
    rows = checked_rows(linear.over_bands(controls, table, trim["holds"], trim["preset"], currents, *filter_values,
                                          points), edge_codes)
    for band in sorted({row["band"] for row in rows}):
        mine = [row for row in rows if row["band"] == band]
        print(f"# band {band}: {trim_note(mine[0])}, "
              + ", ".join(f"{row['point']} {row['kvco'] / 1e9:.3f} GHz/V {row['bandwidth_hz'] / 1e6:.2f} MHz "
                          f"{row['phase_margin_deg']:.1f} deg" for row in mine), flush=True)
    for name, value in linear.summary(rows).items():
        figure(name, value)

    # The same at each end of the accepted ratios, over the bands that hold it, with the trim's target scaled.
    # No row judges these, so an end that no band reaches is printed as such and the bench goes on.
    for prefix, ratio in RATIO_ENDS.items():
        try:
            rows = checked_rows(linear.over_bands(controls, table, trim["holds"], trim["preset"], currents,
                                                  *filter_values, points, ratio=ratio, holding=True), edge_codes)
        except (LinearModelError, MeasureError) as error:
            print(f"# ratio {ratio}: no figure: {error}", flush=True)
            continue
        print(f"# ratio {ratio}: " + "; ".join(
            f"band {row['band']} trim {row['trim']} {row['point']} {row['bandwidth_hz'] / 1e6:.2f} MHz "
            f"{row['phase_margin_deg']:.1f} deg" for row in rows), flush=True)
        for name, value in linear.summary(rows).items():
            figure(f"{prefix}_{name}", value)


def lock_setting(corner, controls, table, trim, currents, filter_values, fitted, nodeset):
    """The kept band in lock, as the spur and jitter estimates take it: the band that the search keeps at the
    corner's preset, its lock voltage and gain there, the trim that the logic gives it and that trim's pump current
    at the window centre (A, detector gain included)."""
    search, lock_voltage, preset_code = (sibling("oscillator", name)
                                         for name in ("search", "lock_voltage", "preset_code"))
    controls, table = np.asarray(controls, float), np.asarray(table, float)
    preset = preset_code(corner.temp) / 64 * corner.vdd
    band, _ = search(lambda index: np.interp(preset, controls, table[index]))
    vlock, kvco = lock_voltage(controls, table[band])
    code = linear.band_trim(controls, table[band], trim["holds"], trim["preset"])["trim"]
    r1, c1, c2 = filter_values
    return {"band": int(band), "vlock": vlock, "kvco": kvco, "trim": int(code), "icp": float(currents["centre"][code]),
            "r1": r1, "c1": c1, "c2": c2, "controls": controls, "table": table, "nodeset": nodeset,
            "detector": dict(fitted)}


def setting_from_parameters(path, corner):
    """The same setting from a model parameter file that the blocks bench wrote, for runs by hand. The pump
    current there is the static one, so the detector's gain is applied here."""
    parameters = model.read_parameters(path)
    controls = np.asarray(parameters["vco_vctrl"], float)
    table = np.array([parameters["vco_band"][band] for band in range(model.BANDS)], float)
    gain = parameters["detector_gain"]
    currents = {"centre": np.asarray(parameters["pump_current"], float) * gain}
    fitted = {name: parameters[name] for name in ("detector_gain", "detector_offset", "detector_overlap",
                                                  "pump_mismatch", "dead_zone")}
    if "dac_resistance" not in parameters:
        raise BenchError(f"{path} gives no dac_resistance, so the trim's holds are unknown")
    preset = sibling("oscillator", "preset_code")(corner.temp)
    static = parameters["pump_current"][linear.TRIM_MIDDLE]
    mismatch = parameters["pump_mismatch"]
    resistance = parameters["r1"] * parameters["rspread"] + parameters["dac_resistance"]
    holds = linear.hold_voltages(preset / 64 * corner.vdd, resistance, static * (1 + mismatch / 2),
                                 static * (1 - mismatch / 2))
    return lock_setting(corner, controls, table, {"preset": preset, "holds": holds}, currents,
                        (parameters["r1"] * parameters["rspread"], parameters["c1"] * parameters["cspread"],
                         parameters["c2"] * parameters["cspread"]), fitted, None)


def ring_parameters(corner, controls, table, folder, nodeset):
    """Start delay, retimer delay and drift of the ring for the model. The drift is read at the window centre,
    one run a band at the far end of the temperature range."""
    centre = 32 / 64 * corner.vdd
    middle = np.array([np.interp(centre, controls, row) for row in table])
    band = int(np.argmin(np.abs(middle - linear.RATIO * linear.REFERENCE_HZ)))
    start, retimer = measure_start(corner, band, centre, nodeset)
    figure("ring_start_ps", start * 1e12)
    figure("retimer_delay_ps", retimer * 1e12)

    temp = other_temperature(corner.temp)
    there = [ring_frequency(corner, index, centre, folder, nodeset, temp) for index in range(16)]
    coefficients = tempco(middle, there, corner.temp, temp)
    figure("oscillator_drift_pct", model.drift_pct(coefficients))
    return {"start_delay": start, "retimer_delay": retimer, "tempco": coefficients, "controls": controls,
            "table": table}


def scenarios(parameters, folder):
    """Each of the model's scenarios in turn. A scenario that fails is reported and the next one still runs.
    Returns the number that failed."""
    folder.mkdir(parents=True, exist_ok=True)
    path = model.write_parameters(parameters, folder / "model_parameters.txt",
                                  "Generated by pllbench/blocks.py from the block runs of this corner.")
    failed = 0
    for name, scenario in model.SCENARIOS.items():
        try:
            figures, notes = scenario(path, folder)
        except model.ModelError as error:
            print(f"blocks bench: the model's {name} failed: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        for note in notes:
            print(f"# {note}", flush=True)
        for key, value in figures.items():
            figure(key, value)
    return failed


def estimate(function, name, corner, setting, folder):
    """One of the estimates from the lock setting, printed; a failure is reported and counted."""
    try:
        figures, notes = function(corner, setting, corner.folder / folder)
    except (MeasureError, SimulationError, LinearModelError) as error:
        print(f"blocks bench: the {name} failed: {error}", file=sys.stderr, flush=True)
        return 1
    for note in notes:
        print(f"# {note}", flush=True)
    for key, value in figures.items():
        figure(key, value)
    return 0


class Clock:
    """CPU time of the simulations, printed as a comment line after each step."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        return measure.children_cpu_seconds()

    def step(self, name):
        now = self.now()
        print(f"# CPU time of {name}: {now - self.last:.1f} s", flush=True)
        self.last = now


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--temp", type=float, help="by hand only")
    parser.add_argument("--vdd", type=float, help="by hand only")
    parser.add_argument("--folder", type=Path, help="by hand only: the run folder, build/blocks/CORNER by default")
    args = parser.parse_args()
    if not args.corner and (args.temp is not None or args.vdd is not None or args.folder is not None):
        parser.error("--temp, --vdd and --folder serve runs by hand only")
    if args.corner:
        tag = args.corner + (f"_t{args.temp:g}" if args.temp is not None else "") + (f"_v{args.vdd:g}" if args.vdd is not None else "")
        folder = (args.folder or ROOT / "build" / "blocks" / tag).resolve()
        corner = corners.by_hand(args.corner, folder, temp=args.temp, vdd=args.vdd)
    else:
        corner = corners.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    failures = (MeasureError, SimulationError, LinearModelError, BenchError, model.ModelError)
    failed = 0
    clock = Clock()
    try:
        filter_values, dac, comparator, bias = own_blocks(corner)
        clock.step("the filter, DAC, comparator and bias")
        controls, table, nodeset = tuning_grid(corner, corner.folder / "oscillator")
        clock.step("the tuning grid")
        trim = measure_holds(corner, dac, filter_values[0])
        edge_codes = trims_in_use(controls, table, trim)
        currents, fitted = detector_and_pump(corner, edge_codes)
        clock.step("the detector and pump")
        # the linear model and the ring's own figures do not depend on each other
        try:
            loop_figures(controls, table, trim, dac, currents, filter_values, edge_codes)
        except failures as error:
            print(f"blocks bench: the linear model failed: {error}", file=sys.stderr, flush=True)
            failed += 1
        # Away from the corner's own passives and wire load only the phase margin is judged, so the rest is left
        # out to keep CI inside its time on two cores.
        if not sibling("oscillator", "at_own_parameters")(corner):
            print("# rspread, cspread or cwire is not the corner's own: the ring's start and drift, the reference "
                  "spur, the jitter estimate and the model's scenarios are not run", flush=True)
        else:
            ring = ring_parameters(corner, controls, table, corner.folder / "oscillator", nodeset)
            clock.step("the ring's start and drift")
            setting = lock_setting(corner, controls, table, trim, currents, filter_values, fitted, nodeset)
            failed += estimate(sibling("spur", "reference_spur"), "reference spur", corner, setting, "spur")
            clock.step("the reference spur")
            # the specification gives random jitter at the slow corner alone
            if corner.name == JITTER_CORNER:
                failed += estimate(sibling("jitter", "estimate"), "jitter estimate", corner, setting, "jitter")
                clock.step("the jitter estimate")
            failed += scenarios(model_parameters(corner, filter_values, dac, comparator, bias, fitted, ring),
                                corner.folder / "model")
            clock.step("the model's scenarios")
    except failures as error:
        print(f"blocks bench failed: {error}", file=sys.stderr, flush=True)
        failed += 1
    finally:
        print(f"# CPU time of the simulations: {Clock.now():.1f} s", flush=True)
        print(f"cpu_min = {Clock.now() / 60:.3f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
