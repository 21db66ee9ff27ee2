# Fabric clock generator datasheet

The fabric clock generator is a spread-spectrum fractional-N PLL that makes the 3.75 GHz fabric clock of a
network-switch die from a 312.5 MHz reference. It spreads the output 0.5% down in a triangle of 8192 reference
cycles (about 38 kHz), calibrates itself at power-up, and keeps its codes in standby so that a tile relocks fast.
It is built on ASAP7 at 0.7 V and is pre-layout. Every analog block is a hand-written transistor schematic for
ngspice, and only the logic (`pll_logic`, SystemVerilog) is placed and routed.

Note that sign-off is still open. The last whole sign-off run ended SIGNOFF OPEN with every open row on the pending
list. One binding row (`range_low_crossing`) is missed and others are not built yet, so the block is not released.
The section Unmet and stretch rows lists them.

## Design

### The loop

A tristate phase-frequency detector drives a current-steering charge pump with a dump buffer, which feeds a passive
second-order filter (R1 3.3 kΩ from vctrl to vc1, C1 50 pF on vc1, C2 2 pF on vctrl). The pump has 16 trim codes in
geometric steps of 10% from 12 to 50 µA. The oscillator is a three-stage current-starved inverter ring with a 4-bit band
bank. Its reference current is the sum of a copy of vctrl and a copy of VDD/2 across resistors of one kind, so the
gain is linear in vctrl and the fine range is the same fraction of the frequency in every band. The ring and its
control path run at eight times the current that the frequency alone needs, to lower the jitter. An inverter-chain
buffer drives clk_out and the divider.

The divider is a TSPC 2/3 cell at the oscillator rate, followed by three static 2/3 cells with range extension, and
divides by 6 to 31. A transistor flop retimes its output on the oscillator clock, which gives div_clk. A 6-bit DAC,
ratiometric to VDD, presets both filter nodes, and a window comparator compares vctrl with 20/64 VDD, 44/64 VDD and
the DAC tap on every reference edge. A beta multiplier with a start-up circuit biases the core and stays on as a
trickle in standby.

The loop is designed for a 4 MHz bandwidth. At the lock voltage the ring's gain was 2.94, 2.73 and 2.80 GHz/V at
tt, ss and ff in the `loop` bench of the CI run of commit b275f55 (schematic).

### Band search and loop-gain trim

The technique that sets this design apart is the temperature-aware calibration of the CSU (Low-Jitter 0.1-to-5.8
GHz Clock Synthesizer for Area-Efficient Per-Port Integration, Section 2). The band is searched at a preset control
voltage chosen from the TEMPERATURE register, so that the kept band has headroom in the direction in which the
die's heating or cooling will move vctrl. The preset is DAC code 29 below 28 °C, 31 below 55 °C, 33 below 83 °C and
35 above. At that preset the search tries band 8 and then adds 4, 2 and 1, keeping a bit whenever the divider count
over 64 reference cycles at a ratio of 12 is at most 64 (3.75 GHz). It then keeps whichever of the last band kept
and the lowest band that ran fast has the count nearer 64, ties going to the lower band. For example, a ring that
gives 66 counts in band 8, 51 in band 4, 58 in band 6 and 62 in band 7 ends with bands 7 and 8 both two counts from
64, and band 7 is kept.

The pump trim follows with the loop still open and the divider at 8. The DAC keeps vc1 at the search's preset
code P while its switch onto vctrl opens, and the pump, at trim code 8 whatever code it had before, is first held
with its up side on and then with its down side on, each for 32 cycles of settling and 256 counted cycles. vctrl
then sits at vc1 + Iup Rs and at vc1 - Idn Rs, Rs being R1 with the ladder's output resistance and the switch
(Rs / R1 = 1.071), so the difference of the two counts reads (Iup + Idn) Rs Kvco, the product that sets the
bandwidth, with the pump's mismatch, the resistor spread and the ring's gain in it. Before the holds the pump idles
with both presets on so that its matching loop settles, and through the holds the sink's gate is held on its
capacitor. With delta = count_up - count_dn and sum = count_up + count_dn, the logic sets

    trim = the number of steps s (0 to 14) with TRIM_TARGET x RATIO / 12 >= delta x 1.1^(s - 7.5)
    code = clamp(P + round(66 (64 RATIO - sum) / (8 delta)), 20, 44)

