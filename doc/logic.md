# Logic

`pll_logic` (`rtl/pll_logic.sv`) calibrates the core, closes and watches the loop, spreads the output and keeps
the codes through standby. Almost all of it runs on the 312.5 MHz reference (ref_clk). The spread profile, the
delta-sigma modulator and a divider edge counter run on the retimed divider clock (div_clk), so that the ratio
word never crosses a clock domain while it moves. div_clk stops whenever the oscillator is off, and nothing on
that side needs it to run during reset or standby.

| Module | Clock | Job |
|---|---|---|
| `pll_registers` | ref_clk | register port, configuration and status |
| `sequencer` | ref_clk | calibration, close, standby and wake, rerun and cal_fail |
| `frequency_counter` | ref_clk | divider edges over a window of reference cycles |
| `trim_calculator` | ref_clk | pump trim and preset code from the two trim counts |
| `lock_detector` | ref_clk | lock, loss of lock, near-rail flag |
| `standby_controller` | ref_clk | six-step search of the control code, stored code, wake code |
| `control_crossing` | both | control word from ref_clk to div_clk |
| `edge_counter` | div_clk | divider edges in Gray code |
| `spread_profile` | div_clk | triangular offset of the ratio |
| `sigma_delta` | div_clk | third-order modulator, modulus for the next divider cycle |
| `reset_sync`, `bit_sync`, `prefix_adder` | | reset release, two-flop synchroniser, fast adder |

## Ports

| Port | Direction | Use |
|---|---|---|
| ref_clk | in | 312.5 MHz reference |
| rst_n | in | asynchronous reset, active low, released in each domain on its second clock edge |
| standby | in | standby request, synchronised |
| reg_addr[4:0], reg_wdata[31:0], reg_we | in | register write on the rising edge of ref_clk |
| reg_rdata[31:0] | out | register read, one cycle after the address |
| lock, cal_fail | out | status, also in STATUS |
| en, en_vco, en_pump, preset | out | core enables. en_pump changes on the falling edge of ref_clk, the others on the rising edge |
| code[5:0], band[3:0], trim[3:0] | out | DAC code, oscillator band, pump trim |
| modulus[4:0] | out | divider modulus for the next cycle, set just after each rising edge of div_clk |
| div_clk | in | retimed divider output |
| up, dn | in | detector outputs, sampled on the falling edge of ref_clk |
| near_low, near_high, above | in | window comparator, synchronised |

## Registers

The register map is the table of registers in the README. Every register resets to the value shown there.
Writes to a read-only register and to unused addresses are ignored, and unused addresses read 0.

The product's set-up writes TEMPERATURE, DRIFT and, if it wants them, the seeds and RATIO, and then sets enable.
The seeds must only change while the loop is open, because the modulator keeps its states XORed with them. The
benches load 0x4b3a21, 0x9e0c57 and 0x21f6d3, so that the divider steps through its moduli even at 12.0.

| State | Code | State | Code | State | Code |
|---|---|---|---|---|---|
| IDLE | 0 | TRIM_COUNT | 6 | STORE | 12 |
| BIAS | 1 | TRIM_CALC | 7 | PARK | 13 |
| PRESET | 2 | APPROACH | 8 | STANDBY | 14 |
| SEARCH_GUARD | 3 | HOLD | 9 | WAKE | 15 |
| SEARCH_COUNT | 4 | CLOSE | 10 | FAIL | 16 |
| TRIM_SETTLE | 5 | RUN | 11 | OFFSET | 17 |

## Cold start

Setting enable starts the calibration. Each step waits for the divider side to acknowledge the word it needs, so a
bias that takes longer than the 100 ns allowed for it only delays the search. If the divider never acknowledges
(255 cycles), the sequencer stops with cal_fail.

| Step | en, en_vco, preset | Divider | Reference cycles |
|---|---|---|---|
| Bias | 1, 0, 0 | | 32 |
| Preset for the search | 1, 1, 1 | 12 | 32 and the acknowledge |
| Band search, four steps | 1, 1, 1 | 12 | 4 x (8 + 64) |
| Trim at code 24, then 40 | 1, 1, 1 | 8 | 2 x (32 + 256) |
| Trim arithmetic | 1, 1, 1 | 8 | 26 |
| Preset the interpolated code | 1, 1, 1 | 12 | 48 and the acknowledge |
| Comparator offset walk, filter holding the code | 1, 1, 0 | 12 | 8 a step, 18 to 34 |
| Hold, then restart on a reference edge | 1, 0 then 1, 1 then 0 | 12 | 2 |
| Alignment, pump on | 1, 1, 0 | 13 once, then the modulator | about 13 |

The search preset comes from the temperature register: code 29 below 28 C, 31 below 55 C, 33 below 83 C and 35
above, one code for each quarter of 0 to 110 C. At that preset the search tries band 8, then adds 4, 2 and 1,
keeping a bit whenever the count over 64 cycles is at most the target of 64 (3.75 GHz). It then keeps whichever
of the last band kept and the lowest band that ran too fast has the count nearer 64, with ties going to the lower
band. If every step ran fast, band 0 is measured as a fifth step. For example, the plan's oscillator at tt and
code 29 gives 66 counts in band 8, 51 in band 4, 58 in band 6 and 62 in band 7. Bands 7 and 8 are both two counts
from 64, and band 7 is kept.

