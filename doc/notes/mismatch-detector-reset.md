# Detector misses its reset under mismatch at ss

## What failed

In the mismatch bench at ss (schematic, `signoff sim ... mismatch --corner ss`, both wire loads), seed 6 gives no
figure. Its up output rises at the first reference edge (1.034 ns) and stays high to the end of the run, while dn
keeps pulsing once a cycle. The same seed at tt runs normally (static error -51.7 ps). With the offsets of the
detector alone the failure is the same, and with those of the pump alone the seed reads -26.7 ps, so the
detector is the cause.

## Reading

The bench's decks for the nominal circuit and for seed 6 were run again by hand at ss, for 14 ns with steps of up
to 5 ps and the detector's inner nodes saved.

| Figure, each of the first four comparisons | Nominal | Seed 6 |
|---|---|---|
| Peak of rst (V) | 0.361 to 0.367 | 0.347 to 0.352 |
| Time that rst spends above 0.2 V (ps) | 54 to 58 | 52 to 62 |
| Lowest rx during the reset (V) | 0.028 to 0.030 | 0.276 to 0.305 |
| Lowest fx during the reset (V) | 0.026 to 0.028 | 0.022 to 0.025 |
| ry when ref falls (V) | 0.665 | 0.241, then 0.190, 0.148, 0.146 |

The reset reaches only about half the supply. In seed 6 the fb flop clears its fx node as in the nominal circuit,
and fy then pulls rst down through Nrst4, after about 50 ps. In that time the reference flop's pull-down Nr3
brings rx only to 0.28 to 0.30 V, so Nr4 lifts ry a little and the flop falls back into its set state. ry then
drifts down while ref is low, up stays high, and the next reset fails in the same way.

## Cause

The reset NOR pulls rst up through two series 1-fin PMOS devices of 120 nm, which set the reset delay and give
rst about 0.36 V at ss. Nr3 sees that as its gate drive, close to its threshold, and the reset pulse ends as soon
as the faster flop has cleared. Seed 6 draws -25.5 mV on Nr3, which weakens it, +12.7 and +12.9 mV on Nf3 and Nf4,
which clear the feedback flop sooner and so end the pulse sooner, and +13.5 mV on Nr6, which holds ry down
against Nr4 while rx is half way. Nothing holds the reset until
both flops are clear.

## Fix

The reset is now a full-swing NOR of short devices with two inverters after it, so that neither Nr3 nor Nf3 is
driven near its threshold and the pulse lasts until the slower flop has cleared (design note on the detector
reset swing and length). With it every seed of the mismatch bench resets at tt, ss and ff at both wire loads.