where 66 is the nominal (Iup + Idn) Rs at trim 8 in quarter DAC codes, and the loop closes from that code. At a
ratio of 12 the sum aims at 768. The logic takes RATIO to 1/256 in both. Either
code that had to be clamped sets its bit in LIMITS. The target of 46 counts is the middle of the loop gains that
the bandwidth and phase margin rows allow over the passive spread, so that the trim's whole error of 18% either way
(counts, step, the gain's curvature, switch and matching) still meets them.

Before the close, the DAC tap walks against the held filter to read the comparator's offset in whole codes, so that
the code stored at standby is not moved by it. The divider is then restarted on a reference edge, one divider cycle
of 13 aligns the feedback edge behind its reference edge, and the pump turns on at the falling reference edge once
six cycles show no detector pulse.

### Modulator and spread

The ratio is one word with 5 integer and 24 fraction bits, 12.0 by default. A 24-bit third-order single-loop
delta-sigma modulator with error feedback of (1 - z^-1)^3 and a floor quantiser adds -3 to +4 to the integer part,
so the divider sees 9 to 16 at 12.0 and 8 to 15 at 11.94. The modulator and the spread profile run on div_clk, so
the moving ratio word never crosses a clock domain. The modulator's error states load from the seed registers at
reset, zero by default, so at exactly 12.0 the modulator is silent and every divider cycle is 12. An LSB dither can
be turned on and is off by default.

With spread enabled, the profile starts once lock is asserted. Its offset rises by 246 LSB of the fraction every
divider cycle for 4096 cycles and falls back over the next 4096, so the ratio moves from 12.0 down to 11.93994
(0.5005%) and back in 8192 cycles. When spread is turned off or lock is lost, the offset ramps back to zero at the
same rate instead of jumping.

### Standby and fast relock

Standby from lock first finds the locked control voltage to one DAC code in six steps against the comparator, with
the loop still closed, and stores that code less the comparator offset together with the TEMPERATURE register. The
core is then turned off apart from the bias trickle, while the band, trim and stored codes stay in the logic. On
wake, both filter nodes are preset for 0.1 µs to

    wake code = stored code + round(DRIFT x (TEMPERATURE - stored temperature) / 256)

and the loop closes from there without a search. If the wake code lies outside the window (codes 20 to 44), or the
comparator flags vctrl near a rail after the close, the search and trim rerun.

## Ports

There is no single netlist that holds both halves. The top is the transistor core `pll_core` and the logic
`pll_logic` joined as below, and its pins are these.

| Name | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 312.5 MHz reference. It is `ref_clk` on `pll_logic` and `ref` on `pll_core`, and both must be driven from the one net |
| clk_out | out | 1 | 3.75 GHz output. The 20 fF pin load is inside the core's netlist (`oscillator_core`), so the figures below include it |
| rst_n | in | 1 | Asynchronous reset, active low, released in each clock domain on its second clock edge |
| standby | in | 1 | Standby request with codes retained, synchronised to ref_clk |
| reg_addr | in | 5 | Register address |
| reg_wdata | in | 32 | Register write data, taken on the rising edge of ref_clk while reg_we is high |
| reg_we | in | 1 | Register write enable |
| reg_rdata | out | 32 | Register read data, one cycle after the address |
| lock | out | 1 | Lock status, also STATUS bit 0 |
| cal_fail | out | 1 | Calibration failure, also STATUS bit 1 |
| vdd | supply | | Analog supply of `pll_core`, 0.7 V ±5% |
| vss | supply | | Ground |

`pll_logic` is RTL and has no supply pin. Its supply comes with the standard cells when it is placed and routed.
The two halves are joined by these nets.

| Net on `pll_logic` | Pin on `pll_core` | Direction | Width | Description |
|---|---|---|---|---|
| en | en | logic to core | 1 | Enables the bias, DAC and comparator |
| en_vco | en_vco | logic to core | 1 | Enables the ring, and holds div_clk low while it is low |
| en_pump | en_pump | logic to core | 1 | Enables the pump. It changes on the falling edge of ref_clk |
| preset_vc1 | preset_vc1 | logic to core | 1 | DAC drives vc1 to its tap |
| preset_vctrl | preset_vctrl | logic to core | 1 | DAC drives vctrl to its tap |
| hold_up, hold_dn | hold_up, hold_dn | logic to core | 1 each | Detector input holds: 00 normal, 10 up held on, 01 dn held on, 11 idle |
| track | track | logic to core | 1 | Pump's matching loop drives the sink's gate; low only through the trim's two holds |
| code[5:0] | code5..code0 | logic to core | 6 | DAC code |
| band[3:0] | band3..band0 | logic to core | 4 | Oscillator band |
| trim[3:0] | trim3..trim0 | logic to core | 4 | Pump trim |
| modulus[4:0] | p4..p0 | logic to core | 5 | Divider modulus for the next cycle, set just after each rising edge of div_clk |
| div_clk | div_clk | core to logic | 1 | Retimed divider output |
| up, dn | up, dn | core to logic | 1 each | Detector outputs, sampled on the falling edge of ref_clk |
| near_low, near_high, above | near_low, near_high, above | core to logic | 1 each | Window comparator outputs, synchronised in the logic |

## Registers

Registers are 32 bits wide, written on the rising edge of ref_clk and read one cycle after the address. Writes to
read-only registers and to unused addresses are ignored, and unused addresses and bits read 0.

| Address | Name | Bits | Field and description | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | enable. Setting it starts a calibration, and clearing it powers everything down | 0 | RW |
| | | 1 | spread enable | 0 | RW |
| | | 2 | LSB dither of the modulator | 0 | RW |
| | | 3 | start, a whole calibration from the bias on, which also clears cal_fail | 0 | W, reads 0 |
| 0x01 | RATIO | 28:24 | ratio, integer part. A write outside 10.24 to 14.08 is refused, the ratio kept and LIMITS bit 2 set. The calibration aims at RATIO x 312.5 MHz | 12 | RW |
| | | 23:0 | ratio, fraction | 0 | RW |
| 0x02 | TEMPERATURE | 7:0 | die temperature in whole °C, which selects the search preset and sets the wake code | 25 | RW |
| 0x03 | DRIFT | 7:0 | drift coefficient, signed, LSB 1/256 DAC code per °C | 0 | RW |
| 0x04 | SEED1 | 23:0 | modulator error seed 1 | 0 | RW |
| 0x05 | SEED2 | 23:0 | modulator error seed 2 | 0 | RW |
| 0x06 | SEED3 | 23:0 | modulator error seed 3 | 0 | RW |
| 0x07 | TRIM_TARGET | 7:0 | count difference of the two holds that the trim aims at, at a ratio of 12 (scaled by RATIO / 12) | 46 | RW |
| 0x08 | STATUS | 0 | lock | 0 | RO |
| | | 1 | cal_fail | 0 | RO |
| | | 2 | cal_valid, set when a code was stored in lock and the band and trim are still the ones it was stored with | 0 | RO |
| | | 3 | rerun, set while the rerun count is not zero | 0 | RO |
| | | 7:4 | band | 8 | RO |
| | | 11:8 | trim | 8 | RO |
| | | 17:12 | stored control code | 32 | RO |
| | | 23:18 | DAC code on the pins | 32 | RO |
| | | 28:24 | sequencer state (table below) | 0 | RO |
| 0x09 | TRIM_COUNTS | 11:0 | divider edges with dn held on (count_dn) | 0 | RO |
| | | 23:12 | divider edges with up held on (count_up) | 0 | RO |
| 0x0a | STANDBY | 7:0 | temperature stored with the code | 0 | RO |
| | | 13:8 | wake code | 32 | RO |
| | | 14 | wake code inside the window (20 to 44) | 0 | RO |
| | | 18:16 | comparator offset read by the last calibration, signed, in DAC codes | 0 | RO |
| | | 19 | the offset walk reached its end (three codes), so the offset may be larger | 0 | RO |
| 0x0b | LIMITS | 0 | the last trim code was clamped, cleared when the next trim starts | 0 | RO |
| | | 1 | the last preset code was clamped, cleared when the next trim starts | 0 | RO |
| | | 2 | the last RATIO write was refused, cleared by the next accepted one | 0 | RO |
| | | 4:3 | rerun count, cleared by 65536 cycles of lock in all since the last rerun (standby included) or by a calibration started by reset or register | 0 | RO |

The sequencer state in STATUS bits 28:24 reads as follows.

| Code | State | Code | State | Code | State |
|---|---|---|---|---|---|
| 0 | IDLE | 6 | TRIM_COUNT | 12 | STORE |
| 1 | BIAS | 7 | TRIM_CALC | 13 | PARK |
| 2 | PRESET | 8 | APPROACH | 14 | STANDBY |
| 3 | SEARCH_GUARD | 9 | HOLD | 15 | WAKE |
| 4 | SEARCH_COUNT | 10 | CLOSE | 16 | FAIL |
| 5 | TRIM_SETTLE | 11 | RUN | 17 | OFFSET |
| 18 | TRIM_MATCH | | | | |

The product's set-up writes TEMPERATURE and DRIFT, and RATIO and the seeds if it needs them, and then sets enable.
The seeds must only change while the loop is open, because the modulator keeps its states XORed with them. A RATIO
write outside 10.24 to 14.08 (words 171798692 to 236223201) is refused, so that every modulus stays inside the
divider's 6 to 31 after the spread and the modulator's -3 to +4. The search aims at 64 x RATIO / 12 counts, the
preset at RATIO x 312.5 MHz and the trim at TRIM_TARGET x RATIO / 12, so every accepted ratio calibrates and locks
with the loop gain of 12.0. A RATIO write in lock that the band can't follow takes vctrl to a rail and reruns the
calibration, which counts as a rerun. Setting start after such a write calibrates at once and clears the count.
Every figure in this datasheet was taken at a ratio of 12.0, with the spread where stated, except the logic bench's
cases at 10.24 and 14.08 (document Logic, section Ratios).

## Operating modes

### Power-up and calibration

Setting enable in CONTROL starts the calibration, and every step runs on ref_clk.

| Step | en, en_vco, preset_vc1 (and preset_vctrl where it differs) | Divider | Reference cycles |
|---|---|---|---|
| Bias | 1, 0, 0 | | 32 |
| Preset for the search | 1, 1, 1 | 12 | 32 and the acknowledge |
| Band search, four steps | 1, 1, 1 | 12 | 4 x (8 + 64) |
| Matching loop settles at trim 8, pump idle | 1, 1, 1 | 8 | 48 and the acknowledge |
| Up held on, then down held on, vc1 preset only | 1, 1, 1 and 0 | 8 | 2 x (32 + 256) |
| Trim arithmetic | 1, 1, 1 | 8 | 28 |
| Preset of the interpolated code | 1, 1, 1 | 12 | 48 and the acknowledge |
| Comparator offset walk, filter holding the code | 1, 1, 0 | 12 | 8 a step, 18 to 34 |
| Hold, then restart on a reference edge | 1, 0 then 1, 1 then 0 | 12 | 2 |
| Alignment, pump on | 1, 1, 0 | 13 once, then the modulator | about 13 |

If every search step ran fast, band 0 is measured as a fifth step. Each step waits for the divider side to
acknowledge its word, so a slow bias only delays the search. The cold start took 4.00, 4.00 and 3.94 µs to within
100 ppm at tt, ss and ff (row `cold_start`, CI run of commit b275f55, real-number model with
the RTL).

### Lock

The lock detector runs while the pump is on. up and dn pass two flops on the falling reference edge, and a sample
with either high is a wide sample.

| Event | Condition |
|---|---|
| Lock asserted | 256 clean samples in a row, and four 64-cycle windows in a row whose divider edge count is 63 to 65 |
| Lock lost | four wide samples in a row, a window two or more edges off 64, or a near-rail flag |
| Near-rail flag | near_low or near_high on four rising reference edges in a row |

A near-rail flag in closed loop, or a close that can't align, reruns the search and trim and counts a rerun.
The closed-loop `loop` bench of the CI run of commit b275f55 (schematic, behavioural
oscillator and divider in the settling run) gave these operating points.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band kept by the search | 5 | 5 | 3 |
| Trim chosen by the logic's rule | 6 | 7 | 6 |
| Lock voltage, DAC code preset | 0.2914 V, 27 | 0.3821 V, 37 | 0.3324 V, 29 |
| Preset of vctrl and vc1 to within 1/128 VDD (ns) | 48.2 | 79.2 | 31.5 |
| Settling to 100 ppm after the close with a 300 ps step (ns) | 526 | 481 | 394 |

### Spread on and off

Setting spread enable starts the triangle at the next lock. Clearing it, or a loss of lock, brings the ratio back
to 12.0 at the profile's own rate, and the profile restarts from zero after every close. The depth and tracking are
the rows `spread_depth_low`, `spread_depth_high` and `spread_tracking` below.

### Standby and relock

Asserting standby from lock runs the six-step code search (eight cycles a step), stores the code, the temperature
and cal_valid only if lock still holds at the end, turns the pump off, opens the loop and, eight cycles later,
drops en and en_vco. div_clk stays low in standby. The bias trickle keeps the beta multiplier warm, and the
oscillator's two resistor strings stay on, which is most of the standby power.

Releasing standby with cal_valid set presets the wake code and closes the loop without a search. Software should
write the present die temperature into TEMPERATURE before it releases standby, so that DRIFT can move the wake
code. A wake code outside 20 to 44 reruns the search and trim at once. Standby asserted while the logic is
calibrating or closing turns everything off at once and stores nothing, and the next wake runs the whole
calibration. Relock took 0.641, 0.786 and 0.736 µs, and relock with a forced search 4.38, 4.21 and 4.24 µs, at tt,
ss and ff (rows `relock` and `relock_with_search`, CI run of commit b275f55, real-number model
with the RTL).

### Calibration failure

cal_fail is set, the core turned off and the sequencer stopped in FAIL when:

- a third near-rail flag, or a third close that can't align, comes while the rerun count stands at two (the count
  clears after 65536 cycles of lock in all since the last rerun, counted across standby and wake, or on a
  calibration started by reset or register),
