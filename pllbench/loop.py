"""The closed loop at one corner: the settling run and the transistor runs, printed as 'name = number'."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import corner as corners, linear, measure, model, ngspice, oscillator
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "benches" / "cosim"
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
TUNING_POINTS = 7
INVERTER = "nfin=3 l=20n"

PHASE_STEP = 300e-12
WAKE = 120e-9
SUPPLY_RAMP = 1e-9
SETTLING_AFTER_CLOSE = 1.2e-6
SETTLING_COMPARED = 1e-6
FINAL_CYCLES = 64
SETTLE_PPM = 100
SETTLE_CYCLES = 32
OSCILLATOR_STEPS = 50
# d_osc queues each edge at the time its phase predicts, so the step cap bounds only its phase integration and
# the transistor blocks' waveforms. Caps up to a fiftieth of the reference period moved no figure against a
# fiftieth of the oscillator period (design note on the loop bench's run time). A hundredth is the first cap; a
# run that stops with a time step too small is made again once at a fiftieth of the oscillator period (design
# note on the settling run's stop at ss).
SETTLING_STEPS = (REFERENCE_PERIOD / 100, 1 / TARGET_HZ / OSCILLATOR_STEPS)
SEEN_WITHIN = 200e-12
TIME_STEP_STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")

# Each stepped run is judged against the run with no step. Half the difference of two opposite steps would hide a
# side that barely acts behind the other side's correction.
TRANSISTOR_STEPS = (-100e-12, 0.0, 100e-12)
TRANSISTOR_CYCLES = 10
LOCKED_WAKE = 1.5e-9
CORRECTION_FLOOR = 20e-6

EDGE = 20e-12
BRIDGE_DELAY = 1e-12
IDLE_HZ = 1e6
WHOLE_SEGMENT = 100e-9


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def tie(level):
    return "vdd_tie" if level else "0"


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Runs side by side

MAX_WORKERS = 3


def workers():
    """Simulations the bench runs at once: the cores this process may use, at most MAX_WORKERS."""
    return max(1, min(MAX_WORKERS, len(os.sched_getaffinity(0))))


def side_by_side(jobs, count=None):
    """Results of (function, arguments) jobs in the order given, each in a process of its own when more than one
    core may be used. A job that raises makes the whole call raise, after the others have ended."""
    count = min(count or workers(), len(jobs))
    if count <= 1:
        return [function(*arguments) for function, arguments in jobs]
    with ProcessPoolExecutor(count) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        done = [(future.exception(), future) for future in futures]
    for error, _ in done:
        if error is not None:
            raise error
    return [future.result() for _, future in done]


# Behavioural oscillator

def oscillator_table(controls, frequencies):
    """The d_osc table: the measured points and a guard point at -1 V where the disabled oscillator idles."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if controls.size < TUNING_POINTS or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"the tuning table needs {TUNING_POINTS} points with a running ring")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0) or controls[0] <= -1:
        raise MeasureError("the tuning table must rise with the control voltage")
    return np.concatenate(([-1.0], controls)), np.concatenate(([IDLE_HZ], frequencies))


# Bias at wake

def bias_deck(corner):
    return f"""* bias operating point
.include {corner.header}
.include {corner.netlist}
vdda vdd 0 {{vdd}}
xbias vdd 0 vdd iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n
Nload_ivco ibias_vco ibias_vco vdd vdd pmos_lvt nfin=10 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n
.op
.end
"""


