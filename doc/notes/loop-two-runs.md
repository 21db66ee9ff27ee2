# The loop bench: a settling run and three transistor runs

The whole transistor loop costs far more than 30 CPU minutes a corner, so the bench `loop` makes the two runs that
the specification allows in its place. Each figure it prints belongs to one of them. `python3 -m pllbench.loop
--corner tt` runs both by hand, `--run settling` only the first (what `make` does), and `--run whole` the whole
transistor loop of 1.2 us from the preset (`make loop-transistors`, outside CI).

## Before the runs

The bench picks the band as the search would, at the preset code of the temperature register, and measures that
band on `oscillator_core` at seven control voltages across the window. It then runs `oscillator_core` with the
transistor divider at a word of 12 at the lock voltage that the curve gives. That short run fits the delay from an
oscillator edge to div_clk, the delay of the bridge and inverter that carry the behavioural divider's clock to the
detector, the reference inverter's delay, and one more point of the tuning curve (see the note on the tuning
table).

At tt the divider clock rises within a picosecond of the oscillator edge that ends its count, so the model takes
it from the edge before, 266 ps later.

## Settling run

Every block of `pll_core` apart from the oscillator and the divider is transistors: detector, pump, filter, DAC,
bias and comparator, with the wires of `pll_core`. The bench derives this parent from `netlist/pll_core.sp`
itself, so it follows every change to the core, and loads the bias output for the ring with a receiver like the
ring's.

| Part | How it is modelled |
|---|---|
| Oscillator | `d_osc` with the measured table on vctrl, held at -1 V (1 MHz) until wake, so that its phase at wake is known |
| Divider | counted in `benches/cosim/divider_cosim.sv`, beside the modulator in the same d_cosim; each cycle counts the word that the modulator set one cycle before, as the 2/3 chain does |
| Retimer delay | the d_cosim output delay, the fitted delay less the bridge's |
| Time step | at most a fiftieth of the oscillator period at 3.75 GHz (5.33 ps) |

The DAC presets both filter nodes from 0 V to the code nearest the lock voltage until wake at 120 ns. The bench
places the reference so that the second divider edge after wake comes 300 ps after a reference edge, and enables
the pump between the two. The run lasts 1.2 us from that first comparison.

It prints:

| Figure | Meaning |
|---|---|
| `freq_error_ppm` | oscillator frequency over the last 64 reference cycles against 3.75 GHz, from a least-squares line through every edge, magnitude |
| `freq_offset_ppm` | the same with its sign |
| `settle_ns` | time from the first comparison after which the frequency, fitted over 32 reference cycles, stays within 100 ppm |
| `preset_ns` | time for both filter nodes to come within 1/128 VDD of the code |
| `phase_step_ps` | phase error at the first comparison |
| `modulus_min`, `modulus_max` | the words that the divider counted |
| `vlock_settled_v`, `vc1_settled_v` | the filter nodes over the last 64 cycles, the start of the transistor runs |
| `stop_ns`, `cpu_s` | where the run ended and its CPU time |

The settling time uses a least-squares line over each window, as the frequency error does. With the seeded
modulator each divider edge lands up to two oscillator periods from its mean phase, and each pump pulse moves
vctrl by a few millivolts, so the oscillator edges themselves wander by tens of picoseconds. A first-to-last
frequency over 32 cycles then reads several hundred ppm in lock, which is why the first settling run at tt
printed 1191 ns by that rule and 469 ns by this one.

The run writes `settling_cycles.txt` beside its waveforms: for each reference cycle the phase error, the up and
down widths, the oscillator edges in the divider cycle, the word it counted, and vctrl and vc1.

## Transistor runs