- the trim's two counts differ by zero or less, which means an oscillator that does not tune,
- the divider side does not acknowledge a word within 255 reference cycles (no div_clk).

Only start or enable begin another calibration. The logic bench's `cannot_calibrate` case (every band at half
speed) ends in cal_fail after two reruns, its `flag_after_every_lock` case (a flag that returns after every lock)
ends in cal_fail after two reruns, and its `no_divider` case ends in cal_fail without a rerun (the run of the logic
bench around the real-number model with the architecture's first-cut parameters that the document Logic records in
its section Verification).

## Electrical characteristics

Every figure in this datasheet is from the CI run on a clean clone of commit b275f55 (`.ci/run` with an empty
HOME, eight cores, whole `signoff run`, 3793 s (63.2 minutes), last line SIGNOFF OPEN), called "CI run of commit b275f55" below,
unless another run is named. The source column says whether a figure comes from the schematic (every block as
transistors with estimated wire loads, no layout), the real-number model or the linear model fitted to the
schematic, an estimate, or the routed layout. The corners are tt (25 °C, 0.7 V, passives at nominal), ss (110 °C,
0.665 V, passives 1.2 times nominal) and ff (0 °C, 0.735 V, passives 0.8 times nominal). Every local net carries
0.15 fF. The oscillator rows run at 0 and 110 °C at every corner and give the worse of the two. The least margin is
the distance from the worst figure to its limit, negative where the figure misses it. A row that stands at one
corner has its figure in that corner's column alone, and the logic's rows, which simulate no transistor corner,
stand in the tt column. `make results` writes the table from a run's `values.csv`.

