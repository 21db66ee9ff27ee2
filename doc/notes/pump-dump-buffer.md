# Dump node fell behind vctrl during long pulses

## What failed

In the first closed loop at tt the pump's dump node sat 25 to 70 mV below vctrl. We repeated it on the pump
alone: one up pulse and then one down pulse of 1.5 ns, steered by kit-sized inverters, vctrl held at a window
point through 100 ohm and 2 pF, the pump's reference an ideal 5 uA (schematic, tt, run by hand). With the first
buffer the dump node fell 76 mV below vctrl during the up pulse at trim code 8 and mid window, and 139 mV at code
15. It was still 51 and 87 mV low when the down pulse began 3.5 ns later, and the down pulse then pushed it 30 and
64 mV above vctrl.

## Cause

During an up pulse the down sink keeps drawing the whole pump current out of the dump node, and during a down
pulse the up source keeps pushing it in. The first buffer was a unity-gain amplifier with a 5 uA tail, so it
could deliver only 5 uA of the 25 to 50 uA, and the 500 fF on the node took the rest.

## Fix

The buffer is now two stages. An NMOS pair compares dump with vctrl, and its PMOS mirror load drives a 40-fin
PMOS source into dump. A copy of the down sink at 1.5 times the pump current draws from dump, so the source
carries 1.5 Icp when both sides idle, 2.5 Icp during an up pulse and 0.5 Icp during a down pulse. The pair's
tail is a mirror of the trim ladder, so the loop's speed follows the trim. 4 pF from dump to vctrl is the loop's
dominant pole. While the pump is disabled, dump is tied to vctrl through a pass gate, so that it starts at vctrl
when the loop closes.

These steps led there, each read on the same bench at code 15, the window's ends, tt and ss.

| Buffer | Largest departure during a pulse (mV) | Reading |
|---|---|---|
| 20-fin source, 2-fin 20 nm loads, tail half the ladder current, 2 pF to ground | 14.9 at tt, 22.8 at ss | the source ran out of gain at the top of the window |
| 40-fin source, 4-fin 40 nm loads | 7.9 at tt, ringing with a period of about 1 ns | the second pole, at the source's gate, sat below the loop's crossover |
| the same with 30 to 100 kohm across the mirror | 18 to 48 at ss | less gain damped the ringing but left an idle offset of 7 to 24 mV |
| 8-fin pair on the whole ladder current, 8-fin loads, 4 pF to ground | 5.3 at tt, 7.1 at ss | kept for the pulse bench |

The characteristic bench then showed what the pulse bench, with vctrl held through 100 ohm, could not. Behind the
loop filter vctrl falls by about 6.5 mV/ns during a down pulse, as C2 discharges, and moving 4 pF to ground at
that rate takes another 26 uA, more than the buffer's 1.5 Icp sink leaves. At tt the dump node ran 8.4 mV above
vctrl by the end of each 1.5 ns down pulse, and the largest departure over the -1.5 ns point was 8.8 mV. The
capacitor now goes from dump to vctrl, so dump follows vctrl's ripple by itself and the buffer only has to
carry the steered current. The capacitor only lends charge to vctrl until dump has settled back, so it adds
none over a cycle. The same point then read 2.6 mV at tt.

Final figures, from `python3 -m pllbench.pump --corner NAME` (schematic, pump reference from the bias block).
The pulse bench is the one above, at codes 0, 8 and 15 and vctrl at 20/64, 32/64 and 44/64 VDD. The
characteristic is trim code 8 behind the loop filter, at phase errors of +-1.5 ns.

| Corner | Pulse bench, largest departure (mV) | Characteristic at +-1.5 ns (mV) |
|---|---|---|
| tt | 3.12 | 2.57 |
| ss (110 C) | 4.74 | 3.58 |
| ff (0 C) | 3.16 | 2.83 |

The pulse bench was also run by hand (`dump_departures` of the same module) at every code at ff, where code 15
gives 65 uA, at codes 12 to 15 at ss with an ideal 5 uA reference (48.5 uA at code 15), and at codes 0, 8 and 15
at the crossings of the corners' ranges.

| Run | Largest departure (mV) |
|---|---|
| ff, all 16 codes | 3.48 |
| ss, ideal 5 uA reference, codes 12 to 15 | 5.54 |
| ss models at 0 C and 0.665 V | 2.94 |
| ff models at 110 C and 0.665 V | 6.00 |

## What it costs

The buffer draws 1.5 Icp more from the supply, 38 uA at code 8 at tt. With dump tied to vctrl while disabled, the
block deck's disabled leakage into vctrl, the sum of its two pumps, rose from about 6 nA to 280 nA at ss (110 C).
Most of each pump's share is the off current of the 40-fin dump source (2.9 nA a fin at ss in a run of one device),
which now reaches vctrl through the pass gate. Whenever the pump is off, vctrl is either preset by the DAC or not
in use (standby), so the leakage moves nothing. The bias block's `ibias_amp` no longer has a use in the pump,
because the pair's tail comes from the trim ladder.
