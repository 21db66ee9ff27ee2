# Real-number model of the analog core

`model/pll_core_model.sv` stands in for `pll_core` wherever a run is too long for transistors: the cold start,
the relocks, the spread, and the logic's own bench. It has the core's pins, so `pll_logic` connects to it exactly
as it connects to the transistors through d_cosim. The only difference is the reference pin, which is `ref_clk`
because `ref` is a keyword of SystemVerilog.

The model is event driven. Between two events the pump current and the DAC drive are constant, so the filter
voltages follow a closed-form solution, and the ring's phase is the integral of its tuning curve along it. Edge
times are solved from that integral, with no time step, and the time precision of 1 fs carries 0.1 ppm of
frequency over well under a microsecond. Every value comes from a parameter file named by `+parameters=FILE`,
so one build serves every corner.

## Blocks and equations

| Block | Model |
|---|---|
| Bias | ready `bias_ready_cold` after the first rise of en, `bias_ready_wake` after later ones, because the beta multiplier stays warm in standby. Without it the pump and the ring are off |
| DAC | vref is code/64 VDD, vlo 20/64 VDD and vhi 44/64 VDD. With en and both preset_vc1 and preset_vctrl high, vctrl and vc1 each relax to vref with the time constant `dac_tau`, and the pump is ignored. With preset_vc1 alone, vc1 relaxes to vref in the same way and vctrl relaxes to vref + I Rs with the time constant Rs C2, where Rs is R1 plus `dac_resistance` and I the pump current. preset_vctrl alone is never used by the logic, and the model stops with an error on it |
| Window comparator | on the rising reference edge compares vctrl + `comparator_offset` with vlo, vhi and vref. The flags follow `comparator_delay` later, and are low while en is low |
| Detector | tristate: the reference edge sets up, the feedback edge sets dn, and both clear `detector_overlap` after both are high. An edge that comes while both are high is lost. A positive `detector_offset` delays the feedback input, a negative one the reference. The holds gate the inputs as the transistor gates do: hold_up stops the feedback input, hold_dn the reference input, and both together force both inputs high |
| Pump | with en_pump and the bias on, up sources Icp (1 + m/2) and dn sinks Icp (1 - m/2), where Icp is `pump_current` of the trim code times `detector_gain` and m is `pump_mismatch`. A switch conducts only once its pulse has lasted `dead_zone`. With one side held on (hold_up or hold_dn alone) Icp is the static `pump_current`, without the detector's gain, which belongs to pulses. The matching loop is taken as settled, so track has no effect: the model's up and down currents stay `pump_mismatch` apart whether the loop tracks or holds |
| Filter | R1 from vctrl to vc1, C1 on vc1, C2 on vctrl, all times `rspread` or `cspread`. With a pump current I, q = C1 vc1 + C2 vctrl grows as I t, and d = vctrl - vc1 relaxes to I R1 C1/(C1 + C2) with tau = R1 C1 C2/(C1 + C2). A bench can scale R1 during a run (`scale_resistance`) |
| Oscillator | f = table(band, vctrl) (1 + `vco_tempco`(band) (T - `vco_temperature`)), linear between the points of `vco_vctrl` and beyond the ends, never below a tenth of the band's lowest point. en_vco starts it with its first rising edge `ring_start_delay` later |
| Divider | counts rising oscillator edges. The word on p is read at the edge that ends a cycle, so a word set after a div_clk edge sets the cycle after the next one. The count restarts from the word on p when the ring starts |
| Retimer | div_clk rises `retimer_delay` after the edge that ends a cycle, and falls after half the cycle's edges |

Since the ring's frequency is linear in vctrl on each segment of the table and vctrl follows a + b t + c e^(-t/tau),
the phase integral is exact within a segment. A cycle in which vctrl crosses a table point is off by at most a
few tens of fs. The falling edge of clk_out is placed half a period after the rising one and is not used by the
loop.

## Parameters

The file has one parameter a line, a name and its values in SI units, and `#` starts a comment. A missing or
repeated name, an unknown name, a wrong count or a field that is not a whole number stops the run
(`$fatal`), and `pllbench/model.py` reads files with the same rules.