<!-- results table: generated by tools/results_table.py from the CI run on a clean clone of commit b275f55 (`.ci/run` with an empty HOME, eight cores, 3793 s (63.2 minutes), last line SIGNOFF OPEN with every open row in `signoff/pending`) -->
The figures below are from the CI run on a clean clone of commit b275f55 (`.ci/run` with an empty HOME, eight cores, 3793 s (63.2 minutes), last line SIGNOFF OPEN with every open row in `signoff/pending`), and the table was generated from that run's `values.csv` by `tools/results_table.py`.
The `standby_power` row alone is not from that run: it is the same tool's line for the values of `signoff sim` of the `standby` bench at tt, ss and ff on commit fe43b3b.

| Row | Limit | tt | ss | ff | Least margin | Source |
|---|---|---|---|---|---|---|
| `range_low` (GHz) | at most 3.2 | 2.857 | 2.752 | 3.004 | 0.1963 at ff | schematic |
| `range_high` (GHz) | at least 4.4 | 6.117 | 5.606 | 6.784 | 1.206 at ss | schematic |
| `band_overlap` (%) | at least 3 | 16.21 | 16 | 16.11 | 13 at ss | schematic |
| `range_low_crossing` (GHz) | at most 3.2 |  | 4.111 |  | -0.9111 at ss, pending: the ring's current is a voltage across resistors, so it follows the resistor spread | schematic |
| `range_high_crossing` (GHz) | at least 4.4 |  |  | 4.512 | 0.1117 at ff | schematic |
| `bandwidth_low` (MHz) | at least 3 | 3.719 | 3.709 | 4.14 | 0.7089 at ss | linear model fitted to the schematic |
| `bandwidth_high` (MHz) | at most 5 | 4.267 | 4.417 | 4.48 | 0.5202 at ff | linear model fitted to the schematic |
| `phase_margin` (deg) | at least 50 | 63.89 | 67.12 | 58.15 | 8.153 at ff | linear model fitted to the schematic |
| `bandwidth_low_mismatch` (MHz) | at least 3 | no figure | no figure | no figure | pending: the trim now reads | schematic |
| `bandwidth_high_mismatch` (MHz) | at most 5 | no figure | no figure | no figure | pending: as bandwidth_low_mismatch | schematic |
| `phase_margin_mismatch` (deg) | at least 50 | no figure | no figure | no figure | pending: as bandwidth_low_mismatch | schematic |
| `relock` (us) | at most 1 | 0.6408 | 0.7856 | 0.7363 | 0.2144 at ss | real-number model with the RTL, fitted to the schematic |
| `relock_with_search` (us) | at most 5 | 4.38 | 4.21 | 4.245 | 0.6198 at tt | real-number model with the RTL, fitted to the schematic |
| `cold_start` (us) | at most 5 | 3.999 | 4 | 3.941 | 0.9998 at ss | real-number model with the RTL, fitted to the schematic |
| `spread_depth_low` (%) | at least 0.45 | 0.4996 | 0.4999 | 0.4993 | 0.04932 at ff | real-number model with the RTL, fitted to the schematic |
| `spread_depth_high` (%) | at most 0.55 | 0.4996 | 0.4999 | 0.4993 | 0.05015 at ss | real-number model with the RTL, fitted to the schematic |
| `spread_tracking` (%) | at most 0.05 | 0.002335 | 0.002559 | 0.00203 | 0.04744 at ss | real-number model with the RTL, fitted to the schematic |
| `jitter` (ps) | at most 15 |  | 12.98 |  | 2.022 at ss | estimate from the schematic's impulse sensitivity and noise |
| `jitter_low_bandwidth` (ps) | at most 15 |  | no figure |  | pending: not built yet | estimate from the schematic's impulse sensitivity and noise |
| `reference_spur` (dBc) | at most -32 | -71.58 | -70.89 | -67.5 | 35.5 at ff | estimate, detector, pump and filter on the schematic |
| `lock_typical` (ppm) | at most 20 | 4.151 |  |  | 15.85 at tt | settling run: schematic with a behavioural oscillator and divider |
| `lock` (ppm) | at most 20 | 4.151 | 2.008 | 3.283 | 15.85 at tt | settling run: schematic with a behavioural oscillator and divider |
| `lock_transistor_count` | at most 0 | 0 | 0 | 0 | 0 at tt | transistor runs, schematic |
| `lock_transistor_correction` | at most 0 | 0 | 0 | 0 | 0 at tt | transistor runs, schematic |
| `analog_power` (mW) | at most 28 | 3.294 |  |  | 24.71 at tt | transistor runs, schematic |
| `model_agreement` (%) | at most 20 | 2.612 | 9.716 | 2.472 | 10.28 at ss | real-number model against the transistor runs |
| `model_agreement_settling` (%) | at most 20 | 2.068 | 1.171 | 0.8191 | 17.93 at tt | real-number model against the settling run |
| `standby_power` (uW), stretch | at most 100 | 46.3 | 33.86 | 64.67 | 35.33 at ff | schematic |
| `static_phase_error` (ps), stretch | at most 30 | no figure | no figure | no figure | pending: stretch row without a figure at ss and ff | schematic |
| `range_low_double_wire` (GHz), stretch | none | 2.808 | 2.623 | 2.971 | none | schematic |
| `range_high_double_wire` (GHz), stretch | none | 6.218 | 5.521 | 6.889 | none | schematic |
| `phase_margin_double_wire` (deg), stretch | none | no figure | no figure | no figure | pending: stretch row without a figure at ss | linear model fitted to the schematic |
| `static_phase_error_double_wire` (ps), stretch | none | no figure | no figure | no figure | pending: as static_phase_error | schematic |
| `logic_bench` | at most 0 | 0 |  |  | 0 at tt | RTL in Icarus around the real-number model |
| `logic_reset` | at most 0 | 0 |  |  | 0 at tt | RTL in Icarus around the real-number model |
| `logic_setup_slack` (ns) | at least 0 | 0.0784 |  |  | 0.0784 at tt | routed layout (stock OpenROAD flow) |
| `logic_hold_slack` (ns) | at least 0 | 0.0181 |  |  | 0.0181 at tt | routed layout (stock OpenROAD flow) |
| `logic_routing` | at most 0 | 0 |  |  | 0 at tt | routed layout (stock OpenROAD flow) |
| `logic_area` (um2), stretch | none | 2469 |  |  | none | routed layout (stock OpenROAD flow) |
<!-- end of results table -->