The whole `pll_core` deck starts in lock three times: vctrl and vc1 at the settling run's lock voltage, the
pump's dump node with them, the bias at its operating point. The ring is enabled at 1.5 ns, and a first run with
the pump off finds the divider's first two edges. The pump is enabled between them, and the reference is placed
so that it meets the second edge (the first comparison) early by the step. A positive step means the reference
leads, which gives up pulses and must raise vctrl. The steps are -100, 0 and +100 ps, with the same modulator seeds,
and each run lasts ten reference cycles after the first comparison.

| Figure | Meaning |
|---|---|
| `miscounted_cycles` | divider cycles from the first comparison on, over all three runs, whose oscillator edges differ from the word the modulator set one cycle before |
| `miscounted_cycles_*`, `counted_cycles_*` | the same for each run (`m100ps`, `0ps`, `p100ps`), and the cycles it counted |
| `wrong_sign_corrections` | stepped runs whose vctrl over the last reference cycle, against the run with no step over the same cycle, moves the wrong way or by less than 20 uV |
| `power_mw` | analog supply power from the first comparison to the end, the mean of the three runs |
| `core_ring_offset_ppm`, `core_ring_vctrl_v` | `pll_core`'s ring against 3.75 GHz in the first run, pump off, and the vctrl it held |
| `vctrl_change_*_uv`, `phase_correction_*` | each stepped run less the one with no step: vctrl over the last reference cycle, and the phase error taken off in ten cycles (ps) |
| `transistor_cpu_min_*`, `transistor_cpu_s` | CPU time of each run, and of the first run with the pump off and the three runs together |
| `model_error_pct` | the model from the same state and seeds, each stepped run less its own run with no step, against the same difference of the transistor runs: largest difference over the eleven comparisons as a share of the transistors' correction, worst step |

The cycle that the ring's start cuts short is not counted, because the divider's first edge after wake comes
from its start-up state. In the first transistor runs at tt that cycle held 13 edges for a word of 12.

`model_error_pct` is printed only once the blocks bench gives the loop the model's parameters; until then the
bench says so on its error output and prints nothing.

## Checks

Every run, the whole one too, counts the modulator's clock events against the divider edges at the detector and
compares its words with the RTL's own sequence (see the note on the clock bridge). A run that stops short of its
stop time, a log that ends early, an unreadable record or a missing edge fails the bench.

## Results at tt

Two full runs of the bench were made by hand at tt on the schematic, one before and one after the oscillator's
linear control path came in. Both printed every figure. The second is the one that stands.

| Figure | Square-law ring (band 7) | Linear ring (band 7) |
|---|---|---|
| `kvco_ghz_per_v` at the lock voltage | 4.99 | 3.02 |
| lock voltage, DAC code | 0.3670 V, 34 | 0.3037 V, 28 |
| `table_error_ppm` | -2522 | +1550 |
| `freq_error_ppm` | 2.47 | 0.011 |
| `settle_ns` | 469 | 459 |
| `preset_ns` | 70.0 | 48.8 |
| `phase_step_ps` | 321 | 299 |
| moduli | 9 to 15 | 9 to 15 |
| settling run CPU time (s) | 1391 | 1328 |
| `miscounted_cycles` | 0 of 30 | 0 of 30 |
| `wrong_sign_corrections` | 0 | 0 |
| vctrl change, -100 / +100 ps (uV) | -1406 / +1373 | -1849 / +1874 |
| phase error taken off in ten cycles, -100 / +100 ps | -65.9 / +66.4 ps | -48.7 / +47.0 ps |
| `power_mw` | 1.43 | 1.51 |
| `core_ring_offset_ppm` (at vctrl) | -1920 (0.3662 V) | +562 (0.3039 V) |
| transistor runs CPU time (s) | 1214 | 1091 |

In lock (linear ring, last 64 cycles) the phase error swings from -326 to +215 ps with the modulator's words and
averages -5.6 ps, the up pulses run 73 to 278 ps and the down pulses 64 to 403 ps (both carry the detector's reset
overlap of about 64 ps), vctrl ripples between 301.5 and 305.2 mV and vc1 holds within 0.07 mV. The first
comparison after the 300 ps step is followed at once by a word of 11, which takes one oscillator period off the
next cycle, so the second phase error is already 20 ps.

