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

## Results

Every figure below is from the schematic (no layout exists yet) and names the run that made it.

RESULTS_TABLE

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

## Running it

`make` runs the closed loop on transistors at the typical corner and writes `doc/plots/lock_tt.png`
(`make CORNER=ss` for another corner). `make test` runs the unit tests and then `signoff run` on each
configuration in `signoff/`, whole, which takes about 30 minutes on 8 cores.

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