| Name | Values | Unit | From |
|---|---|---|---|
| vdd, temperature | 1 each | V, C | the corner |
| rspread, cspread | 1 each | | the corner |
| r1, c1, c2 | 1 each | ohm, F | `loop_filter`, before the spread |
| bias_ready_cold, bias_ready_wake | 1 each | s | bias block run |
| dac_tau | 1 | s | DAC preset run (the time from 0 V to within VDD/128 of code 32 is dac_tau ln 64) |
| dac_resistance | 1 | ohm | DAC block run: the ladder's output resistance and the vc1 switch, from vc1 to the held tap at the corner, with rspread in it |
| comparator_offset, comparator_delay | 1 each | V, s | comparator run |
| detector_offset, detector_overlap, detector_gain, dead_zone | 1 each | s, s, , s | detector and pump run. dead_zone comes from the `blocks` bench's run at static offsets (`dead_zone_ps`, the width W of the characteristic's dead zone): W above 0 gives `detector_overlap` + W/2, because every pulse lasts the overlap before a switch can pass it, and W of 0 gives 0 |
| pump_current | 16, trim 0 to 15 | A | pump run |
| pump_mismatch | 1 | | pump run, (up - down)/Icp |
| retimer_delay, ring_start_delay | 1 each | s | divider and oscillator runs |
| vco_temperature | 1 | C | temperature of the tuning table |
| vco_tempco | 16, one a band | 1/C | oscillator run at both temperatures |
| vco_vctrl | 7 to 32 | V | control voltages of the tuning table |
| vco_band | band, then one frequency a point | Hz | oscillator run, all 16 bands |

Until the block runs give them, `tests/cases/model_plan_tt.txt` and `model_plan_ss.txt` hold the plan's values
and the first cut's figures, and their first line says which is which. Their DAC resistance is the plan's 230 ohm
times rspread (230 ohm at tt, 276 ohm at ss). A parameter file without `dac_resistance` stops the run, in Python
and in the model. `model_drift_15pct.txt` is the typical
case with a drift of -15% from 0 to 110 C, which carries a part calibrated cold out of the window when hot.

## Runs

`pllbench/model.py` writes the parameter file, builds a bench with Icarus in the folder it is given, runs it and
measures the figures from the model's oscillator edges. A run fails on any error line of the simulator, an
unknown pin value that the model flags, a missing record or a bench that did not reach its end.

| Function | Bench | What it gives |
|---|---|---|
| `run_pins` | `bench_pins.sv` | one block at a time with its pins driven, for the known-answer tests (modes ring, bias, pump_up, pump_down, preset, held_up, held_down, divider, comparator) |
| `run_from_state` | `bench_state.sv` | started in lock with the modulator (`rtl/sigma_delta.sv`, bench seeds, ratio 12.0) and a reference step, the phase error and vctrl of each reference cycle, for the comparison with the transistor runs |
| `coldstart_us` | `bench_system.sv` | from the enable write to within 100 ppm |
| `relock_us` | `bench_system.sv` | from the end of standby to within 100 ppm, the worst of six wakes on the worst stored codes |
| `relock_search_us` | `bench_system.sv` | calibrated at 0 C, woken at 110 C with a drift that forces the search, from the end of standby to within 100 ppm |
| `spread` | `bench_system.sv` | depth and tracking error of the spread, in % of 3.75 GHz |

Within 100 ppm means that the frequency over the 32 reference cycles before each oscillator edge, the slope of a
least-squares line through their edges, stays within 100 ppm of 3.75 GHz from that edge to the end of the record
(`fitted_settle_time` of `pllbench/measure.py`, the rule of the loop bench). A first-to-last average would take
the wander of two edges at full weight (design note on settling at the fast corner). Each record lasts 2 us after
lock is asserted, so the figure has a settled record behind it.

