# Logic

`pll_logic` (`rtl/pll_logic.sv`) calibrates the core, closes and watches the loop, spreads the output and keeps
the codes through standby. Almost all of it runs on the 312.5 MHz reference (ref_clk). The spread profile, the
delta-sigma modulator and a divider edge counter run on the retimed divider clock (div_clk), so that the ratio
word never crosses a clock domain while it moves. div_clk stops whenever the oscillator is off, and nothing on
that side needs it to run during reset or standby.

| Module | Clock | Job |
|---|---|---|
| `pll_registers` | ref_clk | register port, configuration and status |
| `sequencer` | ref_clk | calibration, detector holds, close, standby and wake, reruns and cal_fail |
| `frequency_counter` | ref_clk | divider edges over a window of reference cycles |
| `trim_calculator` | ref_clk | pump trim and preset code from the two hold counts, and whether either was clamped |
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
| en, en_vco, en_pump | out | core enables. en_pump rises for the trim on the rising edge of ref_clk and for the closed loop on the falling edge |
| preset_vc1, preset_vctrl | out | DAC switches onto vc1 and onto vctrl, never high in standby |
| hold_up, hold_dn | out | detector input holds: 00 normal, 10 up held on, 01 dn held on, 11 idle |
| track | out | pump's matching loop tracking, low only through the two holds of the trim |
| code[5:0], band[3:0], trim[3:0] | out | DAC code, oscillator band, pump trim |
| modulus[4:0] | out | divider modulus for the next cycle, set just after each rising edge of div_clk |
| div_clk | in | retimed divider output |
| up, dn | in | detector outputs, sampled on the falling edge of ref_clk |
| near_low, near_high, above | in | window comparator, synchronised |

## Registers

The register map is the table of registers in the README, and this section gives what the trim, the rerun limit
and the ratio check changed in it. Every register resets to the value shown there. Writes to a read-only register
and to unused addresses are ignored, and unused addresses read 0.

| Address | Name | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x01 | RATIO | 28:0 | ratio, 5 integer and 24 fraction bits. A write outside 10.24 to 14.08 is refused and the ratio kept. The search, the preset and the trim follow it | 12.0 | RW |
| 0x07 | TRIM_TARGET | 7:0 | count difference of the two holds that the trim aims at, at a ratio of 12 | 46 | RW |
| 0x08 | STATUS | 3 | rerun: the rerun count is not zero | 0 | RO |
| 0x09 | TRIM_COUNTS | 11:0 | divider edges with dn held on (count_dn) | 0 | RO |
| | | 23:12 | divider edges with up held on (count_up) | 0 | RO |
| 0x0b | LIMITS | 0 | the last trim code was clamped, cleared when the next trim starts | 0 | RO |
| | | 1 | the last preset code was clamped, cleared when the next trim starts | 0 | RO |
| | | 2 | the last RATIO write was refused, cleared by the next accepted one | 0 | RO |
| | | 4:3 | rerun count, cleared by 65536 cycles of lock in all since the last rerun (standby included) or a calibration started by reset or register | 0 | RO |

