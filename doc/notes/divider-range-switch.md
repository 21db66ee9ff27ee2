# Word changes across 16 miscount

## What failed

Static ratios from 8 to 31 are right, and the word can change every cycle among 8 to 15. A change between a word
below 16 and 16 itself gives wrong cycle lengths: in the logic model of the chain, every change from 8 to 15 into
16 runs the 16 cycle as 8, and the cycle after it is then stretched. The transistor deck at tt shows the same. Every cycle
that carries 16 after a word below 16 runs as 8, and a cycle whose next word crosses 16 runs 8 too long or too
short (15 before 16 runs as 23, 31 before 9 runs as 15).

## Cause

Two things go wrong when the chain grows from three cells to four.

1. The last cell runs free while it is out of the chain. When p4 rises, its mod output can come in the first of
   the two periods of the third cell instead of the second, so the cycle ends early.
2. Bit p4 acts on the third cell's mod input directly, at the end of the cycle that is running. Every other bit is
   latched by its cell at the end of a cycle and acts on the next one. So p4 takes effect one cycle before the
   rest of its word.

## Fix found in the model

Latch p4 in the same place and phase where the third cell latches p2 (clock low and its mod output high) and use
the latched bit `e` twice: as the extension input of the third cell, and as the mod input of the last cell, which
keeps the last cell's mod output low while it is out of the chain. In the logic model this gives the right length
for every pair of words from 8 to 16 at 3.75 and 4.4 GHz, for word changes from 0.1 to 1.0 ns after the q edge,
and for latch delays from 15 to 60 ps.

## Status

Not in the transistors yet. The latch needs an output that the third cell cannot give with its present ports, so
it has to be a small leaf of its own (about 12 devices) or `div23_cell` needs one more port.
