# Fabric clock generator

A spread-spectrum fractional-N PLL that makes the 3.75 GHz fabric clock of a network-switch die from a 312.5 MHz
reference. It spreads the output 0.5% down in a triangle of 8192 reference cycles, calibrates itself at power-up,
and keeps its codes in standby so that a tile relocks fast. It is built on ASAP7 at 0.7 V, pre-layout, with every
analog block a hand-written transistor subcircuit for ngspice and the logic in synthesisable SystemVerilog.

The loop is a tristate detector and a current-steering charge pump with a dump buffer, a passive second-order
filter, and a three-stage current-starved ring with a linear control path and a 4-bit band bank. A TSPC 2/3 cell
and three static 2/3 cells with range extension divide by 6 to 31; a 24-bit third-order delta-sigma modulator on
the divider clock gives 8 to 16 around 12. The band is chosen at a preset control voltage taken from the
temperature register, so that the codes keep their headroom as the die heats. This is the temperature-aware
calibration of the CSU (Low-Jitter 0.1-to-5.8 GHz Clock Synthesizer for Area-Efficient Per-Port Integration,
Section 2).

```
 ref_clk ──►┌─────┐ up, dn ┌──────────────┐ vctrl ┌──────────────────┐ ring ┌────────┐ clk_out
            │ PFD │───────►│ charge pump, │──┬───►│ VCO, 3 stages,   │─────►│ buffer │────────►
       ┌───►│     │        │ dump buffer  │  │    │ 4-bit band bank  │      └───┬────┘
       │    └─────┘        └──────▲───────┘  R1   └───────▲──────────┘          │
       │                          │ iref     ├─vc1─C1     │ ibias               │
       │                   ┌──────┴─────┐    │      ┌─────┴──────┐              │
       │                   │ bias, V/I  │  6-bit DAC (preset, vlo, vhi, vref)   │
       │                   └────────────┘  window comparator on vctrl           │
       │   ┌─────────┐   ┌──────────────────────────────────────────┐           │
       └───┤ retimer │◄──┤ TSPC 2/3, three static 2/3, extension    │◄──────────┘
  div_clk  └─────────┘   └───────────────────▲──────────────────────┘
                │                            │ modulus p4..p0
                ▼                            │
        ┌─────────────────────────────────────────────────────────┐
        │ pll_logic: registers, sequencer, counter, lock detector, │
        │ standby controller, spread profile, modulator            │
        └─────────────────────────────────────────────────────────┘
```

## Results

Each figure names the run that made it and says what it comes from: the schematic (every block as transistors,
the wire loads as `{cwire}`, no layout), the real-number model fitted to the schematic, the linear model, or an
estimate. The rows are the specification's; `signoff/pending` lists every row not met yet. The corners are tt at
25 C and 0.7 V, ss at 110 C, 0.665 V and passives 1.2 times nominal, ff at 0 C, 0.735 V and passives 0.8 times
nominal; the oscillator rows run at 0 and 110 C at every corner.

