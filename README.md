# Fabric clock generator

A spread-spectrum fractional-N PLL that makes the 3.75 GHz fabric clock of a network-switch die from a 312.5 MHz
reference. It spreads the output 0.5% down in a triangle of 8192 reference cycles, and keeps its codes in standby
so that a tile relocks fast. It is built on ASAP7 at 0.7 V, pre-layout, with every analog block a hand-written
transistor subcircuit for ngspice and the logic in SystemVerilog.

The loop is a tristate detector and a current-steering charge pump with a replica amplifier, a passive
second-order filter, and a three-stage current-starved ring with a 4-bit band bank. A chain of 2/3 cells with range
extension divides by 8 to 16 under a 24-bit third-order delta-sigma modulator. The band is chosen at a preset
control voltage taken from the temperature register, so that the codes keep their headroom as the die heats. This
is the temperature-aware calibration of the CSU (Low-Jitter 0.1-to-5.8 GHz Clock Synthesizer for Area-Efficient
Per-Port Integration, Section 2).

```
 ref_clk ──►┌─────┐ up, dn ┌──────────────┐ vctrl ┌──────────────────┐ ring ┌────────┐ clk_out
            │ PFD │───────►│ charge pump, │──┬───►│ VCO, 3 stages,   │─────►│ buffer │────────►
       ┌───►│     │        │ replica amp  │  │    │ 4-bit band bank  │      └───┬────┘
       │    └─────┘        └──────▲───────┘  R1   └───────▲──────────┘          │
       │                          │ iref     ├─vc1─C1     │ ibias               │
       │                   ┌──────┴─────┐    │      ┌─────┴──────┐              │
       │                   │ bias, V/I  │  6-bit DAC (preset, vlo, vhi, vref)   │
       │                   └────────────┘  window comparator on vctrl           │
       │   ┌─────────┐   ┌──────────────────────────────────────────┐           │
       └───┤ retimer │◄──┤ 2/3 chain: TSPC cell, 3 static cells, ext│◄──────────┘
  div_clk  └─────────┘   └───────────────────▲──────────────────────┘
                                             │ modulus, from the delta-sigma modulator on div_clk
```

## Blocks

Each leaf block is one subcircuit in `analog/`, written by hand with the reason for each size beside the device.
Every local net carries `{cwire}`, every resistor `{R*rspread}` and every capacitor `{C*cspread}`.

| Block | Ports | Design |
|---|---|---|
| `pfd` | vdd vss ref fb up upb dn dnb | two true single-phase flops with weak keepers and a delayed NOR reset |
| `charge_pump` | vdd vss en up upb dn dnb trim3..trim0 iref iamp vctrl | steered source and sink, a dump node held at vctrl by a replica amplifier, a second replica loop that matches up and down, and a 4-bit geometric trim of 10% steps from 12 to 50 uA |
| `loop_filter` | vctrl vc1 vss | R1 3.3 kohm, C1 50 pF, C2 2 pF |
| `vdac` | vdd vss en code5..code0 preset vctrl vc1 vref vlo vhi | R-2R ladder of 220 ohm, ratiometric to VDD, with NMOS preset switches to vctrl and vc1 and a separate string for vlo and vhi |
| `window_comparator` | vdd vss clk en vctrl vlo vhi vref near_low near_high above | three sense latches on the reference edge, each followed by a set-reset latch |
| `bias` | vdd vss en iref_pump ibias_vco ibias_amp | beta multiplier with start-up, always on as the standby trickle, and a V/I amplifier that forces VDD/4 across 35 kohm for the pump reference |
| `vco` | vdd vss en vctrl ibias band3..band0 ring | three current-starved stages, each band bit switching a current leg and a MOS capacitor |
| `vco_buffer` | vdd vss in out div | inverter chain, `out` drives the 20 fF clock pin and `div` the divider and retimer |
| `div23_tspc` | vdd vss clk p modin modout out | first 2/3 cell, true single-phase clocked |
| `div23_cell` | vdd vss clk p ext modin modout out | static 2/3 cell with the range extension gate |
| `retimer` | vdd vss clk d q | flop that retimes the divider output on the oscillator clock |

Two ports differ from the first plan. The pump has `iamp`, the tail current of its replica amplifier, which the
bias block already provided as `ibias_amp`. The static divider cells have `ext`, the extension input, without which
the range extension can't be built.

The parents `netlist/divider.sp` and `netlist/pll_core.sp` hold only instances. The modulator is
`rtl/sigma_delta.sv`, a third-order single-loop modulator with error feedback of (1 - z^-1)^3 and a floor
quantiser. In the closed-loop run it runs in Icarus through ngspice's d_cosim, on the retimed divider clock, and
each bit of its output reaches the divider through an inverter sized like the kit's INVx1.