The system bench writes the registers as the product's set-up would: the temperature and the drift coefficient
that the parameters imply at 3.75 GHz, in 1/256 of a code per degree. The seeds keep their reset value of zero, so
the modulator is silent at 12.0 as in the product. Only the spread loads the bench seeds (24'h4b3a21, 24'h9e0c57,
24'h21f6d3), because its fraction moves the modulator anyway.

A relock run enters standby 0.5 us after lock, stays there 1 us, writes the wake temperature into the
temperature register while it waits, and wakes. It can do that several times in one run, each time with its own
comparator offset, and each figure is read from its wake to 2 us after the lock that follows. Each wake after the
first follows a calibration of its own (the start bit), so that the logic reads that case's offset against the
held preset as the product does. `relock_us` wakes six times on the worst codes that standby can store (case S5 of
the design review's second reading). Four take the comparator's offset at its 3-sigma budget of +20 and -20 mV,
each with standby entered in lock at 12.0 and at the bottom of the spread triangle. The offset calibration reads
whole codes, so what is left of the offset decides which of the two codes around vctrl is stored. The last two
cases place the offset within the budget so that the stored code lands on the far side of vctrl: above it in lock
at 12.0, and below it at the bottom of the spread, worked out from the band that the search is expected to keep
(`placed_offset`), and a case whose code does not land on its side fails. The logic's own six-step search stores
the code, so its truncation is in every case. The spread is cleared during standby, so that each wake is judged
against 3.75 GHz. The bench prints each wake as a comment line with the offset, the offset code that the logic
read, its stored code, the frequency error at the wake code and when the pump turned on, and
`relock_start_error_pct` for the worst one.

The measured drift keeps a part calibrated at 0 C inside the window at 110 C, which is what the temperature-aware
preset is for, so `relock_search_us` enlarges the drift of every band by the least factor for which the band kept
at 0 C needs two DAC codes above vhi at 110 C, found from the fitted table. The bench prints that drift as
`relock_search_drift_pct` beside the measured `oscillator_drift_pct`. The case wakes once with the drift register
of the enlarged drift and once with that of the measured drift, each must rerun the search, and the figure is the
slower (design note on the relock with search).

The spread runs over one whole triangle of 8192 divider cycles from the spread write. The frequency in each
window of 64 reference cycles is the slope of a least-squares line through its edges, and the programmed
frequency is the reference times the mean of the ratio words that the modulator got in that window. The depth is
how far the lowest window lies below 3.75 GHz, and the error the largest difference between the two. A window
next to a vertex of the triangle reads it 32 cycles away, which lowers the depth by 0.004%.

For a gear shift, `run_system` and `relock_cases` take `gear` (time, trim steps, R1 factor): after each wake the
bench raises the trim that reaches the model's pump and scales R1 from the first turn-on of the pump for that
time. The logic does not do this, and the bench figures never use it.

`run_from_state` starts the ring on the edge that ends a divider cycle, so that the first feedback edge comes
`lead` after the first reference edge with no step. A positive step delays the reference from its first edge on,
and the modulator leaves reset before the first feedback edge. vctrl and vc1 are read on each falling reference
edge, when the cycle's pump pulses are over.

By hand, `python3 -m pllbench.model --parameters FILE --folder build/NAME` runs the four scenarios and prints their
figures as `name = number`, with the comment lines that the blocks bench prints.

The system bench marks a close by the rise of the logic's closed-loop pump enable (`pump_on` inside
`pll_logic`), because en_pump also rises for the trim. The trim's event is the divider at 8 with vc1 held.

## Figures at the corners

From the model with the parameters that the blocks bench fitted to the schematic at each corner, in the CI run on a
clean clone of commit b2426e0:

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Cold start (us) | 3.84 | 3.82 | 3.75 | 5 |
| Relock, worst stored code (us) | 0.642 | 0.769 | 0.694 | 1 |
| Frequency error at that wake code (%) | 0.21 | -0.67 | -0.95 | |
| Relock with search (us) | 4.36 | 4.41 | 4.31 | 5 |
| Drift of the search case against the measured drift (%) | 17.5, 3.35 | 14.9, 4.50 | 21.2, 2.23 | |
| Spread depth (%) | 0.4996 | 0.4997 | 0.4991 | 0.45 to 0.55 |
| Spread tracking error (%) | 0.0023 | 0.0024 | 0.0018 | 0.05 |

The table above was made before the trim moved to the pump's holds. With the hold trim (48 more cycles for the
matching loop, two more for the arithmetic) the test plans of `tests/cases`, which hold the plan's values and not
the fitted schematic figures, give the figures below. They come from the model, in runs by hand of
`python3 -m pllbench.model --parameters tests/cases/model_plan_tt.txt` and of the same with `model_plan_ss.txt`.

| Figure | tt plan | ss plan | Specification |
|---|---|---|---|
| Cold start (us) | 4.05 | 4.25 | 5 |
| Relock, worst stored code (us) | 0.672 | 0.863 | 1 |
| Relock with search (us) | 4.65 | 4.30 | 5 |
| Spread depth (%) | 0.4999 | 0.4999 | 0.45 to 0.55 |
| Spread tracking error (%) | 0.0026 | 0.0028 | 0.05 |

