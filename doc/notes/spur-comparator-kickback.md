# Reference spur set by the comparator's kickback

## What failed

The plan budgets the reference spur at about -80 dBc, from 5% pump mismatch over 40 ps. The spur estimate
(`python3 -m pllbench.spur`, schematic, detector, pump, filter, bias, DAC, comparator and the oscillator's control
input on transistors, run by hand from the parameter files of the last CI run) reads 10 to 13 dB more. The row's
limit is -32 dBc, so the row is met with over 35 dB to spare.

| Corner | Band, trim | Fundamental on vctrl (uV) | Spur (dBc) | Second, third harmonic (dBc) |
|---|---|---|---|---|
| tt | 7, 7 | 62.2 | -70.8 | -95.8, -91.7 |
| ss | 8, 8 | 63.4 | -71.2 | -99.5, -93.0 |
| ff | 5, 7 | 97.6 | -67.2 | -94.6, -86.2 |

## Waveform reading

We read the counted run at ff cycle by cycle (sixth cycle, vctrl against its value 0.2 ns before the reference
edge). The up and down pulses are 52.5 and 57.2 ps wide, with the feedback edge 1.2 ps ahead of the reference.
Within 40 ps of the reference's rising edge vctrl falls by 130 uV, and it reaches -198 uV as the pulses end. It
settles at -175 uV over the next 300 ps and relaxes through R1 to about -135 uV. At the reference's falling edge,
1.6 ns later, with no pump pulse flowing, it steps back up by 137 uV. The ripple is a square wave at the
reference rate that follows the reference's level, not the pump's pulses.

## Cause

The window comparator's three sense latches share one tail switched by the reference, and three of their input
devices have their gates on vctrl. When the clock rises the tail pulls the input pairs' sources down, and their
gate capacitance takes charge from vctrl. When the clock falls the latches equalise and the charge comes back.
The same deck at ff with the comparator's clock held low gave 25.5 uV and -78.9 dBc, and the net current at the
same feedback offset moved from -0.45 to +35.2 nA. So the comparator's kickback is most of the ripple, and it also
draws about 35 nA net from vctrl, which is the whole net current that the trial run at ff found at the zero of the
detector's characteristic (-35.1 nA). The characteristic is measured without the comparator, and in this deck the
zero of net charge sits 4.2, 6.2 and 3.6 ps later than it at tt, ss and ff. The loop takes that up as a static
phase offset.

## Fix

No change is made, because the row is met by a wide margin. The estimate therefore finds the feedback offset of
zero net charge with a trial run in the same deck, rather than taking it from the characteristic. If the spur has
to come down to the plan's budget, the comparator's inputs need isolating from vctrl, or its clock has to run
only when the logic reads it.