The lock rows come from two runs in place of one, because the whole transistor loop costs over 30 minutes of CPU
time a corner. The settling run has every block as transistors except the oscillator and the divider, which are
behavioural and fitted at that corner, and runs 1.2 µs from the DAC preset with a 300 ps phase step. The transistor
runs start the whole transistor core in lock three times, with no step and with phase steps of -100 and +100 ps,
and run ten reference cycles. Each stepped run is judged against the run with no step at the same instants, which
takes out the phase lead and drift that the runs share. The whole transistor loop of 1.2 µs from the preset was
run once at tt, outside CI (`make loop-transistors CORNER=tt`, schematic), on the circuits of commit 0e3ead8, before the oscillator was scaled and
the detector's reset redrawn. It locked to 1.82 ppm over the last 64 reference cycles with no miscounted divider
cycle. It has not been run on the present circuits.

Note that `analog_power` is the supply of `pll_core` alone and does not include the logic. The DAC ladder stays on
in lock and draws 1.0 to 1.7 mW at tt at the window's codes other than 32 (the `blocks` bench's walk of the codes,
schematic), which is part of that figure (pending list, `dac_ladder_enable`).

## Routed logic

The logic (`pll_logic`, 7636 cells after synthesis) goes through the kit's stock OpenROAD flow with one
script (`flow/run.sh`) and is timed afterwards by our own OpenSTA script on the routed netlist with its extracted
parasitics, one Liberty corner at a time, with the 5% derate of the constraints. ref_clk is constrained at 3.2 ns
and div_clk at 1.6 ns. The paths that cross between them must arrive within 1.6 ns, because the control words wait
for a synchronised request and the edge count crosses in Gray code, and hold is not checked across them. The
asynchronous inputs (the reset, standby, the comparator flags and the sampled up and down pulses) enter through
two-flop synchronisers and are cut at the first flop. The flow maps to RVT and LVT cells, because with RVT alone
the modulator's loop missed div_clk by 192 ps at the slow corner (design note on the modulator's loop at the flow's
slow corner).

