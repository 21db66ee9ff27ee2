# DAC enable droop in the level run

## What failed

At the crossing of slow transistors with the passives at 0.8 times nominal (ss, 110 C, 0.665 V), the blocks
bench's DAC level run reads vlo moving by 0.229 mV over the 64 codes. The bench allows 0.1% of vlo (0.209 mV) and
stops there, so the blocks bench would fail at this crossing. The levels still rise with the code, every preset
settles within VDD/128, and the comparator decides right on the mean thresholds. The run is the `vdac` case of
`python3 tools/crossings.py` (schematic, circuits db3484e16b), and the other crossings read 0.023 to 0.167 mV.

## Reading

The same deck was run again by hand with en and the string's foot node saved. en is driven through the bench's
kit-sized inverter, as every DAC pin is. It sits at 0.660 to 0.667 V wherever few code bits change, but when the
code steps from 31 to 32 it falls to 0.353 V and has come back only to 0.564 V at the reading instant, 1.43 ns
into the slot. After the steps to 16 and 48 it reads 0.619 and 0.633 V. vlo follows en through the foot switch
`Nstring`, whose gate is en: 0.20889 V at code 32 against 0.20867 V at code 0, while the foot node itself moves by
0.47 mV.

| Code | en at 5% of the slot (V) | en at 95% (V) | vlo at 95% (V) |
|---|---|---|---|
| 31 | 0.6643 | 0.6639 | 0.20872 |
| 32 | 0.3530 | 0.5635 | 0.20889 |
| 33 | 0.5971 | 0.6604 | 0.20886 |
| 63 | 0.6672 | 0.6647 | 0.20874 |

## Cause

The six code inverters take their supply from en, so that standby parks the ladder with no path to vss. en then
delivers the gate charge of the ladder drivers (up to 816 fins behind the MSB inverter) at every code step, and
the bench drives it through an inverter of three fins. At ss and 110 C that inverter needs more than the 1.5 ns slot
to recharge en after a step that turns five or six inverters, and the foot switch's resistance follows en.
With the string at 0.8 times nominal, vlo is 1.25 times as sensitive to the switch's resistance, and we take
that together with the slow recovery at ss and 110 C to be why this crossing is the one over the limit.

The INL of the same run, 3.3 mV at code 56 against 0.5 to 1.6 mV at the other crossings, was not traced.

## Fix

Not applied here. Any one of these would do: the code inverters take their own supply through a switch that en
controls, sized for the gate charge, so that en drives gates only; the driver of en in `pll_core`'s context is
made strong enough to recover within a reference cycle and the bench drives en the same way; or the level run
holds each code for longer (3 ns) before it reads it. The last changes only the bench and leaves the droop at
every code change in the loop.