Rows of the specification, from the CI run on a clean clone of commit 5b44822 (`.ci/run` with an empty HOME,
pinned to two cores with `taskset -c 0,1`, whole `signoff run`, 6043 s; its last line SIGNOFF OPEN, every open
row being in `signoff/pending`):

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| `range_low`, worst of 0 and 110 C (GHz) | at most 3.2 | 2.857 | 2.752 | 3.004 | `oscillator`, schematic |
| `range_high`, worst of 0 and 110 C (GHz) | at least 4.4 | 6.117 | 5.606 | 6.784 | `oscillator`, schematic |
| `band_overlap`, least (%) | at least 3 | 16.21 | 16.00 | 16.11 | `oscillator`, schematic |
| `range_low_crossing`, passives 0.8, worst of 0 and 110 C (GHz) | at most 3.2 | | 4.111, missed | | `oscillator`, schematic, pending |
| `range_high_crossing`, passives 1.2, worst of 0 and 110 C (GHz) | at least 4.4 | | | 4.512 | `oscillator`, schematic |
| `bandwidth_low` (MHz) | at least 3 | 3.92 | 4.05 | 4.32 | `blocks`, linear model fitted to the schematic |
| `bandwidth_high` (MHz) | at most 5 | 4.41 | 4.85 | 4.68 | `blocks`, linear model |
| `phase_margin` (deg) | at least 50 | 64.5 | 67.5 | 59.0 | `blocks`, linear model |
| `bandwidth_low_mismatch`, `bandwidth_high_mismatch`, `phase_margin_mismatch` | | not built | | | pending, the matched pump and the new trim |
| `cold_start` (us) | at most 5 | 3.84 | 3.81 | 3.75 | `blocks`, real-number model with the RTL |
| `relock` (us) | at most 1 | 0.642 | 0.770 | 0.695 | `blocks`, real-number model with the RTL |
| `relock_with_search` (us) | at most 5 | 4.37 | 4.41 | 4.31 | `blocks`, real-number model with the RTL |
| `spread_depth_low`, `spread_depth_high` (%) | 0.45 to 0.55 | 0.4996 | 0.4997 | 0.4991 | `blocks`, real-number model with the RTL |
| `spread_tracking` (%) | at most 0.05 | 0.0023 | 0.0024 | 0.0018 | `blocks`, real-number model with the RTL |
| `jitter`, at ss (ps rms) | at most 15 | | 12.36 | | `blocks`, estimate from the schematic's impulse sensitivity and `.noise` |
| `jitter_low_bandwidth`, at ss | at most 15 | | not built | | pending, the oscillator's quieter control path |
| `reference_spur` (dBc) | at most -32 | -71.7 | -70.8 | -67.5 | `blocks`, detector, pump and filter on transistors with the measured gain |
| `lock_typical`, `lock` (ppm) | at most 20 | 4.72 | 2.82 | 3.62 | `loop` settling run, schematic with a behavioural oscillator and divider |
| `lock_transistor_count` (cycles) | 0 | 0 of 30 | 0 of 30 | 0 of 30 | `loop` transistor runs, schematic |
| `lock_transistor_correction` | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| `analog_power` (mW) | at most 28, tt | 3.30 | 2.64 | 4.35 | `loop` transistor run with no step, schematic |
| `model_agreement` (%) | at most 20 | 3.0 | 7.6 | 2.8 | `loop`, real-number model against the transistor runs |
| `model_agreement_settling` (%) | at most 20 | 1.7 | 2.1 | 0.8 | `loop`, real-number model against the settling run |
| `logic_bench`, `logic_reset` | 0, 0 | 0, 0 | | | `logic`, Icarus (no corner) |
| `logic_setup_slack`, `logic_hold_slack`, `logic_routing` | | not built | | | pending, the flow |

Stretch rows, which gate nothing, from the same run:

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| `standby_power` at 0 / 110 C (uW) | at most 100 | 31.4 / 36.0 | 23.7 / 26.5 | 43.2 / 50.6 | `standby`, schematic |
| `static_phase_error`, worst of 20 seeds (ps) | at most 30 | 55.9 | 53.4 | 48.6 | `mismatch`, schematic, missed |
| `range_low_double_wire` (GHz) | | 2.808 | 2.623 | 2.971 | `oscillator`, schematic, 0.3 fF a net |
| `range_high_double_wire` (GHz) | | 6.218 | 5.521 | 6.889 | `oscillator`, schematic, 0.3 fF a net |
| `phase_margin_double_wire` (deg) | | 64.6 | 67.4 | 59.0 | `blocks`, linear model, 0.3 fF a net |
| `static_phase_error_double_wire` (ps) | | 78.6 | 74.4 | 66.8 | `mismatch`, schematic, 0.3 fF a net |

The wire-load report (`doc/wire_loads.md`, written by `tools/wire_loads.py` from this run) gives each figure at
both loads and its move. `logic_area` waits for the flow.

