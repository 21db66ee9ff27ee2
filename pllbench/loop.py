"""The closed loop on transistors at one corner.

We first tune the oscillator on its own (the band that the search would keep at the preset voltage, then frequency
against control voltage on that band), preset the control voltage to the lock code through the DAC, and close the
loop with a 300 ps phase step. The figures are printed as 'name = number'.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corner as corners, measure, ngspice
from .measure import MeasureError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
WINDOW = (20 / 64, 44 / 64)
TUNING_POINTS = 7
PHASE_STEP = 300e-12
WAKE = 120e-9
SUPPLY_RAMP = 1e-9
RUN_AFTER_CLOSE = 1.0e-6
FINAL_CYCLES = 64
SETTLE_PPM = 100
SETTLE_CYCLES = 32
BUS_STEPS = 50
TRIM_CODE = 8
INVERTER = "nfin=3 l=20n"


def corner_by_hand(name, standins=()):
    """A corner made as signoff makes it. Blocks named in standins come from the behavioural stand-ins of
    benches/standins, which serve only to close the loop while the transistor blocks come in one at a time."""
    folder = ROOT / "build" / "loop" / (name + "".join(f"-{block}" for block in sorted(standins)))
    standin = ROOT / "benches" / "standins"
    cells = [standin / path.name if path.stem in standins else path for path in sorted((ROOT / "analog").glob("*.sp"))]
    cells += [standin / f"{block}.sp" for block in standins if block != "divider" and not (ROOT / "analog" / f"{block}.sp").exists()]
    return corners.by_hand(name, folder, cells=list(dict.fromkeys(cells)))


def preset_code(temp):
    """DAC code of the search's preset voltage, from the temperature register (four bands over 0 to 110 C)."""
    quarter = min(3, max(0, int(temp // 27.5)))
    return 29 + 2 * quarter


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def tie(level):
    return "vdd_tie" if level else "0"


# Oscillator tuning

def tuning_deck(corner, band, vctrl):
    ties = " ".join(tie(bit) for bit in bits(band, 4))
    return f"""* oscillator tuning, band {band}, vctrl {vctrl:.4f} V
{corner.includes()}vdda vdd 0 {{vdd}}
vtie vdd_tie 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.6f}
venable enable_in 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.22n 0)
Cw_en en 0 {{cwire}}
Nen_p en enable_in vdd vdd pmos_rvt {INVERTER}
Nen_n en enable_in 0 0 nmos_rvt {INVERTER}
xbias vdd 0 vdd_tie iref_pump ibias_vco ibias_amp bias
Nload_iref iref_pump iref_pump vdd vdd pmos_lvt nfin=4 l=40n
Nload_iamp ibias_amp ibias_amp vdd vdd pmos_lvt nfin=4 l=40n
xoscillator vdd 0 en vctrl ibias_vco {ties} 0 0 clk_out fin1 div_clk oscillator_core
.tran 1p 8n 0 2p
.meas tran first when v(clk_out)={{vdd/2}} rise=4
.meas tran last when v(clk_out)={{vdd/2}} rise=16
.end
"""


def oscillator_frequency(corner, band, vctrl, folder):
    """Frequency at one band and control voltage, or nan where the ring does not run."""
    name = f"tune_b{band:02d}_{vctrl * 1e3:.0f}mv"
    text = ngspice.run(tuning_deck(corner, band, vctrl), folder, name)
    try:
        first, last = ngspice.measured(text, "first", "last")
    except SimulationError:
        return math.nan
    return 12 / (last - first)


def choose_band(corner, folder):
    """The band that the search keeps: four binary steps at the preset voltage, then the nearer neighbour."""
    preset = preset_code(corner.temp) / 64 * corner.vdd
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = oscillator_frequency(corner, band, preset, folder)
        return seen[band]

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if not at(trial) > TARGET_HZ:
            band = trial
    candidates = [value for value in (band, band + 1) if value <= 15]
    usable = [value for value in candidates if math.isfinite(at(value))]
    if not usable:
        raise MeasureError(f"no band runs at the preset voltage {preset:.3f} V")
    return min(usable, key=lambda value: abs(at(value) - TARGET_HZ)), seen


def tuning_curve(corner, band, folder):
    controls = np.linspace(WINDOW[0], WINDOW[1], TUNING_POINTS) * corner.vdd
    frequencies = np.array([oscillator_frequency(corner, band, vctrl, folder) for vctrl in controls])
    return controls, frequencies


def lock_voltage(controls, frequencies, target):
    """Control voltage at which the curve meets the target, and the slope there."""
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
    they are already there, and the run starts from them rather than from a cold start."""
    text = ngspice.run(bias_deck(corner), folder, "bias_op")
    nodes = {name: float(value) for name, value in re.findall(r"(?m)^\s*xbias\.(\w+)\s+(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)}
    if not nodes:
        raise SimulationError("the bias operating point printed no node of the bias block")
    return nodes


# Closed loop

def loop_deck(corner, band, code, times, stop, reference_delay, record, bias):
    """The whole transistor deck. The stimulus stands for the sequencer, which is not in this deck."""
    vdd = corner.vdd
    low = lambda level: 0.0 if level else vdd
    ramp = 20e-12

    def control(name, edges):
        """PWL into a kit-sized inverter, so that the pin sees the level given at each time."""
        start = edges[0][1]
        points = [f"0 {low(start)}"]
        level = start
        for instant, new in edges[1:]:
            if new != level and instant < stop:
                points += [f"{instant:.6e} {low(level)}", f"{instant + ramp:.6e} {low(new)}"]
                level = new
        return (f"v{name}_in {name}_in 0 pwl({' '.join(points)})\n"
                f"N{name}_p {name} {name}_in vddd vddd pmos_rvt {INVERTER}\n"
                f"N{name}_n {name} {name}_in 0 0 nmos_rvt {INVERTER}\n"
                f"Cw_{name} {name} 0 {{cwire}}\n")

    program = "\n".join(f"N{bit}_p {bit} {bit}_n vddd vddd pmos_rvt {INVERTER}\n"
                        f"N{bit}_n {bit} {bit}_n 0 0 nmos_rvt {INVERTER}\n"
                        f"Cw_{bit} {bit} 0 {{cwire}}" for bit in ("p4", "p3", "p2", "p1", "p0"))
    codes = " ".join(tie(bit) for bit in bits(code, 6))
    bands = " ".join(tie(bit) for bit in bits(band, 4))
    trims = " ".join(tie(bit) for bit in bits(TRIM_CODE, 4))
    step = 1 / TARGET_HZ / BUS_STEPS
    pulse = f"pulse({vdd} 0 {reference_delay:.6e} {ramp:.3e} {ramp:.3e} {REFERENCE_PERIOD / 2 - ramp:.6e} {REFERENCE_PERIOD:.6e})"
    return f"""* fabric clock generator, closed loop at {corner.name}
{corner.includes()}
* supplies ramp up from zero, since the run starts from power-up rather than from an operating point
vdda vdda 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
vddd vddd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
vtie vdd_tie 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})

* reference through a kit-sized inverter
vreference ref_in 0 {pulse}
Nref_p ref ref_in vddd vddd pmos_rvt {INVERTER}
Nref_n ref ref_in 0 0 nmos_rvt {INVERTER}
Cw_ref ref 0 {{cwire}}

* sequencer outputs
{control("en", [(0, 1)])}
{control("preset", [(0, 1), (times["wake"], 0)])}
{control("en_vco", [(0, 0), (times["wake"], 1)])}
{control("en_pump", [(0, 0), (times["pump"], 1)])}

xcore vdda 0 ref en en_vco en_pump preset {codes} {bands} {trims} p4 p3 p2 p1 p0 clk_out div_clk up dn near_low near_high above pll_core
* logic inputs on the status outputs
cup up 0 0.5f
cdn dn 0 0.5f
cnear_low near_low 0 0.5f
cnear_high near_high 0 0.5f
cabove above 0 0.5f

* modulator in Icarus, its reset released before the oscillator starts
vreset reset_in 0 pwl(0 0 {times["reset"]:.6e} 0 {times["reset"] + ramp:.6e} {{vdd}})
abridge_in [div_clk reset_in] [div_clk_d reset_d] bridge_in
.model bridge_in adc_bridge in_low={{vdd*0.45}} in_high={{vdd*0.55}} rise_delay=5p fall_delay=5p
amodulator [reset_d div_clk_d] [p4_d p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["./modulator.vvp"] delay=20p
abridge_out [p4_d p3_d p2_d p1_d p0_d] [p4_n p3_n p2_n p1_n p0_n] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
{program}

.ic v(xcore.vctrl)=0 v(xcore.vc1)=0
.ic {" ".join(f"v(xcore.xbias.{name})={value:.6g}" for name, value in sorted(bias.items()))}
.save v(clk_out) v(ref) v(div_clk) v(xcore.vctrl) v(xcore.vc1) i(vdda) v(p4) v(p3) v(p2) v(p1) v(p0) v(en_pump)
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} v(clk_out) v(ref) v(div_clk) v(xcore.vctrl) v(xcore.vc1) i(vdda) v(p4) v(p3) v(p2) v(p1) v(p0) v(en_pump)
.endc
.end
"""


WAVES = ["time", "v(clk_out)", "v(ref)", "v(div_clk)", "v(xcore.vctrl)", "v(xcore.vc1)", "i(vdda)",
         "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "v(en_pump)"]


def build_modulator(folder):
    sources = [ROOT / "benches" / "cosim" / "modulator_cosim.sv", ROOT / "rtl" / "sigma_delta.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "modulator.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")


def modulator_faults(text):
    return [line.strip() for line in text.split("\n") if "outside" in line and ("ERROR" in line or "Error" in line)]


def run_loop(corner, band, code, times, stop, reference_delay, name, bias):
    deck = loop_deck(corner, band, code, times, stop, reference_delay, f"{name}.txt", bias)
    text = ngspice.run(deck, corner.folder, name)
    if faults := modulator_faults(text):
        raise SimulationError(f"modulator assertion: {faults[0]}")
    waves = measure.read_table(corner.folder / f"{name}.txt", WAVES)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


def moduli(waves, fb_edges, vdd, start):
    """The modulus on the program pins, sampled half way through each divider cycle after start."""
    instants = np.array([edge for edge in fb_edges[:-1] if edge > start]) + REFERENCE_PERIOD / 2
    instants = instants[instants < waves["time"][-1]]
    if instants.size == 0:
        raise MeasureError("no divider cycle after the loop closed")
    weights = {"v(p4)": 16, "v(p3)": 8, "v(p2)": 4, "v(p1)": 2, "v(p0)": 1}
    return sum(weight * (measure.sample_at(waves["time"], waves[name], instants) > vdd / 2)
               for name, weight in weights.items())


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--standin", default="", help="blocks to take from benches/standins, by hand only")
    parser.add_argument("--after-close", type=float, default=RUN_AFTER_CLOSE, help="run length after the loop closes, by hand only")
    args = parser.parse_args()
    standins = [block for block in args.standin.split(",") if block]
    if not args.corner and (standins or args.after_close != RUN_AFTER_CLOSE):
        parser.error("--standin and --after-close serve runs by hand only")
    corner = corner_by_hand(args.corner, standins) if args.corner else corners.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    tuning = corner.folder / "tuning"

    try:
        band, searched = choose_band(corner, tuning)
        controls, frequencies = tuning_curve(corner, band, tuning)
        vlock, kvco = lock_voltage(controls, frequencies, TARGET_HZ)
        code = int(round(vlock / corner.vdd * 64))
        figure("band", band)
        figure("kvco_ghz_per_v", kvco / 1e9)
        figure("vlock_v", vlock)
        figure("dac_code", code)
        figure("band_low_ghz", np.nanmin(frequencies) / 1e9)
        figure("band_high_ghz", np.nanmax(frequencies) / 1e9)

        build_modulator(corner.folder)
        bias = bias_state(corner, corner.folder)
        times = {"reset": WAKE - 2e-9, "wake": WAKE}

        # Short run with the pump off, for the divider's first edges and the reference inverter's delay
        times["pump"] = 10.0
        probe_stop = WAKE + 3 * REFERENCE_PERIOD + 2e-9
        probe = run_loop(corner, band, code, times, probe_stop, 0.5e-9, "probe", bias)
        fb = measure.crossings(probe["time"], probe["v(div_clk)"], corner.vdd / 2)
        fb = fb[fb > WAKE]
        reference = measure.crossings(probe["time"], probe["v(ref)"], corner.vdd / 2)
        if fb.size < 2 or reference.size < 1:
            raise MeasureError("the divider gave fewer than two edges after wake")
        inverter_delay = reference[0] - (0.5e-9 + 10e-12)
        close = fb[1] - PHASE_STEP
        times["pump"] = fb[0] + 0.25 * (close - fb[0])
        delay = (close - inverter_delay - 10e-12) % REFERENCE_PERIOD
        stop = close + args.after_close

        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        waves = run_loop(corner, band, code, times, stop, delay, "loop", bias)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        time = waves["time"]
        vco = measure.crossings(time, waves["v(clk_out)"], corner.vdd / 2)
        fb = measure.crossings(time, waves["v(div_clk)"], corner.vdd / 2)
        reference = measure.crossings(time, waves["v(ref)"], corner.vdd / 2)
        closing = reference[reference > times["pump"]][0]
        first_fb = fb[fb > times["pump"]][0]
        end = time[-1]
        final = end - FINAL_CYCLES * REFERENCE_PERIOD

        preset = max(measure.preset_time(time[time <= WAKE], waves[node][time <= WAKE], code / 64 * corner.vdd,
                                         corner.vdd / 128, 0) for node in ("v(xcore.vctrl)", "v(xcore.vc1)"))
        seen = moduli(waves, fb, corner.vdd, closing)

        figure("phase_step_ps", (first_fb - closing) * 1e12)
        figure("preset_ns", preset * 1e9)
        figure("settle_ns", measure.settle_time(vco, closing, TARGET_HZ, SETTLE_PPM, SETTLE_CYCLES * REFERENCE_PERIOD) * 1e9)
        figure("freq_error_ppm", measure.ppm(measure.frequency(vco, final, end), TARGET_HZ))
        figure("power_mw", -measure.average(time, waves["i(vdda)"], final, end) * corner.vdd * 1e3)
        figure("modulus_min", seen.min())
        figure("modulus_max", seen.max())
        figure("stop_ns", end * 1e9)
        figure("cpu_s", cpu)
        np.savez_compressed(corner.folder / "lock.npz", time=time[::4], vctrl=waves["v(xcore.vctrl)"][::4],
                            vc1=waves["v(xcore.vc1)"][::4], edges=vco, closing=closing, wake=WAKE, target=TARGET_HZ)
    except (MeasureError, SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