| Figure | Slow corner (SS, 0.63 V, 100 °C) | Fast corner (FF, 0.77 V, 25 °C) | Limit |
|---|---|---|---|
| Worst setup slack (ns) | 0.0784 | 0.7617 | at least 0 |
| Worst hold slack (ns) | 0.0753 | 0.0181 | at least 0 |
| Routing, antenna and electrical violations | 0 | | 0 |
| Layout area, 49.69 µm by 49.69 µm (µm²) | 2469 | | stretch, no limit |

These figures are from the `flow` bench of the CI run of commit b275f55 (routed layout, 36.2 CPU minutes on one
core). The hold trim, the rerun limit, the ratio check and the synchronous clear took the layout from 2221 to about
2469 µm², and detailed routing from about 17 to about 24 CPU minutes (design note on the flow bench that ran past its 40 minutes).
The flow's `make lvs` fails as installed, so the layout is not compared with the netlist. A design that global
routing leaves with negative slack is not routed further, and the bench then prints the global router's slack,
which costs about 6 CPU minutes in place of 25.

![Routed logic, metal layers M1 to M7](plots/routed_logic.png)

The picture shows the routed logic's metals, M1 grey, M2 blue, M3 red, M4 green, M5 purple, M6 orange and M7
cyan, drawn by `flow/plot.py` (as `make flow-plot` does) from the final layout of the run at commit 493c04d, before
the hold trim and the logic's limits were added. It was not drawn again.

## Plots

![Tuning curves of every band at tt, ss and ff](plots/tuning_curves.png)

The tuning curves show every band's frequency against vctrl across the window from 20/64 to 44/64 VDD at tt, ss and
ff, with the 3.2 to 4.4 GHz range shaded. They are drawn from the grids that the `blocks` bench measured at each
corner's own temperature in the CI run of commit b275f55 (schematic).

![Lock transient of the settling run at tt](plots/lock_tt.png)

The lock transient shows vctrl and vc1 from the DAC preset through the close with the 300 ps step, and the
frequency error over a sliding 100 ns fit, from the settling run at tt of the CI run of commit b275f55 (schematic
with a behavioural oscillator and divider).

![Phase noise by source at ss](plots/phase_noise_ss.png)

The phase-noise plot shows each source's contribution to the output phase noise at ss and their total. It was drawn
by `python3 -m pllbench.jitter --corner ss` from the parameter file that the `blocks` bench wrote at ss in the CI
run of commit b275f55, and it integrates to 12.98 ps rms (estimate from the schematic).

