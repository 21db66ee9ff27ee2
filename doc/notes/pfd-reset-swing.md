# Detector reset swing and length

## What failed

In the mismatch bench at ss, seed 6 gave no figure because the detector missed its reset. Its up output rose at
the first reference edge and stayed high while dn kept pulsing (design note on the detector reset under
mismatch).

## Reading

The old reset was a NOR whose pull-up was two series 1-fin PMOS devices of 120 nm. The blocks bench's
characteristic points were run by hand with the detector's inner nodes recorded (schematic, nominal devices).
The reset never got much above half the supply.

| Corner | Lowest peak of rst (V) | Supply (V) |
|---|---|---|
| tt, 25 C | 0.409 | 0.700 |
| ss, 110 C | 0.360 | 0.665 |
| ff, 0 C | 0.438 | 0.735 |
| ss, 0 C | 0.399 | 0.665 |
| ff, 110 C | 0.364 | 0.665 |

Nr3 and Nf3 are 2-fin devices driven by that rst, so they pull rx and fx down only slowly. At ss, even without
mismatch, fx got no lower than 0.18 V in one reset while rst was above 0.2 V. As soon as the faster flop clears,
its ry or fy rises and pulls rst down through Nrst3 or Nrst4, so the pulse ends whether or not the other flop has
cleared.
In seed 6 Nr3 is 25.5 mV weak and Nf3 12.7 mV strong, so rx stayed at about 0.3 V and the reference flop fell back
into its set state (reading of the design note on the detector reset under mismatch).

## Cause

The 120 nm pull-up was used as the reset delay. That put the delay in front of the pull-down devices as a slow,
low gate drive, and nothing held the reset once the first flop had cleared.

## Fix

The reset is now a NOR of short devices (2-fin PMOS in series, 1-fin NMOS, all 20 nm) whose output rsn swings to
the rail, followed by two inverters (1 fin, then 2 fins to drive the four reset gates) that make rst. The delay
now sits after a full-swing gate, so Nr3 and Nf3 always see the supply on their gates. When the first flop
clears, rsn falls at once but rst stays high for two more inverter delays, which gives the slower flop time to
clear. The flops, the output drivers and their delay match and the ports are unchanged.

In the characteristic runs at tt, ss and ff, rst crosses half the supply and the slower of rx and fx follows it 4 to
6 ps later. rst then stays above half the supply for 21 to 36 ps, so the slower flop has at least 17 ps (ff, 0 C) in
hand. The reset is also shorter than before, which cuts the static phase error under pump mismatch in proportion. We
kept the two inverters rather than shorten the reset further, because the overlap is already under the plan's 40 ps
at every corner and the 17 ps in hand at ff is what covers mismatch between the flops.

## Results

Every figure below comes from the schematic (transistors and `{cwire}` on every local net), with the new detector
in the cell netlist in place of the old one and everything else as in the working tree over commit 457dac1.

The detector and pump characteristic was run at the blocks bench's points (-1500 to +1500 ps, two cycles a point,
the modulator's wander on the feedback edges) with the pump bench's characteristic and summary.

