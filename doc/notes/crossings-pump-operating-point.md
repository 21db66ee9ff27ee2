# Operating point of the characteristic deck

## What failed

With the detector of commit 457dac1, the blocks bench's detector and pump characteristic deck found no operating
point at three crossings, all of them at 0 C: slow and cold (ss, 0.665 V, passives 1.2), fast transistors with
the passives at 1.2 times nominal (ff, 0.735 V) and slow and cold with the passives at 0.8 (ss, 0.665 V). These
were the `pump` cases of `python3 tools/crossings.py` run before 06:18 UTC on 2026-12-21 (schematic). In each log
dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient's own operating point
stopped with "Timestep too small; initial timepoint: trouble with node xbias.en_b", every node of the pump reading
NaN. The static current deck, with the same bias block and pump but no detector and filter, started at every
crossing, and the characteristic deck started at the three crossings at 110 C. The blocks bench would have stopped
at these three crossings before it reached the pump's figures.

## Reading

The same deck with 10 Gohm from every node to ground (`.option rshunt=1e10`, the oscillator bench's first
convergence aid) completed source stepping and ran to its end at all three crossings. The characteristic near
zero from the aided decks showed a pump that works:

| Crossing | Detector gain against the static current at trim 8 | Offset (ps) | Dead zone (ps) | Points of the wrong sign |
|---|---|---|---|---|
| ss, 0 C, passives 1.2 | 1.004 | -7.4 | 0 | 0 |
| ff, 0 C, passives 1.2 | 0.997 | -3.6 | 0 | 0 |
| ss, 0 C, passives 0.8 | 1.003 | -7.7 | 0 | 0 |

The detector's reset has since been changed in the working tree to a full-swing NOR followed by two inverters of
delay (circuits db3484e16b). On those circuits the characteristic deck found its operating point without the aid
at all six crossings, with detector gains of 0.997 to 1.008 and offsets of -7.5 to -3.1 ps.

## Cause

The deck starts with no guess, and the matching loop, the dump buffer and the detector's dynamic nodes make the
Newton iterations from a cold start hard (see the design note on the pump's static currents). Which of these
stopped it at 0 C, and why the new reset lets it start, was not traced.

## Fix

The detector as it now stands starts at every crossing. Because the start is fragile, the characteristic deck can
still take the aid that the oscillator bench already uses, trying `rshunt=1e10` when the plain operating point
fails. `tools/crossings.py` reruns the deck with the aid after an operating point failure and lists the plain
failure as a miss.