## Settling runs at ss and ff

Made by hand with `--run settling`, on the schematic with the linear ring, after the tt runs above. The transistor
runs were not made at these corners.

| Figure | ss | ff |
|---|---|---|
| band, `kvco_ghz_per_v` | 8, 2.92 | 5, 2.86 |
| lock voltage, DAC code | 0.3510 V, 34 | 0.3283 V, 29 |
| `table_error_ppm` | +1153 | +1100 |
| `divider_delay_ps` | 262 | 267 |
| `freq_error_ppm` | 1.21 | 2.67 |
| `settle_ns` | 453 | 405 |
| `preset_ns` | 77.0 | 31.5 |
| `phase_step_ps` | 301 | 298 |
| moduli | 9 to 15 | 9 to 15 |
| `stop_ns` | 1326.35 | 1326.35 |
| `cpu_s` | 1259 | 1456 |

## Why the run with no step came back

For a while the bench ran only the two stepped runs and judged half their difference, to save a third of the
ten-cycle runs, about ten CPU minutes a corner (design note on the loop bench's run time). Half the difference
does take out the phase lead and the drift that both runs share, but it is odd in the step by construction, so a
side of the loop that barely acts is hidden behind the other side. Say the +100 ps run moves vctrl by +1800 uV and
the -100 ps run by -5 uV. Half the difference reads +902 and -902 uV and no wrong sign, where the -100 ps run has
in fact hardly corrected at all. The model's agreement had the same blind spot. A model whose -100 ps run does
not correct read 50% against transistors that correct alike both ways, where it is 100% off.

So the run with no step is back, and each stepped run is judged against it at the same instants: vctrl over the
same last reference cycle, and the phase error at the same comparisons. The model runs the same three steps from
the same state, and its response to a step is likewise its stepped run less its own run with no step. The count is
judged on all three runs.

The run with no step is not a flat line either. At tt its vctrl over the last reference cycle sits 4.1 mV below
the lock voltage it started from, more than either step moves it, so a stepped run can only be judged against a
run that shares that wander.

The bench was run with the three runs under `signoff sim signoff/fabric_pll.toml loop` at each corner on commit
23927a6, pinned to four cores (schematic). Every loop row was met at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| `miscounted_cycles`, of those counted | 0 of 30 | 0 of 30 | 0 of 30 |
| `wrong_sign_corrections` | 0 | 0 | 0 |
| `vctrl_change_*_uv`, -100 / +100 ps | -1680 / +1678 | -1818 / +1799 | -1788 / +1783 |
| `phase_correction_*`, -100 / +100 ps (ps) | -42.4 / +42.5 | -35.7 / +36.5 | -46.6 / +46.2 |
| `model_correction_*`, -100 / +100 ps (ps) | -42.3 / +42.3 | -39.7 / +39.7 | -47.5 / +47.5 |
| `model_error_pct` | 2.82 | 10.75 | 2.98 |
| `power_mw` | 3.294 | 2.627 | 4.345 |
| `transistor_cpu_min_*`, -100 / 0 / +100 ps | 3.37 / 3.52 / 3.48 | 3.04 / 2.73 / 2.86 | 3.89 / 3.90 / 3.88 |
| `transistor_cpu_s`, with the first run | 671 | 561 | 761 |
| settling run `cpu_s` | 452 | 838 | 488 |
| `cpu_min`, the whole bench | 20.5 | 25.2 | 23.0 |

With the pair, `model_error_pct` read 2.61, 9.72 and 2.47 in the CI run of commit b275f55 on the same circuits, and
the transistors' correction at ss read 36.1 ps both ways. Taken against the run with no step, the ss transistors
take 35.7 ps off after -100 ps and 36.5 ps after +100 ps, while the model takes 39.7 ps both ways.