| Corner | Detector | Gain (uA/ns) | Offset (ps) | Reset overlap (ps) | Dead zone (ps) | Linearity (%) | Wrong-sign points | Lowest peak of rst (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C, 0.7 V | old | 7.964 | -5.82 | 69.0 | 0 | 0.15 | 0 | 0.409 |
| | new | 7.936 | -5.44 | 27.3 | 0 | 0.31 | 0 | 0.720 |
| ss, 110 C, 0.665 V | old | 6.787 | -6.41 | 99.4 | 0 | 1.32 | 0 | 0.360 |
| | new | 6.789 | -6.23 | 36.8 | 0 | 1.32 | 0 | 0.682 |
| ff, 0 C, 0.735 V | old | 10.630 | -4.80 | 52.3 | 0 | 0.90 | 0 | 0.438 |
| | new | 10.688 | -4.35 | 21.8 | 0 | 0.80 | 0 | 0.758 |
| ss, 0 C, 0.665 V | old | 5.984 | -7.41 | 84.3 | 0 | 0.28 | 0 | 0.399 |
| | new | 5.983 | -7.09 | 33.6 | 0 | 0.27 | 0 | 0.685 |
| ff, 110 C, 0.665 V | old | 10.056 | -4.10 | 71.6 | 0 | 0.94 | 0 | 0.364 |
| | new | 10.000 | -3.76 | 26.3 | 0 | 0.59 | 0 | 0.683 |

At ss, 0 C the old detector's deck found no operating point, so its row was run with 10 Gohm from every node to
ground (the crossings' convergence aid). The new detector's deck started without it. The gain, offset and dead
zone hold within 1%, 0.5 ps and the points' resolution, so the shorter reset costs nothing near zero.

The mismatch bench's seeds (20 seeds, sigma 10 mV on every transistor of the detector and the pump) were run with
the bench's own functions. The bench draws the offsets in netlist order, and the four new devices come before the
pump's, so with the new detector every pump device gets a different offset than before for the same seed. We
therefore ran each corner twice: once as the bench draws, and once with the four new devices drawn last, so that
every device shared with the old netlist, the pump's included, gets exactly its old offset. The old figures are
those of the bench's runs in the design note on static phase error and pump current under mismatch.

| Corner | Draws | Seeds reset | Nominal (ps) | Worst seed (ps) | Up spread (%) | Down spread (%) | Worst up/down mismatch (%) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | old detector | 20 | -4.40 | 51.7 (seed 6) | 53.3 | 63.6 | 52.3 | 0.84 to 10.73 |
| | new, old draws | 20 | -4.59 | 22.5 (seed 18) | 53.0 | 62.7 | 49.9 | 0.84 to 10.63 |
| | new, bench draws | 20 | -4.59 | 55.9 (seed 8) | 51.2 | 44.6 | 96.2 | 1.55 to 8.92 |
| ss | old detector | 19 | -5.29 | 54.4 (seed 18) over 19 | 44.1 | 52.9 | 47.8 | 0.93 to 9.02 |
| | new, old draws | 20 | -5.37 | 24.4 (seed 18) | 43.3 | 52.3 | 45.8 | 0.93 to 8.90 |
| | new, bench draws | 20 | -5.37 | 53.4 (seed 8) | 41.4 | 36.1 | 70.8 | 1.65 to 7.75 |
| ff | old detector | 20 | -5.15 | 42.1 (seed 18) | 56.2 | 66.4 | 54.5 | 0.93 to 11.83 |
| | new, old draws | 20 | -4.81 | 28.4 (seed 20) | 56.0 | 65.9 | 52.4 | 0.94 to 11.75 |
| | new, bench draws | 20 | -4.81 | 48.6 (seed 8) | 54.4 | 47.3 | 99.9 | 1.77 to 9.87 |

Every seed now resets at every corner. Over the 126 runs of the new detector (nominal and 20 seeds, two draws,
three corners), rst peaked at 0.680 V or more at ss and rx and fx reached ground (-0.012 V or lower) in every
reset. With the old draws, seed 6 reads -12.3, -15.4 and -9.6 ps at tt, ss and ff, and seed 18, the old worst at
ss, falls from -54.4 to -24.4 ps, roughly in the ratio of the reset overlaps (37 against 99 ps).

With the bench's own draws the worst seed is 8, whose new pump draws give 71% to 100% up/down mismatch, and the
worst static error stays near 50 ps. The static error is still set by the pump's copying devices (design note on
static phase error and pump current under mismatch), and which seed is worst depends on the draw. The
specification's stretch row of 30 ps is therefore still missed under the bench's draws.

To see the margin, the seeds were also run at ss with the offsets on the detector's devices alone and a sigma of
30 mV, three times the specification's. The old detector missed a reset at 7 of the 20 seeds (5, 6, 8, 9, 13, 14
and 20), and its worst static error over the other 13 was 39.9 ps. The new one reset at every seed, with rst at
0.677 V or more and at least 32.7 ps long, rx and fx at -0.010 V or lower, and a worst static error of 12.2 ps
(seed 7).

At the doubled wire load (0.3 fF a net) every seed also reset at tt, ss and ff with the bench's draws. rst then
stays high for 34, 47 and 27 ps in the nominal runs at tt, ss and ff, against 27, 36 and 21 ps at 0.15 fF, and the
worst static error is 78.6, 74.4 and 66.8 ps (seed 8 each time). At ss with the old draws it is 34.4 ps (seed 18),
against 67.6 ps over 19 seeds for the old detector. A variant with 2 fins in the first delay stage was run at ss
for the characteristic only. It shortened the overlap from 36.8 to 35.2 ps and gave 47.3 ps at 0.3 fF, so the wider
stage removes little of the growth with the wire load, and we kept the 1-fin stage.
