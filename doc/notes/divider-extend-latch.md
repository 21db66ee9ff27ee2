# Extension latch flipped by a word change

## What failed

The first transistor version of `div_extend` miscounted every change into and out of 16 in a short run at tt and
3.2 GHz (words 12 16 8 16 12 16, 0.1 ns after the divider edge). A 12 after a 12 counted 28, and every 16 counted 8.

## Waveform reading

Sampled on each rising vco_clk edge, `run3` rose on the same edge at which the word on the pins went from 12 to 16
(p4 rising), while fin2 and divided were both low, so the latch was closed. The chain then took the last cell in one
cycle early, which gave the 28, and on every later change run3 followed p4 straight away.

## Cause

Both latches wrote through one foot (mod and clk in series) that floated while the window was closed. With p4
high, the write devices on `bb` (run3's latch) and on `ab` (run2's latch) joined the two latch nodes through that
floating foot, and `ab`, held low, pulled `bb` down. Any data device that turns on while the foot is off also
shares the latch node's charge with the foot.

## Fix

Each bit now has a transmission-gate latch behind a NAND of mod and clk, so a closed latch never sees its data and
the two latches share nothing but the enable. The first netlist of this version had the gate and source of all
eight transmission devices swapped, so both latches passed their inverse (run2 low at a word of 12, the chain
dividing by 4). With the terminals in drain, gate, source order the same run counted 0 cycles wrong.
