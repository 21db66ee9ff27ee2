"""The analog core in standby with its codes held, settled: supply power at one corner, printed as
'name = number'."""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, jitter, loop, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 1 / 312.5e6
INVERTER = "nfin=3 l=20n"
EDGE = 20e-12
PARENTS = ("oscillator_core", "divider", "pll_core")

# Lock setting held on the pins: DAC code, band, trim and modulus
CODE, BAND, TRIM, MODULUS = 32, 7, 8, 12

# No operating point of the whole core in standby converges from its nodes alone: gmin stepping, source stepping
# and the transient fallback all fail, with or without a node set from a power-up run. So a settling run starts
# with uic from a set state, with the reference held, and runs until the supply power has stopped moving. The
# measured run takes every node voltage that the settling run ends on as .ic, without uic: its operating point
# then has only the devices' internal nodes to solve, and converges. With uic those internal nodes would start
# at 0 V and kick the floating nodes at the first step (vcas by 75 mV and oc by 1 mV at ff and 110 C), which
# starts the drift again.
# The settling run is long because the oscillator's two amplifier outputs (oc, of) float in standby, their tails
# off, and only leakage moves them: at 110 C the supply power rises with a time constant of 200 to 400 ns and
# is within 0.1% after 2 us. Its steps of up to 1 ns keep it cheap and leave those nodes where steps of 100 ps
# do; the power itself is read only in the measured run, at 100 ps.
SETTLING_TIME = 3e-6
SETTLING_STEP = 1e-9
SETTLING_SAVED = 500e-9
DRIFT_WINDOW = 100e-9
DRIFT_GAP = 300e-9
DRIFT_TOLERANCE = 2e-3

# The measured run: the reference runs, and the settling cycles cover the nodes that it moves
MAX_STEP = 100e-12
SETTLE_CYCLES = 10
AVERAGE_CYCLES = 6
SETTLED = 0.01
SETTLED_FLOOR = 20e-9
SUM_TOLERANCE = 1e-3

# Parts of the figure, by leaf cell; every other cell goes into the rest
PARTS = {"bias": "bias", "vdac": "dac", "window_comparator": "comparator", "vco": "oscillator"}
PART_ORDER = ("bias", "dac", "comparator", "oscillator", "rest")

RECORD = ["v(ref)", "v(clk_out)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(xcore.xbias.gate_n)", "i(vdda)"]

# Clock nets that only a dynamic node drives while the ring is held, and how far from a rail they may sit
FLOATING = {"fin1": "v(xcore.fin1)", "rn": "v(xcore.xoscillator.xretimer.rn)"}
FLOATING_BAND = 0.1


