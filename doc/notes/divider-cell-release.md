# Cells taken back into the chain

The range extension cuts the second and third static cells out of the chain for short words. This note covers
what goes wrong when a cell comes back in, as read in a timed logic model of the chain before the transistors
were changed. The model has every latch of the cells as a level-sensitive latch with one delay (10 to 50 ps), the
first cell and the retimer as edge-triggered registers, and counts clock periods between divider edges for long
word lists.

## What failed

1. With the model's first fix (p4 latched in the third cell's phase, the latched bit as the last cell's mod
   input), a change from 8 to 16 counted 8 in one word list and 16 in another. The last cell runs free while
   it is out of the chain and toggles once per short cycle, so it comes back in either phase. The earlier model
   runs had met the good phase only.
2. Holding the cells that are out of the chain fixed the phase, but a change from 6 or 7 to any word from 12 to 15
   then counted 4 short, and from 6 or 7 to 31 counted 4 short as well. A cell that swallows does so at the start
   of the cycle, from the swallow bit it latched at the end of the cycle before, and a held cell latched none.
3. With the extension latch 10 ps fast against 35 ps in the cells, the same changes counted 4 short again,
   because the second cell's run input rose while its swallow latch was still open and the latch cleared.

## Fix

The extension bits are both latched at the very end of each cycle, while fin2 (the first static cell's output)
and divided are high, in `div_extend`. That window opens only after the first static cell's output has risen, so
a released cell always sees its run input move while its clock is high. A cell out of the chain (`div_cell_run`
with run low) is held with q low through its first latch, and its swallow latch follows p without a clock, so the
first cycle after the release swallows when p asks for it. The last cell's mod input stays tied high.

In the model this counts every pair of words from 6 to 16 and from the set 6, 7, 8, 12, 15, 16, 17, 24 and 31 right,
for latch delays from 10 to 50 ps and extension latch delays from 5 to 80 ps, at 9.1 to 3.2 GHz. The latest word
change that still counts right, in the model, is 0.6 ns after the divider edge at 8 GHz, 1.1 ns at 4.4 GHz and
more than 1.4 ns at 3.2 GHz. The note on the range switch says where the transistor figures stand.