## How the figures are estimated

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter and phase noise
are estimates and not simulated jitter. At ss the `blocks` bench measures the ring's impulse sensitivity from fifty
5 aC charge kicks in one transient of `oscillator_core` at the kept band and lock voltage. Each ring device's
drain-current noise comes from `.noise` with the device frozen at 16 phases of the cycle, and the two are combined
in the cyclostationary treatment of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators),
with flicker upconverted through the sensitivity's mean. The control path, the bias and the VDD/2 reference are
read by `.noise` as frequency noise through the measured gain. The pump and R1 are read at the filter node in lock,
with the pump's share scaled by the reset-overlap duty, and the modulator's noise comes from its own sequence with
the bench seeds. Each source passes through the linear loop (1 - H for the oscillator, N H for the pump and the
modulator) and is integrated from 10 kHz to 156 MHz. The divider's and retimer's own noise and the reference
clock's jitter are not in the estimate, and the kick size has not been shown to converge (pending list,
`jitter_kick_size`). The sources at ss, from the CI run of commit b275f55 (estimate from the
schematic), were these.

| Source | Ring switches and tails | Control path | Bias | VDD/2 divider | Pump | R1 | Modulator | Total |
|---|---|---|---|---|---|---|---|---|
| Jitter (ps rms) | 7.82 | 8.08 | 5.65 | 2.37 | 1.62 | 0.78 | 1.05 | 12.98 |

The reference spur comes from the detector, pump, filter and bias on transistors in lock at the kept band, with
every load that `pll_core` puts on vctrl, the modulus held at 12 and the feedback edge at the offset of zero net
charge. The ripple on vctrl at the reference frequency is turned into a spur through the measured oscillator gain.
The ripple was 56.1, 65.4 and 94.5 µV at tt, ss and ff in the CI run of commit b275f55
(schematic), and most of it is the window comparator's kickback at the reference edges rather than the pump. The
product's modulator moves the feedback edge, which this deck does not do yet (pending list, `spur_with_modulator`).

Bandwidth and phase margin come from the linear model (Python with numpy, scipy and control), whose parameters the
`blocks` bench fits to block simulations of the schematic at the same corner. It evaluates every band whose range
meets the output range of 3.2 to 4.4 GHz, at both window thresholds and the centre, with the trim that the logic
would choose, and reports the worst. It takes nominal pump matching, so the spread of a real part is not in these
rows, and the `mismatch` bench judges that spread. Bandwidth is the −3 dB frequency of the closed-loop jitter
transfer, not the open loop's unity-gain frequency, which is lower.

Cold start, relock, relock with search and spread come from the real-number model of the core (SystemVerilog, event
driven, with the filter solved in closed form) running with `pll_logic` itself, on parameters that the `blocks`
bench fits to the schematic at the same corner. Within 100 ppm means that the least-squares frequency over the 32
reference cycles before each oscillator edge stays within 100 ppm of 3.75 GHz from that edge to the end of the
record. The relock figure is the worst of six wakes on the worst codes that standby can store, with the comparator
offset at ±20 mV and standby entered at 12.0 and at the bottom of the spread. The relock with search calibrates at
0 °C and wakes at 110 °C with a drift enlarged until the kept band needs two codes above the window, because the
measured drift keeps a part calibrated at 0 °C inside the window at 110 °C. The spread figures come from one whole
triangle in windows of 64 reference cycles. The model's agreement with the transistors is the rows
`model_agreement` and `model_agreement_settling`.

## Unmet and stretch rows

A binding row in this table keeps the block from release.