The closed loop, `loop` bench in the same CI run (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band kept by the search, oscillator gain at the lock voltage (GHz/V) | 5, 2.94 | 5, 2.73 | 3, 2.80 |
| Trim chosen by the logic's rule from the band's counts | 7 | 8 | 7 |
| Lock voltage, DAC code preset | 0.2914 V, 27 | 0.3821 V, 37 | 0.3324 V, 29 |
| Preset of vctrl and vc1 to within 1/128 VDD (ns) | 48.2 | 79.2 | 31.5 |
| Settling to 100 ppm after the close with the 300 ps step (ns) | 504 | 461 | 373 |
| Moduli of the modulator in the settling run | 9 to 15 | 9 to 15 | 9 to 15 |
| Ring in `pll_core` at the lock voltage against 3.75 GHz (ppm) | +1343 | +1380 | +702 |
| vctrl moved by -100 / +100 ps over ten cycles (uV) | -1765 / +1763 | -1927 / +1915 | -1843 / +1837 |
| Phase error taken off in ten cycles, -100 / +100 ps, transistors (ps) | -45.7 / +45.4 | -38.9 / +39.3 | -49.8 / +49.4 |
| The same from the model (ps) | -45.2 / +45.2 | -42.0 / +42.0 | -50.8 / +50.7 |
| Reset overlap of the detector in the model (ps) | 27.3 | 36.8 | 21.8 |
| Step cap the settling run finished at (ps) | 5.33 | 5.33 | 32 |
| CPU time: settling run, transistor runs, whole bench (s) | 1089, 1121, 2363 | 1067, 836, 2058 | 600, 1320, 2036 |

![Lock transient of the settling run at tt](doc/plots/lock_tt.png)

The lock transient is drawn by `pllbench/plot_lock.py` from the settling run at tt of the same CI run: vctrl and
vc1 from the DAC preset through the close with the 300 ps step, and the frequency error over a sliding 100 ns fit.

Oscillator, `oscillator` bench in the same CI run (schematic, `oscillator_core`, 16 bands at codes 20, 24, 40
and 44, the worse of the runs at 0 and 110 C):

| Figure | tt | ss | ff |
|---|---|---|---|
| Gain spread against the slope that the trim reads, worst band (%) | 1.19 | 1.41 | 1.66 |
| Least fine range over the window (%) | 20.6 | 19.9 | 21.0 |
| Largest band step (%) | 4.71 | 4.49 | 4.95 |
| Drift from 0 to 110 C at the kept band and lock voltage, the larger of the two runs (%) | 2.63 | 3.90 | 1.33 |
| Ring in `pll_core` against `oscillator_core` at the same control voltage, the larger of the two runs (%) | -0.005 | -0.005 | -0.004 |

![Tuning curves of every band at tt, ss and ff](doc/plots/tuning_curves.png)

The tuning curves are drawn by `pllbench/plot_tuning.py` from the grids that the `blocks` bench measured at each
corner's own temperature in the same CI run.

### Noise, spur, matching and standby

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. At ss the `blocks` bench measures the ring's impulse sensitivity from fifty 5 aC charge kicks in one
transient of `oscillator_core` at the kept band and lock voltage. Each ring device's drain-current noise comes from
`.noise` with the device frozen at 16 phases of the cycle, and the two are combined in the cyclostationary
treatment of Hajimiri and Lee, with the flicker upconversion through the sensitivity's mean. The control path,
the bias and the vdd/2 reference are read by `.noise` as frequency noise through the measured gain, the pump and R1
at the filter node in lock (the pump's share scaled by the reset-overlap duty), and the modulator's noise comes
from its own sequence with the bench seeds. Each source passes through the linear loop (1 - H for the oscillator,
N H for the pump and modulator) and is integrated from 10 kHz to 156 MHz. The divider's and retimer's own noise
and the reference clock's jitter are not in the estimate. At ss, from the same CI run (schematic, estimate):

| Source | Ring switches and tails | Control path | Bias | vdd/2 divider | Pump | R1 | Modulator | Total |
|---|---|---|---|---|---|---|---|---|
| Jitter (ps rms) | 7.52 | 7.76 | 5.24 | 2.21 | 1.34 | 0.75 | 1.15 | 12.36 |

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The phase-noise plot was drawn by `python3 -m pllbench.jitter --corner ss --parameters FILE --plot PNG` on the
parameter file that the `blocks` bench wrote at ss in the CI run of commit 6c6fc4c, whose circuits are the same,
and it reads 12.35 ps. As first drawn, with an eighth of the ring's present current, the estimate was 35.6 ps
(design note on the ring and control path noise).

The reference spur comes from the detector, pump, filter and bias on transistors in lock at the kept band, with
every load on vctrl of `pll_core` (the window comparator clocked by the reference, the DAC's preset switches off,
the oscillator's control input), the modulus fixed at 12 and the feedback edge at the offset of zero net charge.
The ripple on vctrl at the reference frequency was 55.4, 66.4 and 94.8 uV at tt, ss and ff, and most
of it is the window comparator's kickback at the reference edges, not the pump (design note on the comparator's
kickback).

The `mismatch` bench (schematic, 20 seeds, 10 mV sigma on every transistor of the detector and pump, trim code 8;
the bandwidth from the linear model with the filter read from the cell netlist and the kept band's gain between
codes 24 and 40 from the bench's own oscillator runs):

| Figure | tt | ss | ff |
|---|---|---|---|
| Static phase error, no mismatch (ps) | -4.59 | -5.37 | -4.81 |
| Static phase error, worst seed (ps) | 55.9 | 53.4 | 48.6 |
| Up and down current spread, one sigma (%) | 51, 45 | 41, 36 | 54, 47 |
| Kept band, its gain (GHz/V) | 5, 2.945 | 5, 2.731 | 3, 2.803 |
| Bandwidth over the seeds at the kept band, trim 8 (MHz) | 1.68 to 10.17 | 1.71 to 8.16 | 1.85 to 10.64 |

The pump's copying devices run near weak inversion, where a 10 mV offset moves a current by about 20%, so up and
down spread by about 40% and their mismatch flows through the reset overlap (design note on the static phase error
under mismatch). The same spread would take the bandwidth out of its rows, because the trim reads only the
oscillator's gain; both stay listed in `signoff/pending`.

The `standby` bench (schematic, `pll_core` in standby with the codes held and the reference running):

| Share (uW), 0 / 110 C | tt | ss | ff |
|---|---|---|---|
| Whole core | 31.4 / 36.0 | 23.7 / 26.5 | 43.2 / 50.6 |
| Oscillator (its two resistor strings stay on) | 29.0 / 31.6 | 21.8 / 23.2 | 40.0 / 44.5 |
| Bias trickle | 1.75 / 2.47 | 1.35 / 1.91 | 2.37 / 3.32 |
| DAC, comparator and the rest | 0.65 / 1.96 | 0.49 / 1.35 | 0.87 / 2.79 |

### Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow
(`make crossings`, schematic; the document on the crossings, generated by `tools/crossings.py`, gives every figure
and command). Every block works at every crossing except the oscillator at ss with the passives at 0.8 times
nominal, where the resistor spread lifts band 0 to 3.967 GHz at 110 C and 4.111 GHz at 0 C and no band reaches
3.75 GHz inside the window. That crossing is now the row `range_low_crossing` of the `oscillator` bench, missed
and pending, and the one of fast devices with the passives at 1.2 is `range_high_crossing`, met. The DAC's vlo
moves by 0.229 mV over the codes at the first crossing, against the blocks bench's 0.209 mV, which stays listed in
`signoff/pending`.

The whole transistor loop of 1.2 us from the preset, every block as transistors with the modulator in d_cosim
(`make loop-transistors CORNER=tt`, outside CI, schematic), was run once at tt on the circuits of commit 0e3ead8,
before the oscillator was scaled and the detector's reset redrawn: band 7, DAC code 28, preset in 48.2 ns, a first
phase error of 309 ps after the close, within 100 ppm 693 ns after the close, and 1.82 ppm over the last 64
reference cycles, with 0 of 374 divider cycles miscounted (moduli 9 to 15) and 1.51 mW. It reached its stop time,
1325.5 ns, in 11,785 s of CPU time. It has not been run on the present circuits.

## Blocks

Each leaf block is one subcircuit in `analog/`, written by hand with the reason for each size beside the device.
Every local net carries `{cwire}`, every resistor `{R*rspread}` and every capacitor `{C*cspread}`.

| Block | Ports | Design |
|---|---|---|
| `pfd` | vdd vss ref fb up upb dn dnb | two true single-phase flops with weak keepers, and a full-swing NOR reset followed by two inverters, so that the reset reaches the rail and lasts until the slower flop has cleared (27, 37 and 22 ps of reset overlap at tt, ss and ff, `model_overlap_ps` of the `loop` bench in the CI run of b2426e0) |
| `charge_pump` | vdd vss en up upb dn dnb trim3..trim0 iref iamp vctrl | steered source and sink, a dump buffer that holds the dump node at vctrl while either side is steered, a replica loop that matches up and down, and a 4-bit geometric trim of 10% steps from 12 to 50 uA. `iamp` is left unconnected inside |
| `loop_filter` | vctrl vc1 vss | R1 3.3 kohm, C1 50 pF, C2 2 pF |
| `vdac` | vdd vss en code5..code0 preset vctrl vc1 vref vlo vhi | R-2R ladder, ratiometric to VDD, with preset switches to vctrl and vc1 and a separate string for vlo and vhi |
| `window_comparator` | vdd vss clk en vctrl vlo vhi vref near_low near_high above | three sense latches on the reference edge, each followed by a set-reset latch |
| `bias` | vdd vss en iref_pump ibias_vco ibias_amp | beta multiplier with start-up and a settling window, always on as the standby trickle, and a V/I amplifier that forces VDD/4 for the pump reference. `ibias_amp` is no longer loaded |
| `vco` | vdd vss en vctrl ibias band3..band0 ring | three current-starved stages whose reference current is the sum of a copy of vctrl and a copy of VDD/2 across resistors of one kind, so that the gain is linear in vctrl and the fine range is the same fraction in every band. The ring and its control path run at eight times the current that the frequency alone needs, for the jitter |
| `vco_buffer` | vdd vss in out div | inverter chain, `out` drives the 20 fF clock pin and `div` the divider and retimer |
| `div23_tspc` | vdd vss clk en p modin modout out | first 2/3 cell, true single-phase clocked, its output held high while the ring is held (en low) |
| `div23_cell` | vdd vss clk p ext modin modout out | static 2/3 cell with the range extension gate |
| `div_cell_run` | vdd vss clk p ext run modin modout out | static 2/3 cell that the range extension can hold out of the chain |
| `div_extend` | vdd vss clk mod p4 p3 run2 run3 | latches the extension bits at the end of each divider cycle |
| `retimer` | vdd vss clk en d q | flop that retimes the divider output on the oscillator clock, its inner node held low while the ring is held, so that div_clk stays low in standby |

The parents in `netlist/` hold only instances and wires: `divider` (the three static cells and the extension
latch), `oscillator_core` (everything that loads the ring: the oscillator, its buffer, the first divider cell, the
retimer and the 20 fF pin), and `pll_core` (the whole analog core).

## Logic

`rtl/` holds the logic, one module a file: the register block, the start-up sequencer, the frequency counter, the
lock detector, the standby controller, the spread profile, the modulator (`sigma_delta`, a 24-bit third-order
single loop with error feedback of (1 - z^-1)^3 and a floor quantiser, output -3 to +4 added to the integer part,
with its range assertions), the control-word crossing to div_clk and the synchronisers. `pll_logic` is the top.
The document on the logic has its ports, the sequences of a cold start, the close, lock, the spread, standby and
wake, the comparator offset walk, the crossings and the results of its bench.

A calibration turns the bias on, presets the control voltage from the temperature register, searches the band in
four binary steps at a ratio of 12 over 64 cycles, trims the pump from two counts at a ratio of 8 over 256 cycles
at codes 24 and 40, presets the interpolated code, reads the comparator's offset against it, and closes the loop
with the divider restarted on a reference edge. Standby from lock stores the control code found by a six-step
search less that offset; a wake presets the stored code plus the drift coefficient times the temperature change.
A near-rail flag reruns the calibration, and a flag straight after a rerun sets cal_fail.

Registers (32 bits, written on the rising edge of ref_clk, read one cycle after the address):

| Address | Name | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | enable, which starts a calibration, and 0 powers everything down | 0 | RW |
| | | 1 | spread enable | 0 | RW |
| | | 2 | LSB dither of the modulator | 0 | RW |
| | | 3 | start: a whole calibration from the bias on, clears cal_fail | 0 | W, reads 0 |
| 0x01 | RATIO | 28:24 | ratio, integer part | 12 | RW |
| | | 23:0 | ratio, fraction | 0 | RW |
| 0x02 | TEMPERATURE | 7:0 | die temperature, whole degrees C | 25 | RW |
| 0x03 | DRIFT | 7:0 | drift coefficient, signed, LSB 1/256 DAC code per degree C | 0 | RW |
| 0x04 | SEED1 | 23:0 | modulator error seed 1 | 0 | RW |
| 0x05 | SEED2 | 23:0 | modulator error seed 2 | 0 | RW |
| 0x06 | SEED3 | 23:0 | modulator error seed 3 | 0 | RW |
| 0x07 | TRIM_TARGET | 7:0 | count difference that trim 8 stands for | 47 | RW |
| 0x08 | STATUS | 0 | lock | 0 | RO |
| | | 1 | cal_fail | 0 | RO |
| | | 2 | cal_valid: a code was stored in lock and the band and trim are still the ones it was stored with | 0 | RO |
| | | 3 | rerun: the running calibration is a rerun, cleared by lock | 0 | RO |
| | | 7:4 | band | 8 | RO |
| | | 11:8 | trim | 8 | RO |
| | | 17:12 | stored control code | 32 | RO |
| | | 23:18 | DAC code on the pins | 32 | RO |
| | | 28:24 | sequencer state (table below) | 0 | RO |
| 0x09 | TRIM_COUNTS | 11:0 | divider edges at code 24 | 0 | RO |
| | | 23:12 | divider edges at code 40 | 0 | RO |
| 0x0a | STANDBY | 7:0 | temperature stored with the code | 0 | RO |
| | | 13:8 | wake code | 32 | RO |
| | | 14 | wake code inside the window (20 to 44) | 0 | RO |
| | | 18:16 | comparator offset read by the last calibration, signed, in DAC codes | 0 | RO |
| | | 19 | the offset walk reached its end (three codes), so the offset may be larger | 0 | RO |

## Models

`model/` holds the real-number model of the analog core in SystemVerilog, with the core's pins, so that
`pll_logic` runs around it exactly as it runs around the transistors. `pllbench/linear.py` is the linear model
(numpy, scipy, control) for the bandwidth and the phase margin. The document on the model gives its equations, its
parameters and where each comes from, and its figures at each corner.

## Benches

The benches are plain ngspice decks written by `pllbench/`, run by `signoff` through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` at each corner. They share no results and keep no cache: each bench simulates what its own rows
read, in its own run folder, and prints the CPU minutes of its simulations as `cpu_min`.

| Bench | What it runs | Rows |
|---|---|---|
| `oscillator` | `oscillator_core`: 16 bands at codes 20, 24, 40 and 44 at both temperatures, the band search, drift, and `pll_core` once at the lock voltage. Where the passives or the wire load are not the corner's own (the crossings, the doubled wire) it simulates codes 20 and 44 alone and prints the range and `target_bands`, the number of bands that hold 3.75 GHz | `range_low`, `range_high`, `band_overlap`, `range_low_crossing`, `range_high_crossing`, `range_*_double_wire` |
| `blocks` | the filter, DAC, comparator, bias, detector and pump decks and its own oscillator grid (16 bands at codes 20, 24, 32, 40 and 44, the points that the linear model and the trim read), fitted into the model's parameters; the real-number model with the RTL for the cold start, relocks and spread; the linear model over every band at both window thresholds and the centre; the reference spur from the detector, pump, filter and every load on vctrl in lock; at ss the jitter estimate. At a wire load other than the corner's own it stops after the linear model | `bandwidth_*`, `phase_margin`, `cold_start`, `relock`, `relock_with_search`, `spread_*`, `reference_spur`, `jitter` |
| `loop` | the trim that the logic's rule gives the kept band's counts, used in every run; the settling run (`d_osc` with the kept band's tuning curve scaled through the point measured in the core, and the divider in SystemVerilog beside the modulator, every other block transistors, 1.2 us from the DAC code nearest the lock voltage with a 300 ps step), then two runs of the whole transistor core started in lock with steps of -100 and +100 ps, half of whose difference is the response to one step; the model from the transistor runs' state over ten cycles, judged on the same half difference and from the settling run's state over the first microsecond after the close | `lock_typical`, `lock`, `lock_transistor_count`, `lock_transistor_correction`, `analog_power`, `model_agreement`, `model_agreement_settling` |
| `mismatch` | the kept band's gain between codes 24 and 40 from its own oscillator runs, the filter from the cell netlist, and the detector and pump characteristic deck at trim 8 over seeds 1 to 20, every transistor of `pfd` and `charge_pump` given a `delvtrand` of sigma 10 mV, and the zero of the net pump charge a cycle | `static_phase_error`, `static_phase_error_double_wire` |
| `standby` | `pll_core` in standby (en, en_vco, en_pump and preset low, the codes held on the pins, the reference running), the supply power over whole reference cycles and each block's share | `standby_power` |
| `logic` | the logic's self-checking bench around the model and the reset test, in Icarus | `logic_bench`, `logic_reset` |
| `flow` | `flow/run.sh`: `pll_logic` through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`), then OpenSTA on the routed netlist with its extracted parasitics at the slow and at the fast Liberty corner, each alone, with the 5% derate of the constraints, the router's, antenna and electrical violations, and the area of the final layout read by `flow/area.py` (klayout.db). A design that global routing leaves with negative slack is not routed further, and the bench prints the global router's slack | `logic_setup_slack`, `logic_hold_slack`, `logic_routing`, `logic_area` |

The block decks in `benches/blocks/` run by hand (`make block-divider CORNER=ss`) and are not part of CI.

## Running it

`make` runs the settling run of the closed loop at the typical corner (`make CORNER=ss` for another corner) and
draws the lock transient, `doc/plots/lock_tt.png`. `make loop-transistors CORNER=tt` runs the whole transistor loop
of 1.2 us from the preset, outside CI (about four CPU hours). `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges, outside CI, and writes the document on the crossings.
`make report RUN="..."` draws the tuning curves and writes the wire-load report from the last whole signoff run.
`make flow` takes the logic through the stock flow into `build/flow`, and `make flow-plot` draws the routed logic,
`doc/plots/routed_logic.png`, from that run. The flow's `make lvs` fails as installed, so the flow is judged by its
router, antenna and timing reports and the layout is not compared with the netlist.
`make test` runs the unit tests and then
`signoff run` on each configuration in `signoff/`, whole; it is the README's test command, and `.ci/run` installs
what it needs and calls it.

The project needs ngspice (45, with d_cosim and Icarus), Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, the klayout module in `$PYTHON_EXE`, Python
3.11 or later with the packages pinned in `requirements.txt` (numpy, scipy, control, matplotlib and pytest), and
the `signoff` command, which is the project's sign-off. `make` and `make test` install the pinned packages with
`python3 -m pip install -r requirements.txt` the first time, and again when that file or `PYTHON` changes. In a
virtual environment, activate it before `make test`, because `signoff` runs the benches with the `python3` on the
path. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs from the same
file and exits non-zero whenever a stage fails. On a clean clone of commit 0bf4ba8 with a new virtual environment that held
no package (`make PYTHON=venv/bin/python3`), `make` installed the pinned packages, ran the settling run at tt
(4.72 ppm over the last 64 cycles, the CI run's figure, 20.5 CPU minutes) and drew the lock transient.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | one leaf block a file, transistors, R and C |
| `netlist/` | the parents `divider`, `oscillator_core` and `pll_core` |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's stock-flow configuration, constraints, sign-off timing script, area and plot scripts |
| `model/` | the real-number model of the analog core and its benches |
| `pllbench/` | the benches `oscillator`, `blocks`, `loop`, `mismatch`, `standby` and `logic`, the spur and jitter estimates, their measurements, the linear model and the plots |
| `tools/` | the header writer for decks run by hand, the crossings runs and the wire-load report |
| `benches/` | block decks, the d_cosim wrappers and the logic's benches |
| `tests/` | known-answer tests, the model's parameter files and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the documents on the logic and the model, the wire-load report and the crossings (both generated), design notes and plots |