With the comparator's offset read in each calibration, the worst stored code is the one that the offset's
fraction of a code and the spread put below vctrl, and every relock meets 1 us with at least 22% margin. Before
the offset calibration the same cases took 0.721, 0.990 and 1.207 us (design note on the relock with the worst
stored code).

## Against the transistor runs

The `loop` bench runs the model from the state of its transistor runs (vctrl, vc1, the band, the trim, and how
far the first feedback edge sits from its reference edge) with the same seeds, once with no step and once with
each of the steps of -100 and +100 ps. The model's response to a step is its stepped run's phase error less that of
its run with no step, cycle by cycle, and it is compared with the transistors' response to the same step, taken
the same way (`model_error_pct`, the largest difference over the transistors' correction, worst step). A model
whose -100 ps run does not correct at all reads 100% against transistors that correct both ways alike.

The bench fits the model's parameters itself: the retimer delay of its delay fit, the detector and pump
characteristic at the trim with vc1 held at the window centre (gain, offset and reset overlap), the dead zone
from the same deck at static offsets with the modulus held, at the same trim, each side's static current at the lock voltage, and the filter's nominal values from
`loop_filter` with the corner's spread. Every run of the bench, the characteristic and the model's pump current
take the trim that the logic chooses for the kept band. The bench measures Rs and the pump's static currents at
code 8 at the voltages of the two holds, reads the counter from the band's tuning curve at each hold, applies the
trim calculator's rule and prints the result as `trim`. `tests/test_logic.py` holds that rule, as
`pllbench/linear.py` computes it, against `rtl/trim_calculator.sv` in Icarus.

The ring's table is the kept band's tuning curve scaled through the point measured inside the core at the first
guess of the lock voltage. The core's loads slow the ring by a nearly fixed ratio, so we scale the curve rather
than splice the point into it. A spliced point sits 1112 ppm (tt) to 1472 ppm (ff) off the curve, and the segment
next to it then carries that offset as slope. At ff it gave 3.23 GHz/V at the lock voltage, where the ring in the
transistor runs moved as 2.78 GHz/V (design note on the ten-cycle gap). The bench prints the scaled table's slope
as `model_kvco_ghz_per_v`.

The bench also holds the model against its settling run. The model starts from that run's own state at the close
(vctrl, vc1 and the phase error on the first compared reference edge, about 300 ps), with the same band, trim and
table, and with the modulator clocked as many times as the settling run's had been before the close
(`advance` of `run_from_state`). The bench refuses a model run whose moduli differ from the settling run's in any
compared cycle, because one modulus apart moves the feedback edge by a whole oscillator period (267 ps). Over the
first microsecond after the close (312 reference cycles, several times R1 C1, which is 165 ns with nominal values),
`model_settling_error_pct` is the largest difference of the phase error, as a share of the starting step. The
settling run's behavioural ring (`d_osc`) follows the same scaled table, so both comparisons take one table. In
the runs below the settling run still followed the spliced table, and the settling comparison took it too.

| Figure | tt | ff |
|---|---|---|
| Trim chosen by the logic | 7 | 7 |
| Phase error taken off in ten cycles after -100 / +100 ps, transistors (ps) | -45.8 / +45.3 | -49.8 / +49.5 |
| The same, model with the scaled table (ps) | -45.2 / +45.2 | -50.7 / +50.7 |
| The same, model with the spliced table (ps) | -46.9 / +46.9 | -56.7 / +56.5 |
| `model_error_pct`, scaled table | 3.3 | 2.6 |
| `model_error_pct`, spliced table | 3.8 | 14.3 |
| Slope of the model's table at the lock voltage, scaled / spliced (GHz/V) | 2.94 / 3.07 | 2.80 / 3.23 |
| `model_settling_error_pct` | 1.5 | 0.8 |

The scaled table's rows are from `signoff sim signoff/fabric_pll.toml loop --corner tt` and `--corner ff` at
commit 7337e1c. The spliced table's rows are from the same commands on the working tree that became that commit,
before the scaled table was added, and the two agree on every other figure but the CPU time. All are on the schematic and the
model, with the circuits of commit f99896c. The worst cycle of the settling comparison is the fifth after the
close at both corners (4.6 ps at tt, 2.4 ps at ff).