| Row | Status | Best figure | Reason |
|---|---|---|---|
| `range_low_crossing` | not met | 4.111 GHz at 0 °C and 3.967 GHz at 110 °C against at most 3.2 GHz, and no band holds 3.75 GHz (CI run of commit b275f55, `oscillator` bench, schematic) | The ring's current is a voltage across resistors, so it follows the resistor spread. At ss with the passives at 0.8 the lowest band starts too high. The fifth band bit for a span of about 3 : 1 is not built yet |
| `bandwidth_low_mismatch`, `bandwidth_high_mismatch`, `phase_margin_mismatch` | not met | no figure, because 10 of 20 seeds at tt, 8 at ss and 11 at ff leave no trim. The seeds that trimmed gave 2.89 to 5.62 MHz at tt, 2.60 to 5.06 MHz at ss and 3.08 to 5.45 MHz at ff, and at least 51.2 degrees (`mismatch` bench under `signoff sim` on commit b4d1942, linear model on the schematic's currents) | The trim reads (Iup + Idn) Rs Kvco from the pump's two holds, but the pump matches only its replica, so under mismatch its currents at trim 8 spread over tens of microamps and many seeds leave no trim. Two attempts at the matched pump are recorded in the design note on the matched pump's attempts; neither is finished at every corner |
| `jitter_low_bandwidth` | not built yet | no figure yet | The estimate with the loop gain scaled to 3 MHz comes with the oscillator's quieter control path and kicks sized to the present ring |
| `static_phase_error` and `static_phase_error_double_wire` (stretch) | not met at tt, no figure at ss and ff | 52.9 ps at tt over 20 seeds against at most 30 ps. At ss 16 seeds and at ff 1 seed gave no figure (CI run of commit b275f55, `mismatch` bench, schematic) | The same pump: some seeds' pulses outlast a cycle, so the bench finds no quiet instant to measure their charge between |
| `standby_power` (stretch) | met | 64.7 µW at ff and 110 °C against at most 100 µW (`signoff sim` of the `standby` bench on commit fe43b3b, schematic) | |
| `logic_area` (stretch) | no limit | 2221 µm² (see Routed logic) | |
| `*_double_wire` (stretch) | no limit | see Electrical characteristics | printed beside the rows at 0.15 fF a net to show the move with doubled wire loads |

These open items of the pending list limit the figures above without being rows of their own.

| Item | Effect |
|---|---|
| `spur_with_modulator` | The spur deck holds the modulus at 12, while the product's modulator moves the feedback edge by about 188 ps rms, so the spur and the pump's noise duty are understated |
| `jitter_kick_size` | The impulse-sensitivity kicks were sized for the ring at an eighth of its present current, and the estimate has not been run with twice the kicks and phases |
| `window_drift_budget` | Supply drift has no budget yet, so the control window is not shown to hold every drift. A flag while running reruns the calibration |
| `dac_ladder_enable` | The DAC ladder stays on in lock and draws 1.0 to 1.7 mW at tt (the `blocks` bench's walk of the codes, schematic). A separate ladder enable needs a `vdac` port, a `pll_core` pin and a logic output |
| `bias_start_up_mismatch` | With 10 mV sigma on every bias device the power-up took 44 to 570 ns at tt and 53 to 474 ns at ss over ten seeds (bias deck run by hand, schematic), against the architecture's budget of 0.2 µs. The nominal schematic took 23 to 65 ns at every corner in the same deck |
| `pump_trim_top_ss` | With an ideal 5 µA reference, trim code 15 gives 48.5 µA at ss against 50.1 µA, and the worst code is 5.4% off its geometric step at ff (code 5), from the pump deck run by hand (`python3 -m pllbench.pump`, schematic) |
| `pump_sign_at_3ns` | At ss the -3 ns point of the detector and pump characteristic has the wrong sign (+1.35 µA, pump deck run by hand at ss, schematic), because divider wander puts feedback edges into the detector reset near a whole period. |
| `detector_idle_leak` | With both holds high at ss and 110 °C the detector's flop nodes leak and both outputs set together about every 40 ns of idle. A NOR that held the reset through the idle broke the operating point of the detector and pump decks at ff and was taken out (design note on the detector's idle) |
| `phase_margin_double_wire` at ss | With the wire loads doubled the detector and pump characteristic at ss no longer rises through zero exactly once within 1.5 ns since the detector gained its hold gates, so the `blocks` bench stops there. Not traced yet |
| `crossing_dac_enable_droop` | At ss with the passives at 0.8 the DAC's vlo moves by 0.229 mV over the codes (crossings run, `make crossings`, schematic) against the 0.209 mV that the `blocks` bench allows, following a droop of en through the bench's driver |

## Planted faults

Four slips that a designer could make are planted by sign-off in a copy of the project, each as a patch, and each
must turn a met row into a missed one. In the CI run of commit b275f55 sign-off caught all four (faults check, 4 of 4 items, 481 s). The figures in the table are from sign-off runs of patched
copies, the faults check itself for `vco_band3_leg` and `signoff sim` for the other two, before the hold trim was
added, apart from the logic fault, which was remade on the new sequencer.

| Fault | Slip | Row that catches it |
|---|---|---|
| `logic_endless_rerun` | the sequencer's branch that sets cal_fail on a flag after the second rerun is never taken | `logic_bench`, the cases of a calibration that can't succeed and of a flag after every lock (8 failed checks in a patched copy's run) |
| `vco_band3_leg` | the oscillator's band-3 current leg has the band-2 leg's size, which moves the tuning table that the model takes | `range_high_crossing`, 4.09 GHz at 110 °C |
| `vco_buffer_input` | the output buffer's first inverter has the size of its output driver, which loads the ring | `range_high_crossing`, 4.32 GHz at 110 °C |
| `crossing_delay_in_ns` | the crossings' max delay written as 1.6, in ns, where the ASAP7 constraints are in ps | `logic_setup_slack`, -0.149 ns after global routing |

## CI time and release

CI must finish within 110 minutes on two cores and aims at 30 minutes on eight. The CI run of commit b275f55 on
eight cores took 3793 s (63.2 minutes), because the flow starts last and then took about 34 minutes on one thread.
The flow now threads by the CPU affinity. `.ci/run` pinned to two cores on a clean clone of commit 522fbc0, with
the three transistor runs, took 6128 s (102.1 minutes) and ended SIGNOFF OPEN, with 179 CPU minutes printed by the
benches before the four faults (design note on the loop bench's run time). The last release run on two cores,
`signoff run --release` on a clean clone of commit 5d9a978, took 5652 s (94.2 minutes).

That release run ended SIGNOFF FAIL, as it must while rows are open. The rows passed 27 of 32 and the faults 4 of
4. The block is not released: `range_low_crossing` is missed, the three mismatch rows have no figure, and
`jitter_low_bandwidth` is not built yet, and none of them has the three recorded attempts that would let it stand
at a release.