The trim counts divider edges over 256 cycles at a ratio of 8, first at code 24 and then at code 40. With delta
the difference of the two counts,

    trim = clamp(8 + round(ln(TRIM_TARGET / delta) / ln 1.1), 0, 15)
    code = clamp(round(24 + 16 (384 - count at 24) / delta), 20, 44)

rounding halves up. `trim_calculator` needs neither a logarithm nor a divider. The trim is the number of steps t
from 0 to 14 for which TRIM_TARGET is at least delta times 1.1^(t - 7.5), held to 16 fraction bits, and the code
is 20 plus the number of codes k from 20 to 43 for which 32 (384 - count at 24) is at least (2k - 47) delta.
A delta of zero or less means an oscillator that does not tune, and sets cal_fail.

## Comparator offset

The stored code of standby comes from the comparator, so its offset would move every wake code. Each calibration
therefore reads the offset against the filter itself. After the preset of the interpolated code K the preset
switches open, the filter holds K, and the DAC tap walks one code every eight cycles from K: up while `above`
stays high, down while it stays low. A step reads `above` as high if any of its last three samples is. The walk
ends where `above` changes, and the highest code R at which it is still high gives the offset R - K in codes,
0 for a comparator without offset. It stops at three codes either way and then sets the STANDBY bit 19. The
preset is then restored to K for the hold, so that the close starts from K whatever the filter leaked. Standby
stores its own search result less this offset.

## Closing the loop

The detector has no enable. While the ring is held, every reference edge leaves up high, so the first feedback
edge after the restart may clear that stale pulse and leave every later feedback edge paired with the reference
edge before its own. Whether it does depends on tens of ps of restart delay. The close therefore aligns the
divider before the pump turns on. Each close sends a new restart toggle in the control word, and the divider
cycle in which the toggle arrives runs at 13, one oscillator period long, which moves the feedback edge behind its
reference edge. The modulator and the profile start from their reset states after that cycle. For six cycles the
sequencer then watches up and dn on the falling reference edge, where a well-paired detector gives no pulse. If
it sees one, it sends another toggle, and after 13 steps without a clean watch it treats the close as a
near-rail flag, because only an oscillator several percent off fails that way. The pump turns on at the falling
reference edge after a clean watch.

## Lock

The lock detector runs while the pump is on. up and dn pass two flops on the falling reference edge, and a sample
with either high is a wide sample.

| | Condition |
|---|---|
| Lock asserted | 256 clean samples in a row, and four 64-cycle windows in a row whose divider edge count is 63 to 65 |
| Lock lost | four wide samples in a row, a window two or more edges off 64, or a near-rail flag |
| Near-rail flag | near_low or near_high on four rising reference edges in a row |

## Spread

With spread enable set, the profile starts on the divider side once lock is asserted. Its offset rises by 246
LSB of the 24-bit fraction each divider cycle for 4096 cycles and falls back over the next 4096, so the ratio
goes from 12.0 down to 12 - 4096 x 246 / 2^24 = 11.93994 (0.5005%) and back in 8192 cycles. When the spread is
disabled or lock is lost, the offset returns to zero at the same rate instead of jumping. The modulator has error
feedback of (1 - z^-1)^3 and a floor quantiser, so its step lies between -3 and +4 and the divider sees 9 to 16 at
12.0 and 8 to 15 at 11.94. Its range assertions stay in the RTL.

## Standby and wake

Standby from lock first runs a six-step search of the DAC code against `above` with the loop still closed, eight
cycles a step, and keeps the largest code whose tap lies below vctrl as the comparator sees it, reading each step
as the offset walk does. That code less the calibration's offset is stored with the temperature
register, and cal_valid set, only if lock still holds at the end. The pump is then turned off, the word for an open
loop is sent while the ring still runs, and after eight cycles en and en_vco fall. Standby asked for while the
logic is calibrating or closing turns everything off at once and stores nothing. Every calibration clears
cal_valid when its search starts, so a wake after an interrupted calibration runs the whole calibration again.

On a wake with cal_valid set, en rises and the wake code is

    wake code = stored code + round(DRIFT x (TEMPERATURE - stored temperature) / 256)

If it lies outside 20 to 44, the search and trim rerun straight away. Otherwise both filter nodes are preset to
it for 0.1 us, and the loop closes as above. In the relock case of the bench below, the ring restarts 0.12 us and
the pump turns on 0.16 us after standby is released.

A near-rail flag in the closed loop, or a close that can't align, reruns the search and the trim from the preset
and marks the calibration as a rerun. A second one before lock has been regained sets cal_fail, turns the core
off and stops. Only start or enable begin another calibration.

## Crossings