TRIM_TARGET is the count difference that the pump's two holds at the chosen trim should give, with the same
band, resistors and ring. Its default of 46 is the middle of the loop gains that the bandwidth and phase margin
rows allow over the passive spread, read through Rs / R1 = 1.071, so that a trim error of 18% either way still
meets them (design note on the trim's holds). It is the register's reset value (`TRIM_TARGET_DEFAULT` in
`pll_registers`), so that one line changes it.

The ratio range is the output range of 3.2 to 4.4 GHz over the 312.5 MHz reference. Its lowest and highest words
are 171798692 and 236223201 (10.24 and 14.08 rounded inwards). With the spread's offset of up to 0.06 below the
ratio and the modulator's step of -3 to +4, every modulus then lies within 7 to 18, inside the divider's 6 to 31.
The calibration aims at RATIO x 312.5 MHz, as the section on ratios below explains.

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
| TRIM_MATCH | 18 | | | | |

## Cold start

Setting enable starts the calibration. Each step waits for the divider side to acknowledge the word it needs, so a
bias that takes longer than the 100 ns allowed for it only delays the search. If the divider never acknowledges
(255 cycles), the sequencer stops with cal_fail.

| Step | en, en_vco, en_pump | preset_vc1, preset_vctrl | Detector, track | Divider | Reference cycles |
|---|---|---|---|---|---|
| Bias | 1, 0, 0 | 0, 0 | normal, 1 | | 32 |
| Preset for the search | 1, 1, 0 | 1, 1 | idle, 1 | 12 | 32 and the acknowledge |
| Band search, four steps | 1, 1, 0 | 1, 1 | idle, 1 | 12 | 4 x (8 + 64) |
| Matching loop settles, trim 8 | 1, 1, 1 | 1, 1 | idle, 1 | 8 | 48 and the acknowledge |
| Up held on | 1, 1, 1 | 1, 0 | up held, 0 | 8 | 32 + 256 |
| Down held on | 1, 1, 1 | 1, 0 | dn held, 0 | 8 | 32 + 256 |
| Trim arithmetic | 1, 1, 1 | 1, 1 | idle, 1 | 8 | 28 |
| Preset the interpolated code | 1, 1, 0 | 1, 1 | idle, 1 | 12 | 48 and the acknowledge |
| Comparator offset walk, filter holding the code | 1, 1, 0 | 0, 0 | idle, 1 | 12 | 8 a step, 18 to 34 |
| Hold, then restart on a reference edge | 1, 0, 0 then 1, 1, 0 | 1, 1 then 0, 0 | idle then normal, 1 | 12 | 2 |
| Alignment, pump on | 1, 1, 0 then 1 | 0, 0 | normal, 1 | 13 once, then the modulator | about 13 |

While the loop is open the detector idles, so that it never pumps into a preset node. Its holds gate its inputs:
hold_up stops the feedback input, so up stays set from the next reference edge, and hold_dn stops the reference
input, so dn stays set from the next feedback edge. Both together force both inputs high, which sets both flops
once and lets the reset clear them. From normal running that can leave one flop set (an input that is already
high sees no edge), so the sequencer enters idle only from one held side that has lasted four cycles: up is
then set for certain, and forcing the feedback input high sets dn and clears both. The holds follow the state one
cycle later, and so does track.

The search preset comes from the temperature register: code 29 below 28 C, 31 below 55 C, 33 below 83 C and 35
above, one code for each quarter of 0 to 110 C. At that preset the search tries band 8, then adds 4, 2 and 1,
keeping a bit whenever the count over 64 cycles is at most the target of 64 x RATIO / 12 (64 at 12.0, which is
3.75 GHz). It then keeps whichever of the last band kept and the lowest band that ran too fast has the count nearer
the target, with ties going to the lower band. If every step ran fast, band 0 is measured as a fifth step. For
example, the plan's oscillator at tt and code 29 gives 66 counts in band 8, 51 in band 4, 58 in band 6 and 62 in
band 7 at 12.0. Bands 7 and 8 are both two counts from 64, and band 7 is kept.

The trim measures the product that sets the loop's bandwidth, (Iup + Idn) Rs Kvco, with the pump itself. After
the search the loop stays open, the divider counts at 8 and the pump runs at the middle trim code 8, whatever code
an earlier calibration chose. Both DAC switches hold the search's preset code P while the pump's matching loop
settles with the detector idle (48 cycles, a first value until the pump's own figure is known). Then track falls,
so the sink's gate is held on its capacitor, and preset_vctrl opens while vc1 stays held at P. With up held on,
vctrl settles at vc1 + Iup Rs, and after 32 cycles the divider edges are counted over 256 cycles (count_up). The
same follows with dn held on, where vctrl sits at vc1 - Idn Rs (count_dn). Rs is the resistance from vctrl to the
DAC's held tap: R1 (3.3 kohm), the ladder's output resistance and the switch, about 3.53 kohm in all at nominal
resistors. The detector then idles again, both switches close and track rises before the arithmetic runs.

At 3.75 GHz and a ratio of 12 a count of 384 means the target frequency, and at tt with the plan's oscillator the
two counts are about 398 and 348. The calculator works on delta = count_up - count_dn and sum = count_up +
count_dn, and takes the ratio as R = floor(256 x RATIO), RATIO bits 27:16 (3072 at 12.0). With the factors
F(s) = round(65536 x 1.1^(s - 7.5)) for s from -1 to 15 and T the TRIM_TARGET register,

    trim = the number of s from 0 to 14 with 64 T R >= 3 delta F(s)
    trim clamped when 64 T R < 3 delta F(-1) or 64 T R >= 3 delta F(15)

which is clamp(8 + round(ln(T' / delta) / ln 1.1), 0, 15) with T' = T x RATIO / 12, without a logarithm. At 12.0
the rule reads 65536 T >= delta F(s). The preset code of the close moves vctrl from P to where the sum of the two
counts would be R / 4 (768 at 12.0), with K = 66 the nominal (Iup + Idn) Rs at trim 8 in quarter DAC codes
(`HOLD_SPAN` in `trim_calculator`):

    offset = floor((2 K (R - 4 sum) + 32 delta) / (64 delta))
    code = clamp(P + offset, 20, 44), preset clamped when the clamp acted

that is P + round(K (R / 4 - sum) / (8 delta)) with halves rounded up. Neither needs a divider: each of the 26
cycles tests one trim step s and one code k from 20 to 45 against the threshold (k - P) 64 delta, and the outer
ones decide the clamps. A delta of zero or less means an oscillator that does not tune, and sets cal_fail. For
the example above, delta is 50, the trim 7 and the code 29 + 4 = 33. Both clamp bits are kept in LIMITS until
the next trim starts.

## Ratios

Every ratio that the register accepts calibrates and locks, because the search, the preset and the trim all aim
at RATIO x 312.5 MHz. We keep the divider at 12 for the search and scale the count target to 64 x RATIO / 12
rather than run the search at the programmed ratio. The open loop has no modulator (its clear is held until the
close), so a fractional ratio could not be divided there, and the nearest whole modulus would still need a
fractional target. The sequencer compares a count with the target exactly, as 3 x count x 2^20 against the RATIO
word, with one small adder, and the nearer of the two candidate bands the same way from the sum of their counts.
At 10.24 the target is 54.6 counts, where one count is 1.8% and a band step 6.6%, so the search still keeps the
band nearest the target.

The trim's holds still count at a ratio of 8, so the count difference reads Icp Rs Kvco whatever the ratio. The
loop gain goes as Icp R1 Kvco / N, so the trim aims the difference at TRIM_TARGET x RATIO / 12, and the bandwidth
stays where it is at 12.0. With TRIM_TARGET at 46 that is 39.3 counts at 10.24 and 54.0 at 14.08. The preset aims
the sum of the counts at 64 x RATIO (655.4 and 901.1). The calculator takes RATIO to 1/256, which moves the trim's
target by at most 0.04% and the sum's target by a quarter of a count. The whole calculation stays in integers, and
`linear.trim_code` (with its ratio argument) gives the RTL's results bit for bit.

| Ratio, output | Band, counts, trim and code at tt | Band, trim, code at ss (110 C) | Band, trim, code at ff (0 C) |
|---|---|---|---|
| 10.24, 3.2 GHz | 5, 350 and 307, 7, 29 | 5, 5, 35 | 5, 9, 27 |
| 14.08, 4.4 GHz | 10, 481 and 422, 7, 29 | 10, 5, 35 | 10, 9, 27 |

These are the calibrations of the cases `ratio_low_to_high` and `ratio_high_to_low` and their ss and ff versions
in the run of the logic bench that the section on verification names (real-number model with the RTL).

A RATIO write in lock that the band can't follow takes vctrl to a rail. The near-rail flag then reruns the
calibration at the new ratio, which counts as one rerun. Software that changes the ratio by more than a few
percent can set start after the write, so that the calibration starts at once and the rerun count is cleared.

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

The detector has no enable. It idles while the ring is held and its holds are released with the restart, so the
next reference edge leaves up high before any feedback edge. The first feedback edge after the restart may clear
that stale pulse and leave every later feedback edge paired with the reference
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
12.0 and 8 to 15 at 11.94. Its range assertions stay in the RTL, for ratios of 10 to 14 and moduli of 6 to 31.

The modulator has a synchronous clear beside its reset, so that the flow times it as ordinary logic. The clear is
held for the whole open loop, where the ring runs and the modulator sees edges, and for the bump cycle and the
cycle after it, which keeps its first step on the same divider cycle as the asynchronous reset it replaces.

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

## Reruns

A near-rail flag in the closed loop, or a close that can't align, reruns the search and the trim from the preset
and counts a rerun, and so does a wake code outside the window. A flag that returns after every lock therefore
reruns the calibration twice, and the third sets cal_fail, turns the core off and stops. Only start or enable begin
another calibration after cal_fail.

The rerun count clears after 65536 reference cycles (210 us) of lock in all since the last rerun, or when a
calibration starts by reset, enable or the start bit. The sequencer counts the cycles in RUN with lock asserted,
keeps the count through standby and wake, and clears it only on a flag or a rerun. A tile that is woken for short spells
therefore earns its allowance back after a few wakes, while a flag after every lock still ends in
cal_fail. A wake without cal_valid runs the whole calibration but leaves the rerun count alone, because standby can
interrupt a rerun and the wake must not reset the limit.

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

The results below are from the model with the parameter files of `tests/cases` (the plan's values at tt, ss and
ff, with a DAC resistance of 230 ohm times rspread) and files derived from them in the run folder, in the run of
`signoff sim signoff/fabric_pll.toml logic` on commit f2041ef pinned to one core (the case logs of its run folder,
2.15 CPU minutes in all). The reset test found 0 unknown output bits. Every case also checks, on every reference
cycle, the pins of the trim (trim 8, the pump on, vc1 alone held, track low, a ratio of 8 and the held output high
in each count), an idle detector in the search and the offset walk, no preset in standby, no hold in the closed
loop, and that idle is entered only from one side held for two cycles. The ratio is 12.0 unless a case says
otherwise.

| Case | Parameters | What it shows | Result |
|---|---|---|---|
| cold_start | tt | lock, band, counts, trim, code and offset as expected, 100 ppm at 5 us | lock at 4.38 us, band 7, counts 398 and 348, trim 7, code 33, offset 0, 18.5 ppm at 5 us |
| cold_start_hot | ss, register 110 C | search preset 35, the same checks | lock at 4.38 us, band 7, trim 6, code 38, 14.2 ppm |
| silent_seeds | tt, seeds 0 | modulus 12 on every closed-loop cycle | 889 cycles, none other |
| relock | tt | stored code, core off in standby, no search on wake, 100 ppm 1 us after wake | code 33, lock 0.984 us after wake, -13.4 ppm |
| offset_plus, offset_minus | tt, comparator offset +20 and -20 mV | the walk reads the offset, and the stored code is still the one below vctrl | +1 and -2 codes read, code 33 stored both times |
| offset_beyond | tt, offset +60 and -60 mV | the walk stops at its end and the loop still locks | +3 and -3 codes, lock both times |
| relock_drift | tt, 25 to 85 C | wake code with the drift coefficient, no search | 33 + 4 = 37, lock 0.984 us after wake, -13.8 ppm |
| warmed_standby | drift -15%, 0 to 110 C, DRIFT 0 | close on the stored code fails to align, one rerun, lock | rerun 0.683 us, lock 4.917 us after wake |
| warmed_standby_compensated | drift -15%, DRIFT 44 | wake code outside the window, rerun without a close | rerun 0.123 us, lock 4.357 us after wake, band 9 |
| cannot_calibrate | every band at half speed | cal_fail after two reruns, nothing more in 10 us | cal_fail at 10.45 us, three calibrations |
| no_divider | tt, no div_clk | cal_fail, no rerun | cal_fail at 0.93 us |
| trim_count_off_by_one | tt, one extra edge in the down count | trim and code within one of the true count's, lock | trim 7, code 33 |
| standby_in_calibration | tt | cal_valid cleared, stored code kept, whole calibration on wake | as expected, lock |
| near_rail_running | tt, vctrl forced to 0.15 V | lock drops, one rerun, lock, one rerun counted | lock again 4.26 us later |
| lock_from_one_percent | tt, 1% slow at pump on | lock only once the frequency is right | -18 ppm over 64 cycles before lock |
| close_fast | ss, 0.4% fast at restart | clean close high in the window | lock, no rerun, 10.8 ppm 1 us after lock |
| restart_early, restart_late | tt, first ring edge at once or 1.5 ns late | alignment whatever the restart delay | widest pulses 569 and 383 ps, after 1 and 5 divider steps |
| pinned_in_lock, pinned_from_close | tt, vctrl held 1% slow | lock drops or never asserts, no rerun | dropped 0.174 us after pinning, never asserted |
| spread | tt, spread on | depth, triangle, lock held, modulator range | 11.93994 reached, 4096 cycles a half, 0.4915% on the output |
| pump_weak | tt, pump currents 40% low | the trim brings the count difference at its code back near the target | counts 388 and 358, trim 12, 43.2 counts at trim 12 |
| pump_strong | tt, pump currents 40% high | the same the other way | counts 408 and 339, trim 4, 47.1 counts at trim 4 |
| clamped_codes | tt, counts altered at the logic's divider input: down count cut for 64 cycles, both counts mostly at 457 MHz, both sped up or cut for 64 cycles | each clamp bit set alone in each direction with the other clear, then a clean trim clears both | trim 0 (counts 398 and 261), trim 15 (381 and 370), code 20 (552 and 515), code 44 (299 and 261), then lock with trim 7 and code 33 |
| rerun_from_trim | tt, vctrl forced to 0.15 V after lock | a part trimmed away from 8 reruns its holds at 8 and keeps its trim | counts 397 and 348 against 398 and 348, trim 7 again |
| standby_in_trim | tt, standby from lock and a wake, then standby in the down count of a rerun | core off, holds released and track high within six cycles, cal_valid cleared, whole calibration on wake | as expected, lock |
| flag_after_every_lock | tt, vctrl forced to 0.15 V 1 us after every lock | two reruns, then cal_fail and nothing more | three locks, cal_fail at 15.92 us |
| standby_in_every_rerun | tt, as flag_after_every_lock with 1 us of standby in the search of each rerun | standby does not reset the rerun limit | three locks, five calibrations, cal_fail at 18.40 us |
| reruns_over_short_wakes | tt, one rerun, wakes of 55 us of lock, then two more reruns | the count clears after 65536 cycles of lock in all, and the next two reruns lock without cal_fail | cleared over 4 wakes (65528 cycles as the bench counts them, which stops 2 cycles a standby early), then two reruns counted |
| ratio_writes | tt, the words either side of each bound before enable, refused words in lock, then 12.25 | 171798691 and 236223202 refused with the ratio kept and the bit set, 171798692 and 236223201 taken, lock held through each refusal | as expected, 13.6 ppm from 12.25 x 312.5 MHz 5 us after the write |
| ratio_low_to_high | tt, 10.24 from cold, then 14.08 written in lock | lock, band, counts, trim and code at the ratio, then lock after one rerun at the other end | lock at 4.38 us, 13.9 ppm at 5 us, then lock 4.80 us after the write, 16.4 ppm |
| ratio_high_to_low | tt, 14.08 from cold, then 10.24 | the same | lock at 4.42 us, -3.9 ppm, then 4.50 us after the write, -4.8 ppm |
| ratio_low_to_high_ss, ratio_high_to_low_ss | ss, register 110 C | the same | lock at 4.38 and 4.46 us, then 4.62 and 4.96 us after the write |
| ratio_low_to_high_ff, ratio_high_to_low_ff | ff, register 0 C | the same | lock at 4.38 and 4.46 us, then 4.75 and 4.40 us after the write |

Every case passed (failures = 0). The widest detector pulse over the first 16 cycles of a close was 204 to
1245 ps. The planted fault `tests/faults/logic_endless_rerun.patch`, which never takes the branch to cal_fail, is
caught by cannot_calibrate and flag_after_every_lock. Three deliberate test bugs in `tests/cases` show that the
cases which guard the ratio bounds, the clamp bits and cal_valid can fail: `tests/test_logic.py` applies each to a
copy of the project and runs its case alone, and ratio_writes fails on a lowest word one LSB low, clamped_codes on
the two clamp bits swapped in LIMITS, and standby_in_trim on a rerun that leaves cal_valid set.
