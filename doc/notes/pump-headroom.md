# Pump current fell short at the top codes and the top of the window

## What failed

With the pump's reference at an ideal 5 uA (schematic, run by hand), trim code 15 gave 45.5 uA at ss against
12 uA x 1.1^15 = 50.1 uA, and the worst code was 9.3% from its target. At ss the current at code 15 also fell by
14.8% from mid window to 44/64 VDD, and by 8.5% at code 8.

## Reading

At ss, code 15 and mid window the up source's drain (src) sat at 0.458 V against vctrl at 0.333 V, so the 8-fin
steering switch dropped 125 mV and the source had 0.207 V left, against 0.253 V at tt. The up reference diode sat
0.413 V below the supply, which put pu at 0.252 V and left the trim2 mirror with 0.20 to 0.25 V on its drains.
At 44/64 VDD the source had 0.133 V left.

## Cause

The up source ran at 2.5 uA a fin, and its quarter-size reference diode at the same density, so both needed a
large gate drive. The short 7 nm devices lose current as their drain voltage falls, and every mirror in the chain
lost a little more at ss, where the supply is 0.665 V.

## Fix

The up reference diode, the up source and the replica source were doubled (10, 40 and 10 fins), the four steering
switches went from 8 to 12 fins and the replica switches from 2 to 3. The lower density raises pu and src's
headroom. The trim ladder's diode went from 57 to 59 fins to bring code 8 back to about 25.7 uA at tt. The
figures below are the static currents of `pllbench/pump.py`, run by hand with the reference at an ideal 5 uA
(schematic).

| Corner | Code 8 (uA) | Code 15 (uA) | Worst code from 12 uA x 1.1^code | Code 15 at 44/64 against mid window |
|---|---|---|---|---|
| tt, before | 25.83 | 48.60 | 3.1% | -8.0% |
| tt, after | 25.65 | 49.25 | 1.8% | -5.2% |
| ss, before | 25.66 | 45.49 | 9.3% | -14.8% |
| ss, after | 25.96 | 48.53 | 4.0% | -9.1% |
| ff, before | 26.83 | 51.40 | 6.9% | -5.8% |
| ff, after | 26.49 | 51.26 | 5.4% | -4.4% |

The worst step between adjacent codes is 2.3 to 2.4% at every corner. The largest code errors left, at ss and ff,
are at codes 4 and 5, where the trim2 step comes out 1.125 against 1.1 on top of the corner's mirror gain (code 8
is 0.9% high at ss and 3.0% at ff). The block deck (`make block-pump`) gives the same figures after the fix: 49.25,
48.54 and 51.27 uA at code 15 and a worst code of 1.8, 4.0 and 5.4% at tt, ss and ff.