def bias_state(corner, folder):
    """Voltages of the bias block's own nodes in steady state. The beta multiplier stays on in standby, so at wake
    they are already there, and the runs start from them rather than from a cold start."""
    text = ngspice.run(bias_deck(corner), folder, "bias_op")
    nodes = {name: float(value) for name, value in re.findall(r"(?m)^\s*xbias\.(\w+)\s+(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)}
    if not nodes:
        raise SimulationError("the bias operating point printed no node of the bias block")
    return nodes


def oscillator_state_deck(corner, band, vctrl, nodeset):
    bands = " ".join(tie(bit) for bit in bits(band, 4))
    return f"""* oscillator at vctrl {vctrl:.4f} V, band {band}, the ring held at its solution
{corner.includes()}vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.6f}
xbias vdd 0 vdd_tie iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n
xoscillator vdd 0 vdd_tie vctrl ibias_vco {bands} 0 0 clk_out fin1 div_clk oscillator_core
.nodeset {nodeset}
.ic v(xoscillator.ring)=0
.tran 1p 2p 0 1p
.print tran v(vctrl)
.end
"""


def oscillator_state(corner, band, vctrl, folder):
    """Voltages of the ring's own nodes at its operating point for vctrl, found with the ring node held low as
    the oscillator bench does. The control path stays on while the ring is off, so at wake it is already there,
    and the runs start from it. The ring's stages follow the enable within picoseconds."""
    nodeset = oscillator.bias_nodes(corner, folder)
    text = ngspice.run(oscillator_state_deck(corner, band, vctrl, nodeset), folder, "oscillator_op")
    nodes = {name: float(value) for name, value in
             re.findall(r"(?m)^\s*xoscillator\.xvco\.(\w+)\s+(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)}
    if not nodes:
        raise SimulationError("the oscillator's operating point printed no node of the ring")
    return nodes


def state_lines(prefix, nodes):
    return f".ic {' '.join(f'v({prefix}.{name})={value:.6g}' for name, value in sorted(nodes.items()))}\n"


# Divider delay and the bridges, from a short run at the lock voltage

def delay_deck(corner, band, vctrl, record, events, bias, ring):
    """oscillator_core and the transistor divider at a fixed word of 12, beside the reference inverter and the
    divider's bridge and inverter, each into a detector as in the loop."""
    bands = " ".join(tie(bit) for bit in bits(band, 4))
    program = " ".join(tie(bit) for bit in bits(RATIO, 5))
    p4, p3, p2, p1, p0 = program.split()
    vdd = corner.vdd
    return f"""* divider and retimer delay, band {band}, vctrl {vctrl:.4f} V
{corner.includes()}vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
{supply_state(vdd, ("vdd", "vdd_tie"))}.ic v(vctrl)={vctrl:.6f}
vcontrol vctrl 0 {vctrl:.6f}
venable enable_in 0 pwl(0 {{vdd}} 1.2n {{vdd}} 1.22n 0)
Cw_en en 0 {{cwire}}
Nen_p en enable_in vdd vdd pmos_rvt {INVERTER}
Nen_n en enable_in 0 0 nmos_rvt {INVERTER}
xbias vdd 0 vdd_tie iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n
{state_lines("xbias", bias)}{state_lines("xoscillator.xvco", ring)}xoscillator vdd 0 en vctrl ibias_vco {bands} {p0} divided clk_out fin1 div_clk oscillator_core
xdivider vdd 0 fin1 {p4} {p3} {p2} {p1} divided divider
Cw_divided divided 0 {{cwire}}
xload vdd 0 0 div_clk 0 0 load_up load_upb load_dn load_dnb pfd

* reference inverter into a detector
vreference ref_in 0 pulse({vdd} 0 2n {EDGE:.3e} {EDGE:.3e} {REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})
Nref_p ref ref_in vdd vdd pmos_rvt {INVERTER}
Nref_n ref ref_in 0 0 nmos_rvt {INVERTER}
Cw_ref ref 0 {{cwire}}

* divider bridge and inverter into the same detector, from events at known times
asource [fb_event] fb_source
.model fb_source d_source input_file="{events}"
abridge [fb_event] [fb_in] fb_bridge
.model fb_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
Nfb_p fb fb_in vdd vdd pmos_rvt {INVERTER}
Nfb_n fb fb_in 0 0 nmos_rvt {INVERTER}
Cw_fb fb 0 {{cwire}}
xpfd vdd 0 ref fb 0 0 up upb dn dnb pfd

.tran 1p 9n 0 2p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} v(clk_out) v(div_clk) v(ref) v(fb)
.endc
.end
"""


FB_EVENTS = (3.0e-9, 3.5e-9, 5.0e-9, 5.5e-9)


def divider_delay(corner, band, vctrl, bias, folder):
    """Delay from an oscillator edge to the divider clock, the bridge's own delay to the detector, the reference
    inverter's delay, and the ring's frequency at vctrl."""
    events = folder / "fb_events.txt"
    folder.mkdir(parents=True, exist_ok=True)
    events.write_text("0 1s\n" + "".join(f"{instant:.6e} {state}\n" for instant, state in zip(FB_EVENTS, ("0s", "1s") * 2)))
    record = "delay.txt"
    ring = oscillator_state(corner, band, vctrl, folder)
    ngspice.run(delay_deck(corner, band, vctrl, record, events.name, bias, ring), folder, "delay")
    waves = measure.read_table(folder / record, ["time", "v(clk_out)", "v(div_clk)", "v(ref)", "v(fb)"])
    if waves["time"][-1] < 9e-9 * (1 - 1e-6):
        raise SimulationError(f"the delay run stopped at {waves['time'][-1] * 1e9:.3f} ns of 9 ns")
    half = corner.vdd / 2
    vco = measure.crossings(waves["time"], waves["v(clk_out)"], half)
    divided = measure.crossings(waves["time"], waves["v(div_clk)"], half)
    divided = divided[divided > 4e-9]
    if divided.size < 2:
        raise MeasureError("the divider gave fewer than two edges in the delay run")
    counts = measure.edges_per_cycle(vco, divided)
    if np.any(counts != RATIO):
        raise MeasureError(f"the divider counted {list(counts)} oscillator edges at a word of {RATIO}")
    # The divider clock rises within a few picoseconds of an edge of clk_out, before or after it as the corner
    # goes, so the delay is taken from the nearest edge and counted from the edge before unless it lies a quarter
    # period or more after it. A delay of a picosecond would leave the co-simulated divider no time of its own.
    period = 1 / measure.fitted_frequency(vco, 4e-9, waves["time"][-1])
    nearest = vco[np.argmin(np.abs(vco[None, :] - divided[:, None]), axis=1)]
    offset = float(np.median(divided - nearest))
    delay = offset if offset >= period / 4 else offset + period
    fb = measure.crossings(waves["time"], waves["v(fb)"], half)
    reference = measure.crossings(waves["time"], waves["v(ref)"], half)
    bridge = fb[fb > 1e-9][:2] - np.array(FB_EVENTS[::2])
    reference = reference[reference > 2e-9]
    inverter = reference[:2] - (2e-9 + EDGE / 2 + np.arange(2) * REFERENCE_PERIOD)
    if bridge.size < 2 or inverter.size < 2:
        raise MeasureError("the delay run lacks the bridge or reference edges")
    return {"divider": delay, "bridge": float(bridge.mean()), "reference": float(inverter.mean()),
            "frequency": 1 / period}


# Co-simulated logic

def build_logic(folder):
    """The two d_cosim images and the modulator's own sequence bench, compiled from the sources."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, top in (("modulator", "modulator_cosim"), ("divider", "divider_cosim"), ("sequence", "sigma_delta_sequence")):
        # The modulator's own submodules come from rtl/, one module a file
        done = subprocess.run(["iverilog", "-g2012", "-y", str(ROOT / "rtl"), "-Y", ".sv", "-o",
                               str(folder / f"{name}.vvp"), str(COSIM / f"{top}.sv")], capture_output=True, text=True)
        if done.returncode != 0:
            raise SimulationError(f"iverilog failed on {top}: {done.stderr.strip()}")


def reference_moduli(folder, count):
    """The modulator's own sequence for the benches' seeds: the reset value, then the modulus after each clock."""
    done = subprocess.run(["vvp", "-n", str(Path(folder).resolve() / "sequence.vvp"), f"+cycles{count}"], capture_output=True,
                          text=True, cwd=folder)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise SimulationError(f"the modulator's sequence bench failed: {(done.stdout + done.stderr).strip()[-300:]}")
    values = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith(("reset ", "modulus "))]
    if len(values) != count + 1:
        raise SimulationError(f"the modulator's sequence bench gave {len(values)} values, not {count + 1}")
    return np.array(values)


def modulator_faults(text):
    return [line.strip() for line in text.split("\n") if "outside" in line and ("ERROR" in line or "Error" in line)]


def check_modulator(events, divider_edges, reference_of):
    """Modulator clock events against the divider's edges, and its moduli against the RTL's own sequence.

    Returns the moduli it set, the reset value first. Each divider edge after the reset's release must clock
    the modulator exactly once, and the words must be the RTL's, in order. Events and edges are counted up to
    half way between the last two divider edges, where neither can be in flight."""
    resets = events["reset"]
    if resets.shape[0] != 1:
        raise MeasureError(f"the modulator's reset was released {resets.shape[0]} times, not once")
    released = resets[0, 0]
    clocks = events["clock"]
    clocks = clocks[clocks[:, 0] > released]
    edges = np.asarray(divider_edges)
    edges = edges[edges > released]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} divider edges after the modulator's reset")
    after = (edges[-2] + edges[-1]) / 2
    edges = edges[edges < after]
    counted = clocks[clocks[:, 0] < after]
    if counted.shape[0] != edges.size:
        raise MeasureError(f"the modulator was clocked {counted.shape[0]} times in {edges.size} divider cycles")
    if np.any(clocks[:, 1] != 1):
        raise MeasureError("the modulator was clocked while held in reset")
    seen = np.concatenate(([resets[0, 1]], clocks[:, 2])).astype(int)
    wrong = measure.mismatches(seen, reference_of(seen.size - 1))
    if wrong.size:
        raise MeasureError(f"the modulator's word {wrong[0]} was {seen[wrong[0]]}, the RTL's own is "
                           f"{reference_of(seen.size - 1)[wrong[0]]} ({wrong.size} of {seen.size} differ)")
    return seen


# Stimulus shared by the decks

def control(name, edges, vdd, stop, supply="vddd"):
    """PWL into a kit-sized inverter, so that the pin sees the level given at each time."""
    low = lambda level: 0.0 if level else vdd
    level = edges[0][1]
    points = [f"0 {low(level)}"]
    for instant, new in edges[1:]:
        if new != level and instant < stop:
            points += [f"{instant:.6e} {low(level)}", f"{instant + EDGE:.6e} {low(new)}"]
            level = new
    return (f"v{name}_in {name}_in 0 pwl({' '.join(points)})\n"
            f"N{name}_p {name} {name}_in {supply} {supply} pmos_rvt {INVERTER}\n"
            f"N{name}_n {name} {name}_in 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def reference_source(vdd, delay, paired=None):
    """The reference through its kit-sized inverter: a pulse source whose falling edges, delay on, give the rising
    edges of ref. With paired (s), a source in series adds one more pulse that falls at that time, before the
    train starts."""
    train = f"pulse({vdd} 0 {delay:.6e} {EDGE:.3e} {EDGE:.3e} {REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})"
    if paired is None:
        sources = f"vreference ref_in 0 {train}\n"
    else:
        width = min(REFERENCE_PERIOD / 4, (delay - paired) / 2)
        if paired <= 0 or width < 2 * EDGE:
            raise MeasureError(f"no room for a reference edge at {paired * 1e9:.3f} ns before the train")
        early = (f"pwl(0 0 {paired:.6e} 0 {paired + EDGE:.6e} {-vdd} {paired + EDGE + width:.6e} {-vdd} "
                 f"{paired + 2 * EDGE + width:.6e} 0)")
        sources = f"vreference ref_in ref_train {early}\nvtrain ref_train 0 {train}\n"
    return (sources +
            f"Nref_p ref ref_in vddd vddd pmos_rvt {INVERTER}\n"
            f"Nref_n ref ref_in 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_ref ref 0 {{cwire}}\n")


def source_time(edge, inverter):
    """When the reference source must fall for ref to rise at the given time, after its inverter."""
    return edge - inverter - EDGE / 2


def reference_delay(edge, inverter):
    """Pulse delay that puts a reference edge, after its inverter, at the given time."""
    return source_time(edge, inverter) % REFERENCE_PERIOD


def paired_edge(probe, first, inverter, vdd):
    """Source time for a reference edge that pairs with the divider's first edge after the wake, or None when
    the detector does not see that edge. The first edge can be a runt of the retimer or a whole edge, and which
    one it is changes with the corner; in the probe run, whose reference runs from before the wake, a seen edge
    raises dn within a few tens of ps. A first edge that the detector sees and no reference edge pairs would leave
    dn high until the compared reference edge (design note on a stale pulse at the start of the transistor runs)."""
    rises = measure.crossings(probe["time"], probe["v(dn)"], vdd / 2)
    if not np.any((rises > first) & (rises < first + SEEN_WITHIN)):
        return None
    return source_time(first, inverter)


def first_reference_delay(edge, inverter):
    """Pulse delay that makes the given time the first reference edge after its inverter, with the reference low
    before it, so that the detector holds no up pulse from an earlier edge."""
    delay = source_time(edge, inverter)
    if delay <= 0:
        raise MeasureError(f"a first reference edge at {edge * 1e9:.3f} ns comes before the source can start")
    return delay


SUPPLIES = f"""vdda vdda 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
vddd vddd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
vtie vdd_tie 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
"""

# The ring's control path has capacitors to vdd. With uic, ngspice takes a node without an initial value as 0 V
# when it sets a capacitor's initial charge, supply nodes too, so decks that start the ring's nodes at their
# operating point hold the supplies constant and give them their initial value as well.
STEADY_SUPPLIES = """vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vtie vdd_tie 0 {vdd}
"""


def supply_state(vdd, nodes=("vdda", "vddd", "vdd_tie")):
    return f".ic {' '.join(f'v({node})={vdd:.6g}' for node in nodes)}\n"

STATUS_LOADS = """* logic inputs on the status outputs
cup up 0 0.5f
cdn dn 0 0.5f
cnear_low near_low 0 0.5f
cnear_high near_high 0 0.5f
cabove above 0 0.5f
"""


# Pump trim on the core's pins, set once by use_trim before any deck is written. The transistor runs write their
# decks in worker processes, which inherit it through the fork.
pin_trim = None


def use_trim(code):
    global pin_trim
    if not 0 <= code <= 15:
        raise MeasureError(f"trim {code} outside 0 to 15")
    pin_trim = int(code)


def chosen_trim(controls, frequencies, holds, preset):
    """The logic's choice for the kept band from its tuning curve read at vctrl of the two holds."""
    controls = np.asarray(controls, float)
    if min(holds) < controls[0] or max(holds) > controls[-1]:
        raise MeasureError(f"the tuning curve does not span the holds at {holds[1]:.4f} and {holds[0]:.4f} V")
    try:
        return linear.band_trim(controls, frequencies, holds, preset)
    except linear.LinearModelError as error:
        raise MeasureError(str(error)) from None


def logic_trim(corner, controls, frequencies):
    """The pump trim that the logic chooses for the kept band. The holds are measured here: Rs from R1 and the
    DAC's output resistance at the search's preset, and the pump's static current at code 8 near each hold."""
    from .blocks import hold_estimate, hold_points, measure_dac_resistance
    from .pump import static_currents

    preset = oscillator.preset_code(corner.temp)
    preset_voltage = preset / 64 * corner.vdd
    if "rspread" not in corner.params:
        raise MeasureError("the corner gives no rspread")
    resistance = filter_values(corner.netlist)[0] * corner.params["rspread"] + measure_dac_resistance(corner, preset)
    fractions = tuple(round(voltage / corner.vdd, 6) for voltage in hold_estimate(preset_voltage, corner.vdd))
    holds = hold_points(preset_voltage, resistance, static_currents(corner, "static_holds", points=fractions,
                                                                    codes=(linear.TRIM_MIDDLE,)),
                        fractions, corner.vdd)
    chosen = chosen_trim(controls, frequencies, (holds["v_up"], holds["v_dn"]), preset)
    print(f"# trim holds: Rs {resistance:.1f} ohm, up {holds['i_up'] * 1e6:.3f} uA to {holds['v_up']:.4f} V, "
          f"down {holds['i_dn'] * 1e6:.3f} uA to {holds['v_dn']:.4f} V; counts {chosen['count_up']} and "
          f"{chosen['count_dn']}, trim {chosen['trim']}, preset code {chosen['code']}"
          + "".join(f", {name}" for name in ("trim_clamped", "preset_clamped") if chosen[name]), flush=True)
    return chosen["trim"]


def pin_words(code, band):
    if pin_trim is None:
        raise MeasureError("no trim is set for the core's pins")
    return (" ".join(tie(bit) for bit in bits(code, 6)), " ".join(tie(bit) for bit in bits(band, 4)),
            " ".join(tie(bit) for bit in bits(pin_trim, 4)))


def pump_dump_node(netlist):
    """True when the pump's subcircuit in the cell netlist has a dump node, which sits at vctrl in lock."""
    text = Path(netlist).read_text().lower()
    start = text.find(".subckt charge_pump")
    if start < 0:
        raise MeasureError(f"no charge_pump in {netlist}")
    body = text[start:text.find(".ends", start)]
    return any("dump" in line.split()[1:5] for line in body.splitlines() if line[:1] == "n")


def initial_state(state, bias, netlist):
    """Filter nodes at the lock voltage, and the pump's dump node with them, the bias at its operating point and
    the ring's control path at its own for that voltage (state["ring"])."""
    dump = f" v(xcore.xpump.dump)={state['vctrl']:.6g}" if pump_dump_node(netlist) else ""
    return (f".ic v(xcore.vctrl)={state['vctrl']:.6g} v(xcore.vc1)={state['vc1']:.6g}{dump}\n"
            + state_lines("xcore.xbias", bias) + state_lines("xcore.xoscillator.xvco", state["ring"]))


def transient(stop, record, vectors, segment=None, step=1 / TARGET_HZ / OSCILLATOR_STEPS):
    """The transient and its record, with the time step capped at step. With a segment (s) the record is rewritten
    each segment, so that a run of hours leaves what it reached if it is ended."""
    write = f"wrdata {record} {' '.join(vectors)}"
    run = ["run", write]
    if segment:
        marks = np.arange(segment, stop, segment)
        run = [f"stop when time > {marks[0]:.6e}", "run", write]
        for mark in marks[1:]:
            run += ["delete all", f"stop when time > {mark:.6e}", "resume", write]
        run += ["delete all", "resume", write] if marks.size else []
    lines = "\n".join(run)
    return f""".save {' '.join(vectors)}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{lines}
.endc
.end
"""


# Settling run

def settling_parent(source=ROOT / "netlist" / "pll_core.sp"):
    """pll_core without its oscillator and divider, which the settling run models, with every other block and
    wire as pll_core has them. The bias output for the oscillator is loaded by a receiver like the ring's."""
    logical = []
    for line in Path(source).read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    removed, kept = [], []
    for line in logical:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in ("oscillator_core", "divider"):
            removed.append(words)
        else:
            kept.append(line)
    if len(removed) != 2:
        raise MeasureError(f"pll_core holds {len(removed)} oscillator and divider instances, not 2")
    header = next((line for line in kept if line.lower().startswith(".subckt pll_core")), None)
    if header is None:
        raise MeasureError("no .subckt pll_core in the core netlist")
    ports = set(header.split()[2:])
    used = set()
    for line in kept:
        words = line.split()
        if words and words[0][0] in "xXnNrR":
            used.update(words[1:])
    dropped = {net for words in removed for net in words[1:-1]} - used - ports
    body = [line for line in kept
            if not (line.split() and line.split()[0][0] in "cC" and line.split()[1] in dropped)]
    body = [line.replace("pll_core", "settling_core", 1) if line is header else line for line in body]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".ends")
    load = "Nload_ivco ibias_vco ibias_vco vdd vdd pmos_lvt nfin=10 l=40n $ stands for the ring's bias receiver"
    return "\n".join(["* generated by pllbench/loop.py from netlist/pll_core.sp: the core without its oscillator "
                      "and divider", *body[:end], load, *body[end:]]) + "\n"


SETTLING_WAVES = ["time", "v(ref)", "v(div_clk)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(up)", "v(dn)"]


def settling_deck(corner, band, code, table, times, stop, delays, record, log, step=SETTLING_STEPS[0]):
    vdd = corner.vdd
    codes, bands, trims = pin_words(code, band)
    controls, frequencies = table
    program = " ".join(["0"] * 5)
    cosim_delay = max(delays["divider"] - delays["bridge"], 1e-12)
    return f"""* fabric clock generator, settling run at {corner.name}
{corner.includes()}.include settling_core.sp
{SUPPLIES}
* reference through a kit-sized inverter
{reference_source(vdd, times["reference"], times.get("paired"))}
* sequencer outputs
{control("en", [(0, 1)], vdd, stop)}
{control("preset", [(0, 1), (times["wake"], 0)], vdd, stop)}
{control("en_pump", [(0, 0), (times["pump"], 1)], vdd, stop)}
{control("hold_up", [(0, 0)], vdd, stop)}
{control("hold_dn", [(0, 0)], vdd, stop)}
{control("track", [(0, 1)], vdd, stop)}

xcore vdda 0 ref en 0 en_pump preset preset hold_up hold_dn track {codes} {bands} {trims} {program} clk_out div_clk up dn near_low near_high above settling_core
Cw_clk_out clk_out 0 {{cwire}}
{STATUS_LOADS}
* behavioural oscillator, idle at -1 V until wake, then on vctrl
vgate oscillator_gate 0 pwl(0 0 {times["wake"]:.6e} 0 {times["wake"] + 1e-12:.6e} 1)
bcontrol oscillator_control 0 v = v(xcore.vctrl)*v(oscillator_gate) + v(oscillator_gate) - 1
aoscillator oscillator_control oscillator ring_model
.model ring_model d_osc cntl_array=[{" ".join(f"{value:.6f}" for value in controls)}]
+ freq_array=[{" ".join(f"{value:.6e}" for value in frequencies)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13

* behavioural divider and modulator; the d_cosim delay is the retimer's, less the bridge and inverter below
vrun run_in 0 pwl(0 0 {times["run"]:.6e} 0 {times["run"] + EDGE:.6e} {{vdd}})
abridge_run [run_in] [run] run_bridge
.model run_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e}
adivider [run oscillator] [div_clk_n] divider_model
.model divider_model d_cosim simulation="ivlng" sim_args=["./divider.vvp" "+log{log}"] delay={cosim_delay:.6e}
abridge_div [div_clk_n] [div_clk_b] div_bridge
.model div_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
Ndiv_p div_clk div_clk_b vddd vddd pmos_rvt {INVERTER}
Ndiv_n div_clk div_clk_b 0 0 nmos_rvt {INVERTER}
Cw_div_clk div_clk 0 {{cwire}}

.ic v(xcore.vctrl)=0 v(xcore.vc1)=0
.ic {" ".join(f"v(xcore.xbias.{name})={value:.6g}" for name, value in sorted(times["bias"].items()))}
{transient(stop, record, SETTLING_WAVES[1:] + ["i(vdda)"], step=step)}"""


def settling_run(corner, band, code, table, delays, bias, after_close, steps=SETTLING_STEPS):
    """The settling run, and the figures it gives."""
    folder = corner.folder
    (folder / "settling_core.sp").write_text(settling_parent())
    vdd = corner.vdd
    controls, frequencies = table
    start = float(np.interp(code / 64 * vdd, controls, frequencies))
    first = WAKE + RATIO / start + delays["divider"]
    close = first + RATIO / start - PHASE_STEP
    times = {"wake": WAKE, "run": WAKE - 1e-9, "pump": first + 0.25 * (close - first), "bias": bias,
             "reference": reference_delay(close, delays["reference"])}
    stop = close + after_close
    log = "settling_events.txt"

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for index, step in enumerate(steps):
        deck = settling_deck(corner, band, code, table, times, stop, delays, "settling.txt", log, step)
        try:
            text = ngspice.run(deck, folder, "settling")
            break
        except SimulationError as error:
            stopped = TIME_STEP_STOP.search((folder / "settling.log").read_text(errors="replace"))
            if not stopped or index == len(steps) - 1:
                raise
            print(f"# the settling run stopped at {float(stopped.group(1)) * 1e9:.3f} ns with a time step too small "
                  f"at a step cap of {step * 1e12:.2f} ps, and runs again at {steps[index + 1] * 1e12:.2f} ps",
                  flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if faults := modulator_faults(text):
        raise SimulationError(f"modulator assertion: {faults[0]}")
    waves = measure.read_table(folder / "settling.txt", SETTLING_WAVES + ["i(vdda)"])
    end = waves["time"][-1]
    if end < stop * (1 - 1e-6):
        raise SimulationError(f"the settling run stopped at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    events = measure.read_events(folder / log)
    vco = events["osc"][:, 0]
    if vco.size == 0 or vco[-1] < end - 2 / TARGET_HZ:
        raise MeasureError("the oscillator's edge log ends before the run")

    time = waves["time"]
    fb = measure.crossings(time, waves["v(div_clk)"], vdd / 2)
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    closing = reference[reference > times["pump"]][0]

    # Divider and modulator against the RTL
    sequence = reference_moduli(folder, events["clock"].shape[0] + 2)
    check_modulator(events, fb, lambda count: sequence[:count + 1])
    lengths = events["div"][:, 1].astype(int)
    expected = np.concatenate(([RATIO], sequence[:lengths.size - 1]))
    wrong = measure.mismatches(lengths, expected)
    if wrong.size:
        raise MeasureError(f"divider cycle {wrong[0]} counted {lengths[wrong[0]]}, the modulator set {expected[wrong[0]]}")
    divider_edges = events["div"][:, 0]
    counted = measure.edges_per_cycle(vco, divider_edges)
    if np.any(counted != lengths[1:]):
        raise MeasureError("the oscillator's edge log and the divider's lengths disagree")

    final = end - FINAL_CYCLES * REFERENCE_PERIOD
    preset = max(measure.preset_time(time[time <= WAKE], waves[node][time <= WAKE], code / 64 * vdd, vdd / 128, 0)
                 for node in ("v(xcore.vctrl)", "v(xcore.vc1)"))
    frequency = measure.fitted_frequency(vco, final, end)
    errors = measure.phase_errors(reference, fb, closing - REFERENCE_PERIOD / 4, 1)
    in_loop = lengths[2:]
    results = {
        "freq_error_ppm": abs(measure.offset_ppm(frequency, TARGET_HZ)),
        "freq_offset_ppm": measure.offset_ppm(frequency, TARGET_HZ),
        "settle_ns": measure.fitted_settle_time(vco, closing, TARGET_HZ, SETTLE_PPM, SETTLE_CYCLES * REFERENCE_PERIOD) * 1e9,
        "preset_ns": preset * 1e9,
        "phase_step_ps": errors[0] * 1e12,
        "modulus_min": in_loop.min(),
        "modulus_max": in_loop.max(),
        "vlock_settled_v": measure.average(time, waves["v(xcore.vctrl)"], final, end),
        "vc1_settled_v": measure.average(time, waves["v(xcore.vc1)"], final, end),
        "stop_ns": end * 1e9,
        "step_cap_ps": step * 1e12,
        "cpu_s": cpu,
    }
    np.savez_compressed(folder / "lock.npz", time=time[::8], vctrl=waves["v(xcore.vctrl)"][::8],
                        vc1=waves["v(xcore.vc1)"][::8], edges=vco, closing=closing, wake=WAKE, target=TARGET_HZ)
    cycles = write_cycles(folder / "settling_cycles.txt", waves, reference, fb, vco, divider_edges, lengths, closing,
                          vdd)

    # Divider cycles before the close, and the length of each cycle from the close on
    close_edge = int(np.argmin(np.abs(divider_edges - (closing + cycles["phase_error"][0]))))
    cycles["advance"] = close_edge
    cycles["moduli"] = lengths[close_edge + 1:]
    np.savez_compressed(folder / "settling_cycles.npz", **cycles)
    return results, cycles


def write_cycles(path, waves, reference, fb, vco, divider_edges, lengths, start, vdd):
    """Cycle-by-cycle record of a loop run: phase error, up and down widths, oscillator edges in the divider
    cycle and the filter nodes at each reference edge from start on. Written to path for reading, and returned
    in seconds and volts."""
    time = waves["time"]
    chosen = reference[(reference >= start - REFERENCE_PERIOD / 4) & (reference < time[-1] - REFERENCE_PERIOD)]
    windows = np.concatenate((chosen - REFERENCE_PERIOD / 2, [chosen[-1] + REFERENCE_PERIOD / 2])) if chosen.size else []
    up = high_time(time, waves["v(up)"], vdd / 2, windows)
    dn = high_time(time, waves["v(dn)"], vdd / 2, windows)
    vctrl = measure.sample_at(time, waves["v(xcore.vctrl)"], chosen)
    vc1 = measure.sample_at(time, waves["v(xcore.vc1)"], chosen)
    lines = ["# ref_ns phase_error_ps up_ps dn_ps osc_edges modulus vctrl_mv vc1_mv"]
    errors = np.full(len(chosen), math.nan)
    for index, edge in enumerate(chosen):
        near = fb[np.argmin(np.abs(fb - edge))] if fb.size else math.nan
        errors[index] = near - edge
        cycle = np.searchsorted(divider_edges, edge) if divider_edges is not None else -1
        count, length = -1, -1
        if divider_edges is not None and 0 < cycle < divider_edges.size:
            count = int(np.sum((vco > divider_edges[cycle - 1]) & (vco <= divider_edges[cycle])))
            length = int(lengths[cycle])
        lines.append(f"{edge * 1e9:.4f} {(near - edge) * 1e12:.2f} {up[index] * 1e12:.1f} {dn[index] * 1e12:.1f} "
                     f"{count} {length} {vctrl[index] * 1e3:.3f} {vc1[index] * 1e3:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return {"reference": chosen, "phase_error": errors, "up": up, "dn": dn, "vctrl": vctrl, "vc1": vc1}


def high_time(time, wave, level, windows):
    """Time spent above level within each window [windows[k], windows[k + 1])."""
    if len(windows) < 2:
        return np.array([])
    rises = measure.crossings(time, wave, level)
    falls = measure.crossings(time, wave, level, rising=False)
    marks = np.concatenate(([time[0]], np.sort(np.concatenate((rises, falls))), [time[-1]]))
    high = np.zeros(marks.size - 1, bool)
    high[0] = wave[0] >= level
    for index in range(1, high.size):
        high[index] = not high[index - 1]
    starts, stops = marks[:-1][high], marks[1:][high]
    windows = np.asarray(windows)
    result = []
    for left, right in zip(windows[:-1], windows[1:]):
        result.append(float(np.sum(np.clip(np.minimum(stops, right) - np.maximum(starts, left), 0, None))))
    return np.array(result)


# Transistor runs

CORE_WAVES = ["time", "v(clk_out)", "v(ref)", "v(div_clk)", "v(xcore.vctrl)", "v(xcore.vc1)", "i(vdda)",
              "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "v(up)", "v(dn)"]


def core_deck(corner, band, code, state, times, stop, record, log, segment=None):
    """The whole pll_core deck. The stimulus stands for the sequencer, which is not in this deck."""
    vdd = corner.vdd
    codes, bands, trims = pin_words(code, band)
    program = "\n".join(f"N{bit}_p {bit} {bit}_n vddd vddd pmos_rvt {INVERTER}\n"
                        f"N{bit}_n {bit} {bit}_n 0 0 nmos_rvt {INVERTER}\n"
                        f"Cw_{bit} {bit} 0 {{cwire}}" for bit in ("p4", "p3", "p2", "p1", "p0"))
    preset = [(0, 1), (times["wake"], 0)] if times["preset"] else [(0, 0)]
    return f"""* fabric clock generator, whole transistor loop at {corner.name}
{corner.includes()}
{STEADY_SUPPLIES}
* reference through a kit-sized inverter
{reference_source(vdd, times["reference"], times.get("paired"))}
* sequencer outputs
{control("en", [(0, 1)], vdd, stop)}
{control("preset", preset, vdd, stop)}
{control("en_vco", [(0, 0), (times["wake"], 1)], vdd, stop)}
{control("en_pump", [(0, 0), (times["pump"], 1)], vdd, stop)}
{control("hold_up", [(0, 0)], vdd, stop)}
{control("hold_dn", [(0, 0)], vdd, stop)}
{control("track", [(0, 1)], vdd, stop)}

xcore vdda 0 ref en en_vco en_pump preset preset hold_up hold_dn track {codes} {bands} {trims} p4 p3 p2 p1 p0 clk_out div_clk up dn near_low near_high above pll_core
{STATUS_LOADS}
* modulator in Icarus, its reset released before the oscillator starts
vreset reset_in 0 pwl(0 0 {times["reset"]:.6e} 0 {times["reset"] + EDGE:.6e} {{vdd}})
abridge_in [div_clk reset_in] [div_clk_d reset_d] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e}
amodulator [reset_d div_clk_d] [p4_d p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["./modulator.vvp" "+log{log}"] delay=20p
abridge_out [p4_d p3_d p2_d p1_d p0_d] [p4_n p3_n p2_n p1_n p0_n] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3e} t_fall={EDGE:.3e}
{program}

{supply_state(vdd)}{initial_state(state, times["bias"], corner.netlist)}{transient(stop, record, CORE_WAVES[1:], segment)}"""


def run_core(corner, band, code, state, times, stop, name, segment=None):
    log = f"{name}_events.txt"
    deck = core_deck(corner, band, code, state, times, stop, f"{name}.txt", log, segment)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run(deck, corner.folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if faults := modulator_faults(text):
        raise SimulationError(f"modulator assertion: {faults[0]}")
    waves = measure.read_table(corner.folder / f"{name}.txt", CORE_WAVES)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves, measure.read_events(corner.folder / log), cpu


def pin_moduli(waves, fb_edges, vdd):
    """The word on the program pins, sampled half way through each divider cycle (fb_edges[k], fb_edges[k + 1])."""
    fb_edges = np.asarray(fb_edges, float)
    instants = (fb_edges[:-1] + fb_edges[1:]) / 2
    if instants.size == 0:
        raise MeasureError("no whole divider cycle to read the program pins in")
    weights = {"v(p4)": 16, "v(p3)": 8, "v(p2)": 4, "v(p1)": 2, "v(p0)": 1}
    return sum(weight * (measure.sample_at(waves["time"], waves[name], instants) > vdd / 2)
               for name, weight in weights.items()).astype(int)


def core_counts(waves, events, vdd, sequence, after):
    """Divider cycles of one transistor run, from the first that starts at or after `after`, whose oscillator
    count differs from the word that the modulator set one cycle before, checked after the modulator's sequence
    and its pins. Returns (miscounted, cycles, words). The cycle that the ring's start cuts short is left out
    by the caller's `after`, because the divider's first edge comes from its start-up state."""
    time = waves["time"]
    fb = measure.crossings(time, waves["v(div_clk)"], vdd / 2)
    vco = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    check_modulator(events, fb, lambda count: sequence[:count + 1])
    released = events["reset"][0, 0]
    fb = fb[fb > released]
    if fb.size < 3:
        raise MeasureError(f"only {fb.size} divider edges after the modulator's reset")
    words = pin_moduli(waves, np.concatenate(([released], fb)), vdd)
    wrong = measure.mismatches(words, sequence[:words.size])
    if wrong.size:
        raise MeasureError(f"the program pins held {words[wrong[0]]} in divider cycle {wrong[0]}, "
                           f"the modulator set {sequence[wrong[0]]}")
    counts = measure.edges_per_cycle(vco, fb)
    judged = fb[:-1] >= after
    if not np.any(judged):
        raise MeasureError("no divider cycle to count after the first comparison")
    return int(np.sum(counts[judged] != words[:counts.size][judged])), int(np.sum(judged)), words


def locked_runs(corner, band, code, vlock, bias, sequence):
    """The transistor runs, started in lock at the lock voltage of the kept band's table (vctrl and vc1 both),
    and the state they started from."""
    state = {"vctrl": vlock, "vc1": vlock}
    state["ring"] = oscillator_state(corner, band, vlock, corner.folder)
    results, errors = transistor_runs(corner, band, code, state, bias, sequence)
    return state, results, errors


def transistor_runs(corner, band, code, state, bias, sequence):
    """Three runs of the whole core, started in lock, with the reference leading by each of TRANSISTOR_STEPS."""
    vdd = corner.vdd
    times = {"wake": LOCKED_WAKE, "reset": LOCKED_WAKE - 0.5e-9, "pump": 10.0, "preset": False, "bias": bias,
             "reference": 0.5e-9}
    probe_stop = LOCKED_WAKE + 2 * REFERENCE_PERIOD
    probe, _, probe_cpu = run_core(corner, band, code, state, times, probe_stop, "probe")
    fb = measure.crossings(probe["time"], probe["v(div_clk)"], vdd / 2)
    fb = fb[fb > LOCKED_WAKE]
    reference = measure.crossings(probe["time"], probe["v(ref)"], vdd / 2)
    if fb.size < 2 or reference.size < 1:
        raise MeasureError("the divider gave fewer than two edges after wake")
    inverter = reference[0] - (0.5e-9 + EDGE / 2)
    comparison = fb[1]
    times["pump"] = fb[0] + 0.25 * (comparison - fb[0])
    times["paired"] = paired_edge(probe, fb[0], inverter, vdd)
    print(f"# the detector {'sees' if times['paired'] is not None else 'does not see'} the divider's first edge "
          f"after the wake, at {fb[0] * 1e9:.3f} ns", flush=True)
    stop = comparison + (TRANSISTOR_CYCLES + 0.5) * REFERENCE_PERIOD

    # pll_core at the state's control voltage, pump off
    vco = measure.crossings(probe["time"], probe["v(clk_out)"], vdd / 2)
    ring = measure.fitted_frequency(vco, fb[0], probe["time"][-1])
    held = measure.average(probe["time"], probe["v(xcore.vctrl)"], fb[0], probe["time"][-1])

    # The reference's train starts at the compared edge, with one more edge paired with the divider's first edge
    # when the detector sees it, so that the detector holds no pulse when the pump turns on
    jobs = [(run_core, (corner, band, code, state,
                        dict(times, reference=first_reference_delay(comparison - step, inverter)),
                        stop, step_name(step))) for step in TRANSISTOR_STEPS]
    runs = dict(zip(TRANSISTOR_STEPS, side_by_side(jobs)))
    results, errors = judge_transistor_runs({step: run[:2] for step, run in runs.items()}, comparison, vdd, sequence)
    results["core_ring_offset_ppm"] = measure.offset_ppm(ring, TARGET_HZ)
    results["core_ring_vctrl_v"] = held
    for step, (_, _, cpu) in runs.items():
        results[f"transistor_cpu_min_{step_tag(step)}"] = cpu / 60
    results["transistor_cpu_s"] = probe_cpu + sum(run[2] for run in runs.values())
    return results, errors


def step_tag(step):
    return f"{'m' if step < 0 else 'p' if step > 0 else ''}{abs(step) * 1e12:.0f}ps"


def step_name(step):
    return f"step_{step_tag(step)}"


def judge_transistor_runs(runs, comparison, vdd, sequence):
    """Figures of the transistor runs, {step: (waves, events)} with the run with no step among them, and the phase
    errors of each run from the first comparison on, which every run shares."""
    if 0.0 not in runs or len(runs) < 2:
        raise MeasureError(f"the transistor runs need a run with no step and a stepped run, not steps {sorted(runs)}")
    start = comparison - REFERENCE_PERIOD / 4
    end = min(waves["time"][-1] for waves, _ in runs.values())
    results = {"miscounted_cycles": 0, "counted_cycles": 0}
    errors, level, power = {}, {}, []
    for step, (waves, events) in sorted(runs.items()):
        wrong, total, _ = core_counts(waves, events, vdd, sequence, start)
        results["miscounted_cycles"] += wrong
        results["counted_cycles"] += total
        results[f"miscounted_cycles_{step_tag(step)}"] = wrong
        results[f"counted_cycles_{step_tag(step)}"] = total

        time = waves["time"]
        edges = measure.crossings(time, waves["v(ref)"], vdd / 2)
        fb = measure.crossings(time, waves["v(div_clk)"], vdd / 2)
        errors[step] = measure.phase_errors(edges, fb, comparison - step - REFERENCE_PERIOD / 4, TRANSISTOR_CYCLES + 1)
        level[step] = measure.average(time, waves["v(xcore.vctrl)"], end - REFERENCE_PERIOD, end)
        power.append(-measure.average(time, waves["i(vdda)"], start, end) * vdd * 1e3)

    changes = measure.against_unstepped(level)
    response = measure.against_unstepped(errors)
    results.update({
        "wrong_sign_corrections": measure.wrong_sign_corrections(level, CORRECTION_FLOOR),
        "power_mw": float(np.mean(power)),
        "transistor_stop_ns": end * 1e9,
        "lead_s": float(errors[0.0][0]),
    })
    for step in sorted(changes):
        results[f"vctrl_change_{step_tag(step)}_uv"] = float(changes[step]) * 1e6
        results[f"phase_correction_{step_tag(step)}"] = (response[step][0] - response[step][-1]) * 1e12
    return results, errors


# The model against the transistor runs

# Parameters that a model run started in lock never reads: the bias is ready and the ring running from the start,
# the DAC and the comparator stay idle, and the band, the trim and the temperature do not move
IDLE_PARAMETERS = {"bias_ready_cold": 0.0, "bias_ready_wake": 0.0, "dac_tau": 10e-9, "dac_resistance": 0.0,
                   "comparator_offset": 0.0, "comparator_delay": 0.0, "ring_start_delay": 0.0}
TRIM_RATIO = 1.1
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def filter_values(netlist):
    """R1, C1 and C2 of loop_filter before the corner's spread, as the cell netlist writes them."""
    text = Path(netlist).read_text().lower()
    start = text.find(".subckt loop_filter")
    if start < 0:
        raise MeasureError(f"no loop_filter in {netlist}")
    values = {}
    for line in text[start:text.find(".ends", start)].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0] not in ("r1", "c1", "c2"):
            continue
        spread = "rspread" if words[0] == "r1" else "cspread"
        found = re.fullmatch(r"\{(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\*" + spread + r"\}", words[-1])
        if len(words) != 4 or not found or words[0] in values:
            raise MeasureError(f"loop_filter: can't read '{line.strip()}'")
        values[words[0]] = float(found.group(1)) * SCALE[found.group(2)]
    if len(values) != 3:
        raise MeasureError(f"loop_filter lacks {', '.join(sorted({'r1', 'c1', 'c2'} - set(values)))}")
    return values["r1"], values["c1"], values["c2"]


def pump_for_model(corner, vctrl, trim):
    """Detector and pump at the loop's trim for the model: the blocks bench's characteristic, which holds vc1 at
    the window centre, and each side's static current there and at the lock voltage."""
    from . import blocks, pump

    folder = corner.folder / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    here = corners.Corner(corner.header, corner.netlist, folder, corner.vdd, corner.temp, corner.name, corner.params)

    summary = pump.summary(pump.characteristic(here, phases=blocks.PUMP_PHASES_PS, cycles=blocks.PUMP_CYCLES,
                                               trim=trim))

    summary["dead_zone_ps"] = blocks.measure_dead_zone(here, summary["gain_ua_per_ns"] * 1e3, trim=trim)
    print(f"# dead zone at trim {trim}: {summary['dead_zone_ps']:.1f} ps", flush=True)
    lock = round(vctrl / corner.vdd, 6)
    currents = pump.static_currents(here, "static", points=(pump.MIDDLE, lock), codes=(trim,))
    return pump_parameters(summary, currents, pump.MIDDLE, lock, trim)


def pump_parameters(summary, currents, centre, lock, trim):
    """The model's detector and pump at the loop's trim. currents maps (side, point, trim) to each side's static
    current in uA at the window centre and the lock voltage (fractions of VDD), and summary is the characteristic.
    The detector's terms are the blocks bench's, with the mismatch at the lock voltage."""
    from . import blocks

    def side(name, point):
        key = (name, round(point, 6), trim)
        if key not in currents or not math.isfinite(currents[key]) or currents[key] <= 0:
            raise MeasureError(f"no positive {name} current at trim {trim}, {point * 64:.2f}/64 VDD")
        return currents[key]

    up, down = side("up", lock), side("dn", lock)
    mismatch = (up - down) / ((up + down) / 2)
    detector = blocks.detector_terms(summary, (side("up", centre) + side("dn", centre)) / 2, mismatch)
    detector["dead_zone"] = max(detector["dead_zone"], 0.0)
    return {"pump_current": (up + down) / 2 * 1e-6, "pump_mismatch": mismatch, **detector}


def model_parameters(corner, table, retimer_delay, pump_values, filter_nominal, trim):
    """The model's parameters for the ten cycles in lock: the kept band's table (every band gets it, because the
    band never changes), the pump at the loop's trim (the other trims scaled from it by the trim's ratio), the
    filter's nominal values with the corner's spread, and the retimer delay fitted for the settling run."""
    controls, frequencies = (np.asarray(values, float) for values in table)
    running = controls > -1
    missing = [name for name in ("rspread", "cspread") if name not in corner.params]
    if missing:
        raise MeasureError(f"the corner gives no {', '.join(missing)}")
    r1, c1, c2 = filter_nominal
    values = dict(pump_values)
    current = values.pop("pump_current")
    parameters = {
        "vdd": corner.vdd, "temperature": corner.temp, "rspread": corner.params["rspread"],
        "cspread": corner.params["cspread"], "r1": r1, "c1": c1, "c2": c2, **IDLE_PARAMETERS, **values,
        "retimer_delay": retimer_delay, "vco_temperature": corner.temp, "vco_tempco": [0.0] * 16,
        "pump_current": [current * TRIM_RATIO ** (code - trim) for code in range(16)],
        "vco_vctrl": list(controls[running]), "vco_band": {band: list(frequencies[running]) for band in range(16)}}
    try:
        model.check_parameters(parameters, "the loop's model parameters")
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    return parameters


def ring_table(controls, frequencies, lock):
    """The d_osc table of the settling run and the model's ring: the kept band's tuning curve, scaled so that it
    passes through the point measured inside the core at the lock voltage (control, frequency), with the guard
    point of oscillator_table. The core's loads move the ring by a nearly fixed ratio, so the curve is scaled
    rather than the point spliced in, which would put that ratio into the slopes of the two segments beside it."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if not controls[0] <= lock[0] <= controls[-1]:
        raise MeasureError(f"the lock point at {lock[0]:.4f} V lies outside the tuning curve")
    scaled = frequencies * lock[1] / float(np.interp(lock[0], controls, frequencies))
    return oscillator_table(controls, scaled)


def compare_with_model(parameters, band, trim, state, lead, transistors, folder):
    """model_error_pct, and the model's response to each step (its stepped run less its run with no step, as for
    the transistors), from model runs with the same seeds from the same state. transistors maps each step, 0
    among them, to the phase errors of that transistor run. The model delays its reference by its step, where a
    positive step of the transistor runs makes the reference lead, so it takes each step with the opposite sign."""
    def errors(step):
        run = model.run_from_state(parameters, state["vctrl"], state["vc1"], band, trim, step=-step, lead=lead,
                                   cycles=TRANSISTOR_CYCLES, folder=folder, name=step_name(step))
        return run["phase_error"]

    runs = {step: errors(step) for step in transistors}
    return measure.model_error_pct(runs, transistors), measure.against_unstepped(runs)


def compare_settling(parameters, band, trim, cycles, folder):
    """model_settling_error_pct, and the model's run: the model from the settling run's own state at the close
    (vctrl, vc1, phase error and the modulator's place in its sequence), against that run's phase error cycle by
    cycle over SETTLING_COMPARED."""
    count = int(SETTLING_COMPARED / REFERENCE_PERIOD)
    settling = cycles["phase_error"]
    if settling.size < count + 1 or cycles["moduli"].size < count + 1:
        raise MeasureError(f"the settling record holds {settling.size} cycles after the close, not {count + 1}")
    run = model.run_from_state(parameters, cycles["vctrl"][0], cycles["vc1"][0], band, trim, lead=settling[0],
                               cycles=count, folder=folder, name="settling", advance=cycles["advance"])
    wrong = measure.mismatches(run["modulus"], cycles["moduli"][:count + 1])
    if wrong.size:
        raise MeasureError(f"the model counted {run['modulus'][wrong[0]]} in cycle {wrong[0]} after the close, the "
                           f"settling run {cycles['moduli'][wrong[0]]}")
    return measure.settling_model_error_pct(run["phase_error"], settling, count), run


# Whole transistor loop from the preset, outside CI

def whole_run(corner, band, code, bias, sequence):
    vdd = corner.vdd
    state = {"vctrl": 0.0, "vc1": 0.0, "ring": oscillator_state(corner, band, 0.0, corner.folder)}
    times = {"wake": WAKE, "reset": WAKE - 2e-9, "pump": 10.0, "preset": True, "bias": bias, "reference": 0.5e-9}
    probe_stop = WAKE + 3 * REFERENCE_PERIOD + 2e-9
    probe, _, _ = run_core(corner, band, code, state, times, probe_stop, "whole_probe")
    fb = measure.crossings(probe["time"], probe["v(div_clk)"], vdd / 2)
    fb = fb[fb > WAKE]
    reference = measure.crossings(probe["time"], probe["v(ref)"], vdd / 2)
    if fb.size < 2 or reference.size < 1:
        raise MeasureError("the divider gave fewer than two edges after wake")
    inverter = reference[0] - (0.5e-9 + EDGE / 2)
    close = fb[1] - PHASE_STEP
    times["pump"] = fb[0] + 0.25 * (close - fb[0])
    times["paired"] = paired_edge(probe, fb[0], inverter, vdd)
    times["reference"] = first_reference_delay(close, inverter)
    stop = close + SETTLING_AFTER_CLOSE
    waves, events, cpu = run_core(corner, band, code, state, times, stop, "whole", segment=WHOLE_SEGMENT)

    time = waves["time"]
    end = time[-1]
    vco = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    fb = measure.crossings(time, waves["v(div_clk)"], vdd / 2)
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    closing = reference[reference > times["pump"]][0]
    final = end - FINAL_CYCLES * REFERENCE_PERIOD
    wrong, cycles, words = core_counts(waves, events, vdd, sequence, closing - REFERENCE_PERIOD / 4)
    errors = measure.phase_errors(reference, fb, closing - REFERENCE_PERIOD / 4, 1)
    frequency = measure.fitted_frequency(vco, final, end)
    preset = max(measure.preset_time(time[time <= WAKE], waves[node][time <= WAKE], code / 64 * vdd, vdd / 128, 0)
                 for node in ("v(xcore.vctrl)", "v(xcore.vc1)"))
    results = {
        "freq_error_ppm": abs(measure.offset_ppm(frequency, TARGET_HZ)),
        "freq_offset_ppm": measure.offset_ppm(frequency, TARGET_HZ),
        "settle_ns": measure.fitted_settle_time(vco, closing, TARGET_HZ, SETTLE_PPM, SETTLE_CYCLES * REFERENCE_PERIOD) * 1e9,
        "preset_ns": preset * 1e9,
        "phase_step_ps": errors[0] * 1e12,
        "miscounted_cycles": wrong,
        "counted_cycles": cycles,
        "modulus_min": words[2:].min(),
        "modulus_max": words[2:].max(),
        "power_mw": -measure.average(time, waves["i(vdda)"], final, end) * vdd * 1e3,
        "stop_ns": end * 1e9,
        "cpu_s": cpu,
    }
    np.savez_compressed(corner.folder / "whole_lock.npz", time=time[::8], vctrl=waves["v(xcore.vctrl)"][::8],
                        vc1=waves["v(xcore.vc1)"][::8], edges=vco, closing=closing, wake=WAKE, target=TARGET_HZ)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--run", choices=("both", "settling", "whole"), default="both",
                        help="by hand only: the settling run alone, or the whole transistor loop from the preset")
    parser.add_argument("--folder", type=Path, help="by hand only: the run folder, build/loop/CORNER by default")
    args = parser.parse_args()
    if not args.corner and (args.run != "both" or args.folder):
        parser.error("--run and --folder serve runs by hand only")
    if args.corner:
        corner = corners.by_hand(args.corner, (args.folder or ROOT / "build" / "loop" / args.corner).resolve())
    else:
        corner = corners.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    tuning = corner.folder / "tuning"
    started = clock.time()

    try:
        band, _ = oscillator.choose_band(corner, tuning)
        controls, frequencies = oscillator.tuning_curve(corner, band, tuning)
        trim = logic_trim(corner, controls, frequencies)
        use_trim(trim)
        first_guess, kvco = oscillator.lock_voltage(controls, frequencies, TARGET_HZ)
        build_logic(corner.folder)
        bias = bias_state(corner, corner.folder)
        sequence = reference_moduli(corner.folder, 4096)

        # The table is linear between its points, so the ring is measured once more at the first guess
        delays = divider_delay(corner, band, first_guess, bias, corner.folder / "delay")
        controls, frequencies = ring_table(controls, frequencies, (first_guess, delays["frequency"]))
        vlock, kvco = oscillator.lock_voltage(controls[1:], frequencies[1:], TARGET_HZ)
        code = int(round(vlock / corner.vdd * 64))
        figure("band", band)
        figure("kvco_ghz_per_v", kvco / 1e9)
        figure("vlock_v", vlock)
        figure("dac_code", code)
        figure("trim", trim)
        figure("band_low_ghz", frequencies[1:].min() / 1e9)
        figure("band_high_ghz", frequencies[1:].max() / 1e9)
        figure("divider_delay_ps", delays["divider"] * 1e12)
        figure("table_error_ppm", measure.offset_ppm(delays["frequency"], TARGET_HZ))

        if args.run == "whole":
            for name, value in whole_run(corner, band, code, bias, sequence).items():
                figure(name, value)
            return 0

        # The transistor runs start in lock at the table's lock voltage, and the pump's figures for the model do
        # not depend on the settling run either, so all three are run side by side
        jobs = [(settling_run, (corner, band, code, (controls, frequencies), delays, bias, SETTLING_AFTER_CLOSE)),
                (pump_for_model, (corner, vlock, trim))]
        if args.run == "both":
            jobs += [(locked_runs, (corner, band, code, vlock, bias, sequence))]
        (settled, cycles), pump_values, *others = side_by_side(jobs)
        for name, value in settled.items():
            figure(name, value)

        parameters = model_parameters(corner, (controls, frequencies), delays["divider"], pump_values,
                                      filter_values(corner.netlist), trim)
        figure("model_detector_gain", parameters["detector_gain"])
        figure("model_icp_ua", parameters["pump_current"][trim] * parameters["detector_gain"] * 1e6)
        figure("model_overlap_ps", parameters["detector_overlap"] * 1e12)
        if args.run == "both":
            (state, results, errors), = others
            lead = results.pop("lead_s")
            for name, value in results.items():
                figure(name, value)
            agreement, modelled = compare_with_model(parameters, band, trim, state, lead, errors,
                                                     corner.folder / "model")
            for step, values in sorted(modelled.items()):
                figure(f"model_correction_{step_tag(step)}", (values[0] - values[-1]) * 1e12)
            figure("model_error_pct", agreement)

        settling_error, _ = compare_settling(parameters, band, trim, cycles, corner.folder / "model")
        figure("model_settling_error_pct", settling_error)
    except (MeasureError, SimulationError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"# loop bench: {measure.children_cpu_seconds():.0f} s of CPU time in simulations, {clock.time() - started:.0f} s of wall "
              f"time, {workers()} at once", flush=True)
        figure("cpu_min", measure.children_cpu_seconds() / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