def figure(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# Supply meters

def joined_lines(text):
    """The lines of a netlist with every '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text):
    """{name: [ports]} of every .subckt in a netlist."""
    ports = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def metered_parents(cells, parents):
    """Copies of the parent netlists in which the vdd pin of every leaf instance reaches the parent's own net
    through a 0 V source, so that each leaf's supply current can be read. Each parent is renamed NAME_metered.

    cells is the leaf netlist and parents maps each parent's name to its text, children before their parents.
    Returns the text and the meters of the last parent as (source path, instance path, cell, fed net), paths
    below it; the fed net is the leaf's own supply net behind its meter."""
    ports = subcircuit_ports(cells)
    for text in parents.values():
        ports |= subcircuit_ports(text)
    inside, lines = {}, []
    for parent, text in parents.items():
        meters, defined = [], False
        for line in joined_lines(text):
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                if words[1].lower() != parent:
                    raise MeasureError(f"the netlist of {parent} defines {words[1]}")
                defined = True
                lines.append(" ".join([words[0], f"{parent}_metered", *words[2:]]))
                continue
            if not head.startswith("x"):
                lines.append(line)
                continue
            instance, nodes, cell = head, words[1:-1], words[-1].lower()
            if cell in parents:
                if cell not in inside:
                    raise MeasureError(f"{parent} uses {cell} before it is defined")
                meters += [(f"{instance}.{source}", f"{instance}.{path}", leaf, f"{instance}.{net}")
                           for source, path, leaf, net in inside[cell]]
                lines.append(" ".join([words[0], *nodes, f"{cell}_metered"]))
                continue
            if cell not in ports:
                raise MeasureError(f"{parent} uses {cell}, which no netlist defines")
            if len(nodes) != len(ports[cell]):
                raise MeasureError(f"{instance} in {parent} has {len(nodes)} nodes for {len(ports[cell])} ports")
            if "vdd" not in ports[cell]:
                lines.append(line)
                continue
            pin = ports[cell].index("vdd")
            source, fed = f"vmeter_{instance}", f"{nodes[pin]}_{instance}"
            lines.append(f"{source} {nodes[pin]} {fed} 0")
            lines.append(" ".join([words[0], *nodes[:pin], fed, *nodes[pin + 1:], cell]))
            meters.append((source, instance, cell, fed))
        if not defined:
            raise MeasureError(f"the netlist of {parent} holds no .subckt {parent}")
        inside[parent] = meters
    return "\n".join(lines) + "\n", inside[list(parents)[-1]]


def meter_vector(source, top="xcore"):
    """ngspice's name for the current of a source below the instance top: vmeter_a in xcore.xb is v.xcore.xb.vmeter_a."""
    return f"i(v.{top}.{source})"


# Decks

def held(name, level, vdd):
    """A static pin driven through a kit-sized inverter from the drive supply, which is not counted."""
    return (f"v{name}_in {name}_in 0 {0.0 if level else vdd}\n"
            f"N{name}_p {name} {name}_in vdd_drive vdd_drive pmos_rvt {INVERTER}\n"
            f"N{name}_n {name} {name}_in 0 0 nmos_rvt {INVERTER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def pins():
    """Every digital input of pll_core after ref, in pll_core's order, with its level in standby."""
    levels = {"en": 0, "en_vco": 0, "en_pump": 0, "preset_vc1": 0, "preset_vctrl": 0, "hold_up": 0, "hold_dn": 0,
              "track": 1}
    for prefix, value, width in (("code", CODE, 6), ("band", BAND, 4), ("trim", TRIM, 4), ("p", MODULUS, 5)):
        levels |= {f"{prefix}{width - 1 - index}": bit for index, bit in enumerate(bits(value, width))}
    return levels


def core(corner, parents, supplies, reference):
    vdd = corner.vdd
    levels = pins()
    return f"""{corner.includes(parents=[])}{parents}
{supplies}
* reference through a kit-sized inverter
{reference}Nref_p ref ref_in vdd_drive vdd_drive pmos_rvt {INVERTER}
Nref_n ref ref_in 0 0 nmos_rvt {INVERTER}
Cw_ref ref 0 {{cwire}}

* sequencer outputs and held codes
{"".join(held(name, level, vdd) for name, level in levels.items())}
xcore vdda 0 ref {" ".join(levels)} clk_out div_clk up dn near_low near_high above pll_core_metered

* logic inputs on the status outputs
Cload_up up 0 0.5f
Cload_dn dn 0 0.5f
Cload_near_low near_low 0 0.5f
Cload_near_high near_high 0 0.5f
Cload_above above 0 0.5f
Cload_div div_clk 0 0.5f
"""


STEADY_SUPPLIES = """vdda vdda 0 {vdd}
vdrive vdd_drive 0 {vdd}
"""


def start_state(corner, lock, bias, meters):
    """Initial voltages of the settling run: the filter at the lock voltage, the bias block at its operating
    point, and the nodes that standby leaves on a slow leak at their standby level. The supplies get theirs too,
    each leaf's own supply net behind its meter among them, because with uic ngspice takes a node without one as
    0 V when it charges a capacitor to vdd, and a capacitor to a supply net that starts at 0 V puts its other node
    at twice vdd once that net reaches vdd."""
    vdd = corner.vdd
    state = {"vdda": vdd, "vdd_drive": vdd, "xcore.vctrl": lock, "xcore.vc1": lock}
    state |= {f"xcore.{fed}": vdd for *_, fed in meters}
    state |= {f"xcore.xbias.{node}": value for node, value in bias.items()}
    state |= {f"xcore.{node}": vdd for node in ("vref", "vlo", "vhi")}
    state |= {f"xcore.xoscillator.xvco.{node}": vdd for node in ("oc", "of", "mc", "mf", "vcas")}
    state["xcore.xoscillator.xvco.vb"] = vdd / 2
    return state


def initial_conditions(state):
    """.ic lines for every node of the state, six a line."""
    names = sorted(state)
    return "".join(f"{'.ic' if index == 0 else '+'} " + " ".join(f"v({name})={state[name]:.9g}" for name in
                   names[index:index + 6]) + "\n" for index in range(0, len(names), 6))


def settling_deck(corner, parents, state, stop):
    """The metered pll_core in standby with the reference held at its low level, from the set state. It writes
    every vector over its last SETTLING_SAVED as an ASCII raw file: the drift check reads the supply current
    there, and the measured run starts from the last point."""
    held_reference = f"vreference ref_in 0 {corner.vdd}\n"
    return f"""* analog core in standby settling, reference held, code {CODE}, band {BAND}, trim {TRIM}, modulus {MODULUS}
{core(corner, parents, STEADY_SUPPLIES, held_reference)}
{initial_conditions(state)}.tran 1p {stop:.6e} {stop - SETTLING_SAVED:.6e} {SETTLING_STEP:.1e} uic
.control
run
set filetype=ascii
write settling.raw
.endc
.end
"""


def standby_deck(corner, parents, vectors, state, stop):
    """pll_core with a 0 V meter in each leaf block's supply pin, and otherwise exactly as netlist/ has it."""
    vdd = corner.vdd
    train = (f"vreference ref_in 0 pulse({vdd} 0 {REFERENCE_PERIOD / 4:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})\n")
    return f"""* analog core in standby, code {CODE}, band {BAND}, trim {TRIM}, modulus {MODULUS}
{core(corner, parents, STEADY_SUPPLIES, train)}
{initial_conditions(state)}.save {" ".join(vectors)}
.tran 1p {stop:.6e} 0 {MAX_STEP:.1e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata standby.txt {" ".join(vectors)}
.endc
.end
"""


# Figures

def whole_cycles(start, stop, period, count):
    """The last count whole periods, counted from start, that end by stop, as (first, last)."""
    if period <= 0 or count < 1:
        raise MeasureError("the window needs a period and one or more cycles")
    last = start + np.floor((stop - start) / period * (1 + 1e-9)) * period
    first = last - count * period
    if first < start - 1e-6 * period:
        raise MeasureError(f"{count} cycles of {period:.4g} s do not fit between {start:.4g} s and {stop:.4g} s")
    return first, last


def mean_power(time, current, vdd, window, sign=-1):
    """Mean power over the window from a source's current. ngspice gives a supply that delivers a negative current
    (sign -1), and a meter in series with a block's supply pin a positive one (sign +1)."""
    return sign * measure.average(time, current, *window) * vdd


def apart(first, second, tolerance, floor):
    """Whether two powers (W) differ by more than the tolerance of the larger and more than floor."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasureError("the power is not a number")
    return abs(second - first) > max(tolerance * max(abs(first), abs(second)), floor)


def check_settled(halves, tolerance=SETTLED, floor=SETTLED_FLOOR):
    """The means over the two halves of the window must agree within the tolerance, or within floor (W)."""
    early, late = halves
    if apart(early, late, tolerance, floor):
        raise MeasureError(f"{early * 1e6:.4g} uW then {late * 1e6:.4g} uW over the two halves of the window, "
                           "not settled")


def check_drift(time, current, vdd, end, window=DRIFT_WINDOW, gap=DRIFT_GAP, tolerance=DRIFT_TOLERANCE,
                floor=SETTLED_FLOOR):
    """The supply power (W) over the last window before end, after the check that it agrees with the power over
    the same window gap earlier, within the tolerance or within floor (W). A drift with a time constant of
    hundreds of nanoseconds passes the two halves of a short window but not this."""
    late = mean_power(time, current, vdd, (end - window, end))
    early = mean_power(time, current, vdd, (end - gap - window, end - gap))
    if apart(early, late, tolerance, floor):
        raise MeasureError(f"{early * 1e6:.4g} uW then {late * 1e6:.4g} uW {gap * 1e9:.0f} ns later, not settled")
    return late


def check_oscillator_kept(held, measured, tolerance=SETTLED, floor=SETTLED_FLOOR):
    """The oscillator, whose ring is held, draws the same with the reference held as with it running, so its
    share in the measured window must agree with its share at the end of the settling run: a measured run that
    did not start from the settled state moves it."""
    if apart(held, measured, tolerance, floor):
        raise MeasureError(f"the oscillator draws {measured * 1e6:.4g} uW in the window and {held * 1e6:.4g} uW at "
                           "the end of the settling run")


def final_state(vectors):
    """{node: V} at the last point of a transient's vectors, without internal device nodes, whose names .ic
    can't take."""
    found = {name[2:-1]: float(values[-1]) for name, values in vectors.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not found:
        raise MeasureError("the settling run holds no node voltage")
    return found


def parts(powers, cells):
    """Power summed by part (PARTS), from the meters' powers and their cells in the same order."""
    if len(powers) != len(cells) or not cells:
        raise MeasureError("every meter needs its cell")
    totals = dict.fromkeys(PART_ORDER, 0.0)
    for power, cell in zip(powers, cells):
        totals[PARTS.get(cell, "rest")] += power
    return totals


def standby_figures(waves, meters, vdd, period, start, count=AVERAGE_CYCLES):
    """Total and parts of the supply power (W) over the last count whole reference cycles after start, with the
    checks that the run shows standby: the reference running, the ring still and the bias core on."""
    time = waves["time"]
    window = whole_cycles(start, time[-1], period, count)
    total = mean_power(time, waves["i(vdda)"], vdd, window)
    middle = (window[0] + window[1]) / 2
    check_settled([mean_power(time, waves["i(vdda)"], vdd, part) for part in ((window[0], middle),
                                                                               (middle, window[1]))])
    by_meter = [mean_power(time, waves[meter_vector(source)], vdd, window, sign=1) for source, *_ in meters]
    if abs(sum(by_meter) - total) > SUM_TOLERANCE * abs(total) + 1e-10:
        raise MeasureError(f"the meters add up to {sum(by_meter) * 1e6:.4g} uW of {total * 1e6:.4g} uW")

    rising = measure.crossings(time, waves["v(ref)"], vdd / 2)
    seen = int(np.sum((rising >= window[0]) & (rising < window[1])))
    if seen != count:
        raise MeasureError(f"the reference rose {seen} times in {count} cycles")
    edges = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    if edges.size:
        raise MeasureError(f"clk_out has {edges.size} rising edges in standby")
    if not np.min(waves["v(xcore.xbias.gate_n)"]) > 0.1 * vdd:
        raise MeasureError("the beta multiplier is not running in standby")
    return {"power": total, "meters": by_meter, "parts": parts(by_meter, [cell for _, _, cell, _ in meters]),
            "window": window}


def drift(time, voltage, window):
    """Slope of a least-squares line through the voltage over the window (V/s)."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.sum(inside) < 3:
        raise MeasureError("too few samples for a drift")
    return float(np.polyfit(time[inside] - window[0], voltage[inside], 1)[0])


# Bench

def simulate(deck, folder, name):
    """Run a deck, with the log's failing line in the error."""
    try:
        ngspice.run(deck, folder, name)
    except SimulationError as error:
        log = Path(folder) / f"{name}.log"
        line = ngspice.failure_line(log.read_text(errors="replace")) if log.is_file() else None
        raise SimulationError(f"{error} ({line})" if line else str(error)) from None


def stopped_early(waves, stop, name):
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the {name} run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")


def settle(corner, folder, parents, meters, state):
    """The settling run: the state it ends on, and its supply power and oscillator power (W) over its last
    DRIFT_WINDOW, after the check that the power has stopped moving."""
    oscillator = [meter_vector(source) for source, _, cell, _ in meters if PARTS.get(cell) == "oscillator"]
    if not oscillator:
        raise MeasureError("no meter on the oscillator")
    simulate(settling_deck(corner, parents, state, SETTLING_TIME), folder, "settling")
    waves = jitter.read_raw(Path(folder) / "settling.raw")
    missing = [name for name in ["i(vdda)", *oscillator] if name not in waves]
    if missing:
        raise MeasureError(f"the settling run has no vector {', '.join(missing)}")
    stopped_early(waves, SETTLING_TIME, "settling")
    power = check_drift(waves["time"], waves["i(vdda)"], corner.vdd, SETTLING_TIME)
    window = (SETTLING_TIME - DRIFT_WINDOW, SETTLING_TIME)
    share = sum(mean_power(waves["time"], waves[vector], corner.vdd, window, sign=1) for vector in oscillator)
    return final_state(waves), power, share


def run(corner):
    folder = corner.folder / "standby"
    parents, meters = metered_parents(Path(corner.netlist).read_text(),
                                      {name: (ROOT / "netlist" / f"{name}.sp").read_text() for name in PARENTS})
    lock = CODE / 64 * corner.vdd

    bias = loop.bias_state(corner, folder)
    state, held_power, held_oscillator = settle(corner, folder, parents, meters,
                                                start_state(corner, lock, bias, meters))
    stop = (SETTLE_CYCLES + AVERAGE_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    vectors = RECORD + list(FLOATING.values()) + [meter_vector(source) for source, *_ in meters]
    simulate(standby_deck(corner, parents, vectors, state, stop), folder, "standby")
    waves = measure.read_table(folder / "standby.txt", ["time", *vectors])
    stopped_early(waves, stop, "standby")

    result = standby_figures(waves, meters, corner.vdd, REFERENCE_PERIOD, SETTLE_CYCLES * REFERENCE_PERIOD)
    check_oscillator_kept(held_oscillator, result["parts"]["oscillator"])
    result["held_power"], result["held_oscillator"] = held_power, held_oscillator
    result["floating"] = {name: measure.average(waves["time"], waves[vector], *result["window"])
                          for name, vector in FLOATING.items()}
    result["vc1_drift"] = drift(waves["time"], waves["v(xcore.vc1)"], result["window"])
    result["instances"] = meters
    return result


def report(corner):
    try:
        result = run(corner)
    except (MeasureError, SimulationError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# {corner.name}, {corner.temp:g} C, {corner.vdd:g} V: code {CODE}, band {BAND}, trim {TRIM}, "
          f"modulus {MODULUS}")
    for (_, instance, cell, _), power in zip(result["instances"], result["meters"]):
        print(f"# {instance} ({cell}) {power * 1e6:.4g} uW")
    for name, level in result["floating"].items():
        figure(f"{name}_v", level)
        if FLOATING_BAND * corner.vdd < level < (1 - FLOATING_BAND) * corner.vdd:
            print(f"# {name} sits between the rails, so the figures depend on where its charge was left")
    print(f"# settling run, reference held: {result['held_power'] * 1e6:.4g} uW, of which the oscillator "
          f"{result['held_oscillator'] * 1e6:.4g} uW")
    figure("power_uw", result["power"] * 1e6)
    for name in PART_ORDER:
        figure(f"{name}_uw", result["parts"][name] * 1e6)
    figure("vc1_drift_uv_per_us", result["vc1_drift"])
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--temp", type=float, help="by hand only: the temperature, in place of the corner's own")
    parser.add_argument("--vdd", type=float, help="by hand only: the supply, in place of the corner's own")
    args = parser.parse_args()
    if (args.temp is not None or args.vdd is not None) and not args.corner:
        parser.error("--temp and --vdd serve runs by hand only")
    if args.corner:
        tag = args.corner + ("" if args.temp is None else f"_t{args.temp:g}") + (
            "" if args.vdd is None else f"_v{args.vdd:g}")
        corner = corners.by_hand(args.corner, ROOT / "build" / "standby" / tag, temp=args.temp, vdd=args.vdd)
    else:
        corner = corners.from_environment()

    started = measure.children_cpu_seconds()
    try:
        return report(corner)
    finally:
        print(f"cpu_min = {(measure.children_cpu_seconds() - started) / 60:.4g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