## Results

Every figure below is from the schematic (no layout exists yet) and names the run that made it.

The closed loop was run on transistors in the `loop` bench of two CI runs on clean clones, on the schematic, at
tt, ss and ff. The two differ only in the bench's minutes. The tt column is from the first and the ss column from
the second, and the second tt run stopped at the same point as the first. It did not lock at any corner, so the rows `lock_typical`, `lock` and `analog_power` are not met yet. The
design note on the first closed loop has the whole story. The figures that the runs gave are these.

| Figure | tt | ss |
|---|---|---|
| Band kept by the search at the preset voltage | 7 | 4 |
| Oscillator gain at the lock voltage (GHz/V) | 4.71 | 1.54 |
| Lock voltage, and the DAC code preset | 0.354 V, code 32 | 0.319 V, code 31 |
| Preset of vctrl and vc1 from 0 V to 1/128 VDD (ns) | 52.6 | 75.4 |
| First phase error after the loop closed (ps) | 339 | 340 |
| Moduli that the modulator gave the divider | 10 to 14 | 9 to 15 |
| Frequency error over the last 64 reference cycles (ppm) | none, the run stopped at 632 of 1123 ns on "Timestep too small" | 6123 |
| Analog power over the last 64 reference cycles (mW) | none | 1.09, not in lock |
| Time of the transistor run (s) | about 2030 of wall time, to the stop | 3199 of CPU time |

At ff the band that the search keeps spans 3.757 to 5.202 GHz over the window, so the bench stops before the
transistor run. The ss column is what the bench printed. The tt figures were read from the run's waveforms with
the bench's own measurement code after it stopped, because the bench prints its figures only at the end of a whole
run.

Block figures, from each block's own deck in `benches/blocks/` run by `make block-NAME CORNER=...` on the
schematic:

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Oscillator lowest and highest frequency over 16 bands (GHz) | 2.42, 7.15 | 2.94, 6.69 | 1.99, 7.67 | `vco` |
| Least overlap of adjacent bands (%) | 13.5 | 3.6 | 26.2 | `vco` |
| Largest band step (%) | 7.9 | 6.2 | 9.9 | `vco` |
| Least fine range over the window (%) | 21.7 | 9.6 | 37.2 | `vco` |
| Oscillator gain near 3.75 GHz (GHz/V) | 4.0 | 2.1 | 5.9 | `vco` |
| Pump current at trim code 8, up and down (uA) | 25.83, 25.86 | 25.66, 25.70 | 26.83, 26.87 | `pump` |
| Pump up/down mismatch over the window, codes 0, 8, 15 (%) | 1.29, 0.53, 0.33 | 2.38, 1.27, 0.78 | 2.09, 0.83, 0.51 | `pump` |
| Pump current at trim code 15 (uA), against 50.1 | 48.6 | 45.5 | 51.4 | `pump` |
| Pump reference iref_pump (uA) | 4.97 | 3.95 | 6.51 | `bias` |
| DAC preset of vctrl and vc1 from 0 V to 1/128 VDD (ns) | 51.9 | 78.8 | 32.5 | `vdac` |
| Comparator decisions wrong out of 12 (5 and 50 mV steps) | 0 | 0 | 0 | `window_comparator` |

The ss and ff columns are at the corners' own temperatures (110 and 0 C). The oscillator's gain is above the
plan's 2.6 GHz/V, its band step at tt is above 6.6%, and its fine range at ss is below 18%. These are margins for
the oscillator's next revision, and the rows that judge them (range, overlap, bandwidth) stand in
`signoff/pending` until the oscillator bench and the model exist.

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

## Running it

`make` runs the closed loop on transistors at the typical corner (`make CORNER=ss` for another corner) and, when
the run reaches its stop time, writes the lock-transient plot `doc/plots/lock_tt.png`. No plot is committed yet,
because no run has locked. `make test` runs the unit tests and then `signoff run` on each
configuration in `signoff/`, whole. The closed-loop bench runs at the three corners side by side and needs about
an hour on 8 cores (3577 s for the first CI run that went to its end), over the 30-minute aim for CI.

The project needs ngspice (45, with d_cosim and Icarus), Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3
with numpy, scipy, control, matplotlib and pytest, and the `signoff` command, which is the project's sign-off. The
last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | one leaf block a file, transistors, R and C |
| `netlist/` | the parents `divider` and `pll_core` |
| `rtl/` | the delta-sigma modulator |
| `pllbench/` | the closed-loop bench and its measurements |
| `benches/` | block decks, the modulator's d_cosim wrapper and the behavioural stand-ins used while closing the loop |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
