# Divider clock nets float in standby

## What failed

The standby bench (`signoff sim signoff/fabric_pll.toml standby`, schematic, code 32, band 7, trim 8, modulus 12)
gives 33.7 uW at tt and 0 C, 17.3 uW at ss and 0 C and 38.2 uW at ff and 0 C, against the plan's 20 uW for leakage
and the bias trickle. At 110 C it gives no figure at any corner, because the run stops with a time step too small at
13.3 ns (tt), 9.8 ns (ss) and 10.8 ns (ff).

## Reading

The bench meters the supply pin of every leaf block. At tt and 0 C the bias takes 1.75 uW, the oscillator's control
path 3.62 uW, the comparator 0.51 uW and the DAC 0.13 uW, all as planned. The other 27.7 uW are drawn by three
blocks that should be idle with the ring held: the first static divider cell (17.9 uW), the retimer (5.9 uW) and the
TSPC cell (3.9 uW). At ss and 0 C the detector adds 4.2 uW.

In every run the TSPC cell's output fin1 and the retimer's inner node rn sit between the rails (fin1 0.33 to 0.36 V,
rn 0.27 to 0.34 V at 0 C). fin1 is the clock of the first static cell, so that cell's clock inverter and its
latches' write feet conduct. rn drives the retimer's output inverters, and through them div_clk, which reaches the
detector's feedback flop.

At 110 C the same nodes move within tens of nanoseconds. The tt run at 110 C, made again by hand with the time step
capped at 10 ps, reached its end (118 s of CPU time). Over it rn rose from 0.21 to 0.64 V and fin1 from 0.28 to 0.47
V, and the power over successive windows of four reference cycles fell from 53 to 42 to 21 uW. The detector drew up
to 14.8 uW while div_clk crossed the middle of the supply. The runs at 100 ps stop in that crossing.

## Cause

With en_vco low the ring is held high, so the buffer holds vco_clk low. The TSPC cell's output stage and the
retimer's second stage are then in their hold phase: the pull-up is off because its gate is precharged high, and the
pull-down is off because its clock device is. Nothing but leakage drives fin1 and rn. Where they start depends on
how the ring stopped, and leakage then takes them through the middle of the supply towards a level set by the ratio
of the two off devices. An operating point of `oscillator_core`, the divider and the bias in standby (by hand, tt,
source stepping) puts them at 0.59 V, although it leaves the divider's latches at their balance point, so only the
level of these two nodes is taken from it. The static gates behind them conduct for as long as they sit there, so
the standby power of the design depends on the history of two dynamic nodes.

## Fix

Both nodes are now held at a rail while the ring is held. No new pin is needed, because `oscillator_core` already has the
oscillator's enable.

| Where | Change |
|---|---|
| `div23_tspc` | a port `en` after `clk`, and `Nclamp out en vdd vdd pmos_rvt nfin=1 l=20n`, which holds fin1 high while en is low |
| `retimer` | a port `en` after `clk`, an enable inverter (`Nen_p en_b en vdd vdd pmos_lvt nfin=1 l=20n`, `Nen_n en_b en vss vss nmos_lvt nfin=1 l=20n`, `Cw_en_b en_b vss {cwire}`) and `Nclamp rn en_b vss vss nmos_rvt nfin=1 l=20n`, which holds rn low and so div_clk low |
| `oscillator_core` | `en` passed to `xprescaler` and `xretimer` |
| `benches/blocks/divider.sp` | `vdd` on the new pins of `Xprescaler` and `Xretimer` |

rn is held low rather than high on purpose. A version that held rn high, which leaves div_clk high, moved the
problem into the detector: its feedback flop then keeps a dynamic node of its own, and the detector drew 8.6 uW at
tt and 25 C.

The clamps add a drain to fin1 and rn, so the `oscillator`, `blocks` and `loop` benches were run again after the
change.

## Results

The bench run by hand on a copy of the cells with the fix above (schematic, same setting) gives the following.
Nothing else was changed.

| Corner | Power (uW) | Bias | DAC | Comparator | Oscillator | Rest | fin1, rn (V) |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 6.26 | 1.90 | 0.16 | 0.53 | 3.63 | 0.03 | 0.700, 0.000 |
| tt, 110 C | 8.36 | 2.47 | 0.52 | 0.64 | 3.96 | 0.78 | 0.700, 0.000 |
| ss, 0 C | 4.57 | 1.35 | 0.09 | 0.39 | 2.73 | 0.01 | 0.665, 0.000 |
| ss, 110 C | 6.15 | 1.91 | 0.32 | 0.50 | 2.91 | 0.52 | 0.665, 0.000 |
| ff, 0 C | 8.24 | 2.37 | 0.19 | 0.66 | 4.99 | 0.02 | 0.735, 0.000 |
| ff, 110 C | 11.67 | 3.32 | 0.81 | 0.82 | 5.58 | 1.13 | 0.735, 0.000 |

Every run reached its end with the 100 ps step cap and passed the bench's settling check, in 26 to 41 s of CPU time.
What is left is within the plan's 20 uW: the bias trickle and the oscillator's two resistor strings, which stay on
so that a wake does not wait for them. At tt the strings come to VDD squared over 200 and 420 kohm, 3.62 uW, against
the 3.63 uW read on the oscillator. The DAC, the comparator and the rest together take 0.49 uW at ss and 0 C and
2.76 uW at ff and 110 C. The oscillator column is the `vco` cell alone, and the rest holds the detector, pump,
buffer, divider cells and retimer.

The vco was then scaled by eight for its noise (design note on the ring and control path noise). Its two resistor
strings stay on in standby and now draw eight times as much, so the standby bench with both changes
(`signoff sim signoff/fabric_pll.toml standby --corner tt`, schematic) reads 31.4 uW at 0 C and 36.0 uW at 110 C.
That is above the plan's 20 uW and inside the specification's 100 uW. The figures at every corner are those of the
CI run in the README.
