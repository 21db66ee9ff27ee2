"""The analog core in standby with its codes held: supply power at one corner, printed as 'name = number'."""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, loop, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 1 / 312.5e6
INVERTER = "nfin=3 l=20n"
EDGE = 20e-12
PARENTS = ("oscillator_core", "divider", "pll_core")

# Lock setting held on the pins: DAC code, band, trim and modulus
CODE, BAND, TRIM, MODULUS = 32, 7, 8, 12

# The run starts with uic from a set state, because no operating point of the whole core in standby converges:
# gmin stepping, source stepping and the transient fallback all fail, with or without a node set from a power-up
# run. The settling cycles cover the nodes that start away from their standby level.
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
    Returns the text and the meters of the last parent as (source path, instance path, cell), paths below it."""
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
                meters += [(f"{instance}.{source}", f"{instance}.{path}", leaf) for source, path, leaf in inside[cell]]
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
            meters.append((source, instance, cell))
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


def start_state(corner, lock, bias):
    """Initial voltages: the filter at the lock voltage, the bias block at its operating point, and the nodes that
    standby leaves on a slow leak at their standby level. The supplies get theirs too, because with uic ngspice
    takes a node without one as 0 V when it charges a capacitor to vdd."""
    vdd = corner.vdd
    state = {"vdda": vdd, "vdd_drive": vdd, "xcore.vctrl": lock, "xcore.vc1": lock}
    state |= {f"xcore.xbias.{node}": value for node, value in bias.items()}
    state |= {f"xcore.{node}": vdd for node in ("vref", "vlo", "vhi")}
    state |= {f"xcore.xoscillator.xvco.{node}": vdd for node in ("oc", "of", "mc", "mf", "vcas")}
    state["xcore.xoscillator.xvco.vb"] = vdd / 2
    return state


def standby_deck(corner, parents, vectors, state, stop):
    """pll_core with a 0 V meter in each leaf block's supply pin, and otherwise exactly as netlist/ has it."""
    vdd = corner.vdd
    train = (f"vreference ref_in 0 pulse({vdd} 0 {REFERENCE_PERIOD / 4:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})\n")
    initial = " ".join(f"v({node})={value:.6g}" for node, value in sorted(state.items()))
    return f"""* analog core in standby, code {CODE}, band {BAND}, trim {TRIM}, modulus {MODULUS}
{core(corner, parents, STEADY_SUPPLIES, train)}
.ic {initial}
.save {" ".join(vectors)}
.tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic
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


def check_settled(halves, tolerance=SETTLED, floor=SETTLED_FLOOR):
    """The means over the two halves of the window must agree within the tolerance, or within floor (W)."""
    early, late = halves
    if not (np.isfinite(early) and np.isfinite(late)):
        raise MeasureError("the power is not a number")
    if abs(late - early) > max(tolerance * max(abs(early), abs(late)), floor):
        raise MeasureError(f"{early * 1e6:.4g} uW then {late * 1e6:.4g} uW over the two halves of the window, "
                           "not settled")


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
    by_meter = [mean_power(time, waves[meter_vector(source)], vdd, window, sign=1) for source, _, _ in meters]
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
    return {"power": total, "meters": by_meter, "parts": parts(by_meter, [cell for _, _, cell in meters]),
            "window": window}


def drift(time, voltage, window):
    """Slope of a least-squares line through the voltage over the window (V/s)."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.sum(inside) < 3:
        raise MeasureError("too few samples for a drift")
    return float(np.polyfit(time[inside] - window[0], voltage[inside], 1)[0])


# Bench

def run(corner):
    folder = corner.folder / "standby"
    parents, meters = metered_parents(Path(corner.netlist).read_text(),
                                      {name: (ROOT / "netlist" / f"{name}.sp").read_text() for name in PARENTS})
    lock = CODE / 64 * corner.vdd

    bias = loop.bias_state(corner, folder)
    stop = (SETTLE_CYCLES + AVERAGE_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    vectors = RECORD + list(FLOATING.values()) + [meter_vector(source) for source, _, _ in meters]
    try:
        ngspice.run(standby_deck(corner, parents, vectors, start_state(corner, lock, bias), stop), folder, "standby")
    except SimulationError as error:
        line = ngspice.failure_line((folder / "standby.log").read_text(errors="replace"))
        raise SimulationError(f"{error} ({line})" if line else str(error)) from None
    waves = measure.read_table(folder / "standby.txt", ["time", *vectors])
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the standby run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")

    result = standby_figures(waves, meters, corner.vdd, REFERENCE_PERIOD, SETTLE_CYCLES * REFERENCE_PERIOD)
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
    for (_, instance, cell), power in zip(result["instances"], result["meters"]):
        print(f"# {instance} ({cell}) {power * 1e6:.4g} uW")
    for name, level in result["floating"].items():
        figure(f"{name}_v", level)
        if FLOATING_BAND * corner.vdd < level < (1 - FLOATING_BAND) * corner.vdd:
            print(f"# {name} sits between the rails, so the figures depend on where its charge was left")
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
