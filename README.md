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
the wire loads as `{cwire}`, no layout), the real-number model fitted to the schematic, or the linear model. The
rows are the specification's; `signoff/pending` lists every row not met yet. The corners are tt at 25 C and 0.7 V,
ss at 110 C, 0.665 V and passives 1.2 times nominal, ff at 0 C, 0.735 V and passives 0.8 times nominal; the
oscillator rows run at 0 and 110 C at every corner.

Rows of the specification, from the CI run on a clean clone of commit 0e3ead8 (`.ci/run`, whole `signoff run`,
2305 s on 8 cores with one by-hand simulation running beside it; its last line SIGNOFF OPEN):

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| `range_low`, worst of 0 and 110 C (GHz) | at most 3.2 | 2.625 | 2.523 | 2.780 | `oscillator`, schematic |
| `range_high`, worst of 0 and 110 C (GHz) | at least 4.4 | 5.565 | 5.072 | 6.217 | `oscillator`, schematic |
| `band_overlap`, least (%) | at least 3 | 15.57 | 15.31 | 15.50 | `oscillator`, schematic |
| `bandwidth_low` (MHz) | at least 3 | 3.84 | 3.91 | 4.25 | `blocks`, linear model fitted to the schematic |
| `bandwidth_high` (MHz) | at most 5 | 4.39 | 4.68 | 4.82 | `blocks`, linear model |
| `phase_margin` (deg) | at least 50 | 64.3 | 67.4 | 58.7 | `blocks`, linear model |
| `cold_start` (us) | at most 5 | 3.80 | 3.79 | 3.75 | `blocks`, real-number model with the RTL |
| `relock` (us) | at most 1 | 0.637 | 0.777 | 0.653 | `blocks`, real-number model with the RTL |
| `relock_with_search` (us) | at most 5 | 4.25 | 4.35 | 4.34 | `blocks`, real-number model with the RTL |
| `spread_depth_low`, `spread_depth_high` (%) | 0.45 to 0.55 | 0.4996 | 0.4997 | 0.4992 | `blocks`, real-number model with the RTL |
| `spread_tracking` (%) | at most 0.05 | 0.0023 | 0.0024 | 0.0019 | `blocks`, real-number model with the RTL |
| `lock_typical`, `lock` (ppm) | at most 20 | 0.05 | 1.04 | 2.65 | `loop` settling run, schematic with a behavioural oscillator and divider |
| `lock_transistor_count` (cycles) | 0 | 0 of 30 | 0 of 30 | 0 of 30 | `loop` transistor runs, schematic |
| `lock_transistor_correction` | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| `analog_power` (mW) | at most 28, tt | 1.51 | 1.22 | 2.62 | `loop` transistor run with no step, schematic |
| `model_agreement` (%) | at most 20 | 4.7 | 11.3 | 3.5 | `loop`, real-number model against the transistor runs |
| `logic_bench`, `logic_reset` | 0, 0 | 0, 0 | | | `logic`, Icarus (no corner) |
| `jitter`, `reference_spur` | at most 15 ps at ss, at most -32 dBc | not built | | | pending |
| `logic_setup_slack`, `logic_hold_slack`, `logic_routing` | | not built | | | pending, the flow |

Stretch rows: `range_low_double_wire` 2.43, 2.24 and 2.61 GHz and `range_high_double_wire` 5.34, 4.69 and 5.99 GHz
at tt, ss and ff (`oscillator`, schematic, every local net at 0.3 fF); `phase_margin_double_wire` 64.4, 67.4 and
58.8 deg (`blocks`, linear model). `standby_power`, `static_phase_error`, `static_phase_error_double_wire` and
`logic_area` wait for their benches.