| Signal | From, to | Scheme |
|---|---|---|
| Control word: ratio, seeds, dither, spread, closed, restart, ratio 8 | ref_clk, div_clk | held word, toggle request through two flops, acknowledge back through two flops |
| Divider edge count | div_clk, ref_clk | 12-bit Gray code through two flops |
| up, dn | core, ref_clk | two flops on the falling edge |
| near_low, near_high, above, standby | core or pin, ref_clk | two flops |
| rst_n | pin, each domain | asserted at once, released on the second clock edge |

The word waits whenever div_clk is stopped, and `delivered` tells the sequencer when div_clk holds exactly the
current word. The flow constrains ref_clk at 3.2 ns and div_clk at 1.6 ns. The longest path is the modulator's
quantiser sum, which is three carry-save levels and a Kogge-Stone adder, and the step is added to the integer part
after the flops. The flops on the falling edge of ref_clk give half-cycle paths to the lock detector and to
en_pump.

## Verification

The reset test (`benches/logic/reset_test.sv`) holds reset from time zero with every input driven, releases it,
runs 2000 cycles of register traffic and toggling core outputs from a fixed seed, and resets again. It samples
every output bit every 100 ps and prints the number of bits that were ever unknown.

The self-checking bench (`benches/logic/logic_bench.sv`) closes the logic's loops around the real-number model of
the core, one case a run. It compares the search, the counts, the trim and the code with the model's own tables
and the formulas above, checks every close for a detector pulse shorter than half a period over its first 16
cycles, and checks the modulator's range on every divider cycle. `python3 -m pllbench.logic` builds both in its
run folder, runs every case and prints `failures` (failed checks plus any error line) and
`reset_unknown_outputs`.

The results below are from the model with the parameter files of `tests/cases` (the plan's values) and files
derived from them in the run folder, in one run of the `logic` bench under `signoff sim` (the case logs of its run
folder). The reset test found 0 unknown output bits.

| Case | Parameters | What it shows | Result |
|---|---|---|---|
| cold_start | tt | lock, band, counts, trim, code and offset as expected, 100 ppm at 5 us | lock at 4.22 us, band 7, trim 8, code 33, offset 0, 21.3 ppm at 5 us |
| cold_start_hot | ss, register 110 C | search preset 35, the same checks | lock at 4.22 us, band 7, trim 9, code 39, 21.2 ppm |
| silent_seeds | tt, seeds 0 | modulus 12 on every closed-loop cycle | 889 cycles, none other |
| relock | tt | stored code, core off in standby, no search on wake, 100 ppm 1 us after wake | code 33, lock 0.984 us after wake, -15.0 ppm |
| offset_plus, offset_minus | tt, comparator offset +20 and -20 mV | the walk reads the offset, and the stored code is still the one below vctrl | +1 and -2 codes read, code 33 stored both times (vctrl at 33.04 codes) |
| offset_beyond | tt, offset +60 and -60 mV | the walk stops at its end and the loop still locks | +3 and -3 codes, lock both times |
| relock_drift | tt, 25 to 85 C | wake code with the drift coefficient, no search | 33 + 4 = 37, lock 0.984 us after wake, -15.0 ppm |
| warmed_standby | drift -15%, 0 to 110 C, DRIFT 0 | close on the stored code fails to align, one rerun, lock | rerun 0.683 us, lock 4.757 us after wake |
| warmed_standby_compensated | drift -15%, DRIFT 44 | wake code outside the window, rerun without a close | rerun 0.123 us, lock 4.197 us after wake, band 9 |
| cannot_calibrate | every band at half speed | cal_fail after one rerun, nothing more in 10 us | cal_fail at 7.38 us, two calibrations |
| no_divider | tt, no div_clk | cal_fail, no rerun | cal_fail at 0.93 us |
| trim_count_off_by_one | tt, one extra edge at code 40 | trim and code within one of the true count's, lock | trim 8 (8), code 32 (33) |
| standby_in_calibration | tt | cal_valid cleared, stored code kept, whole calibration on wake | as expected, lock |
| near_rail_running | tt, vctrl forced to 0.15 V | lock drops, one rerun, lock | lock again 4.10 us later |
| lock_from_one_percent | tt, 1% slow at pump on | lock only once the frequency is right | -9 ppm over 64 cycles before lock |
| close_fast | ss, 0.4% fast at restart | clean close high in the window | lock, no rerun, 14.4 ppm 1 us after lock |
| restart_early, restart_late | tt, first ring edge at once or 1.5 ns late | alignment whatever the restart delay | widest pulses 566 and 1473 ps |
| pinned_in_lock, pinned_from_close | tt, vctrl held 1% slow | lock drops or never asserts, no rerun | dropped 0.174 us after pinning, never asserted |
| spread | tt, spread on | depth, triangle, lock held, modulator range | 11.93994 reached, 4096 cycles a half, 0.491% on the output |

Every case passed (failures = 0). The widest detector pulse over the first 16 cycles of a close was 204 to
1473 ps.