The closed loop, `loop` bench in the same CI run (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band kept by the search, oscillator gain at the lock voltage (GHz/V) | 7, 2.96 | 8, 2.84 | 5, 2.87 |
| Lock voltage, DAC code preset | 0.3044 V, 28 | 0.3516 V, 34 | 0.3281 V, 29 |
| Preset of vctrl and vc1 to within 1/128 VDD (ns) | 48.8 | 77.0 | 31.5 |
| Settling to 100 ppm after the close with the 300 ps step (ns) | 423 | 377 | 407 |
| Moduli of the modulator in the settling run | 9 to 15 | 9 to 15 | 9 to 15 |
| Ring in `pll_core` at the lock voltage against 3.75 GHz (ppm) | +526 | +89 | -341 |
| vctrl moved by -100 / +100 ps over ten cycles (uV) | -1850 / +1873 | -1930 / +1906 | -1911 / +1911 |
| Phase error taken off in ten cycles, -100 / +100 ps, transistors (ps) | -48.5 / +47.1 | -39.2 / +40.5 | -53.1 / +53.1 |
| The same from the model (ps) | -49.3 / +49.2 | -43.8 / +43.7 | -55.0 / +54.9 |
| CPU time: settling run, transistor runs (s) | 696, 1056 | 659, 878 | 762, 1232 |

![Lock transient of the settling run at tt](doc/plots/lock_tt.png)

The lock transient is drawn by `pllbench/plot_lock.py` from the settling run at tt of the same CI run: vctrl and
vc1 from the DAC preset through the close with the 300 ps step, and the frequency error over a sliding 100 ns fit.

Oscillator, `oscillator` bench in the same CI run (schematic, `oscillator_core`, 16 bands at seven control
voltages, the worse of the runs at 0 and 110 C):

| Figure | tt | ss | ff |
|---|---|---|---|
| Gain spread against the slope that the trim reads, worst band (%) | 1.24 | 1.59 | 1.72 |
| Least fine range over the window (%) | 20.1 | 19.3 | 20.6 |
| Largest band step (%) | 4.74 | 4.54 | 4.97 |
| Drift from 0 to 110 C at the kept band and lock voltage, the larger of the two runs (%) | 2.59 | 4.36 | 0.84 |
| Ring in `pll_core` against `oscillator_core` at one point (%) | -0.002 | -0.008 | -0.003 |

The whole transistor loop of 1.2 us from the preset, every block as transistors with the modulator in d_cosim
(`make loop-transistors CORNER=tt`, outside CI, schematic), run once at tt on these circuits: band 7, DAC code 28,
preset in 48.2 ns, a first phase error of 309 ps after the close, within 100 ppm 693 ns after the close, and 1.82
ppm over the last 64 reference cycles, with 0 of 374 divider cycles miscounted (moduli 9 to 15) and 1.51 mW. It
reached its stop time, 1325.5 ns, in 11,785 s of CPU time. It settles more slowly than the settling run (423 ns);
the cause was not read from its waveforms.

## Blocks

Each leaf block is one subcircuit in `analog/`, written by hand with the reason for each size beside the device.
Every local net carries `{cwire}`, every resistor `{R*rspread}` and every capacitor `{C*cspread}`.

| Block | Ports | Design |
|---|---|---|
| `pfd` | vdd vss ref fb up upb dn dnb | two true single-phase flops with weak keepers, and a full-swing NOR reset followed by two inverters, so that the reset reaches the rail and lasts until the slower flop has cleared (OVERLAP_TEXT) |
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
`$SIGNOFF_NETLIST` at each corner. The `oscillator` and `blocks` benches measure the same tuning grid wherever
their corner, temperature and wire load agree. With `PLLBENCH_GRID_CACHE` set to a folder (`make signoff` sets it
to `build/grid_cache`, emptied at the start of each run), the first of them to reach a grid measures it and the
other waits for it and reads it. The grid is keyed by a digest of the header, the cells, the parent netlists, the
oscillator module and the bias operating point, so a changed input measures anew.

| Bench | What it runs | Rows |
|---|---|---|
| `oscillator` | `oscillator_core`: 16 bands at seven control voltages at both temperatures, the band search, and `pll_core` once at the lock voltage | `range_low`, `range_high`, `band_overlap` |
| `blocks` | the filter, DAC, comparator, bias, detector and pump decks and the oscillator grid, fitted into the model's parameters; the real-number model with the RTL for the cold start, relocks and spread; the linear model over every band at both window thresholds and the centre; the reference spur from the detector, pump, filter and every load on vctrl in lock; at ss the jitter estimate. At a wire load other than the corner's own it stops after the linear model | `bandwidth_*`, `phase_margin`, `cold_start`, `relock`, `relock_with_search`, `spread_*`, `reference_spur`, `jitter` |
| `loop` | the settling run (`d_osc` with the kept band's tuning table and the divider in SystemVerilog beside the modulator, every other block transistors, 1.2 us from the DAC code nearest the lock voltage with a 300 ps step), then three runs of the whole transistor core started in lock with steps of -100, 0 and +100 ps, and the model from the same state | `lock_typical`, `lock`, `lock_transistor_count`, `lock_transistor_correction`, `analog_power`, `model_agreement` |
| `mismatch` | the detector and pump characteristic deck at trim 8 over seeds 1 to 20, every transistor of `pfd` and `charge_pump` given a `delvtrand` of sigma 10 mV, and the zero of the net pump charge a cycle | `static_phase_error`, `static_phase_error_double_wire` |
| `standby` | `pll_core` in standby (en, en_vco, en_pump and preset low, the codes held on the pins, the reference running), the supply power over whole reference cycles and each block's share | `standby_power` |
| `logic` | the logic's self-checking bench around the model and the reset test, in Icarus | `logic_bench`, `logic_reset` |

The block decks in `benches/blocks/` run by hand (`make block-divider CORNER=ss`) and are not part of CI.

## Running it

`make` runs the settling run of the closed loop at the typical corner (`make CORNER=ss` for another corner) and
draws the lock transient, `doc/plots/lock_tt.png`. `make loop-transistors CORNER=tt` runs the whole transistor loop
of 1.2 us from the preset, outside CI (about four CPU hours). `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges, outside CI, and writes the document on the crossings.
`make report RUN="..."` draws the tuning curves and writes the wire-load report from the last whole signoff run.
`make test` runs the unit tests and then
`signoff run` on each configuration in `signoff/`, whole; it is the README's test command, and `.ci/run` installs
what it needs and calls it.

The project needs ngspice (45, with d_cosim and Icarus), Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3
with numpy, scipy, control, matplotlib and pytest, and the `signoff` command, which is the project's sign-off. The
last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | one leaf block a file, transistors, R and C |
| `netlist/` | the parents `divider`, `oscillator_core` and `pll_core` |
| `rtl/` | the logic, one module a file |
| `model/` | the real-number model of the analog core and its benches |
| `pllbench/` | the benches `oscillator`, `blocks`, `loop`, `mismatch`, `standby` and `logic`, the spur and jitter estimates, their measurements, the linear model and the plots |
| `tools/` | the header writer for decks run by hand, the crossings runs and the wire-load report |
| `benches/` | block decks, the d_cosim wrappers and the logic's benches |
| `tests/` | known-answer tests, the model's parameter files and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the documents on the logic and the model, design notes and plots |
