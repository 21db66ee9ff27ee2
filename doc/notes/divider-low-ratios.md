# Ratios 6 and 7 are not reachable

## What failed

The divider gave 8 to 31, but a word of 6 or 7 ran as 14 or 15 in the logic model and in the first transistor
sweep at tt.

## Cause

With range extension a cell is cut from the chain when every higher bit of the word is zero. For ratios 6 and 7
the first static cell (p1) must ignore its mod input when both p3 and p4 are low, so its extension input needs
p3 OR p4. The cell had one extension input and the parent netlist holds no gates, so that OR could not be built.
With its extension input tied high, the first static cell always stayed in a chain of at least three cells.

## Fix

The leaf `div_extend` forms p3 OR p4 and latches it at the end of each cycle as run2. run2 is the extension input
of the first static cell and the run input of the second, which is held out of the chain while run2 is low. The
note on word changes across 16 has the whole chain.

## Status

The divider deck (`make block-divider`, schematic) has four runs, each with the word 0.1 or 1.0 ns after the
divider edge:

| Run | Words | ss | ff |
|---|---|---|---|
| 10 GHz, 0.1 ns | every static ratio from 6 to 31, every change among 6 to 16 and among 6, 7, 16, 24 and 31 | 0 of 202 wrong | 0 of 202 wrong |
| 4.4 GHz, 1.0 ns | every change among 8 to 16, the modulator's range | 0 of 84 wrong | stopped with a time step too small at 69.8 of 255 ns, 0 of 17 wrong |
| 3.2 GHz, 0.1 ns | every change among 6 to 16 and among 6, 7, 16, 24 and 31 | 0 of 150 wrong | not finished |
| 3.2 GHz, 1.0 ns | the same | not finished | not finished |

The runs at tt were ended by hand before they finished, to free the machine. The stop at ff is of the kind that
the tool notes describe, and was not traced. So `divider_word_16` and `divider_range_6_7` stay in
`signoff/pending` with these figures. In the `loop` bench's transistor runs at tt, ss and ff (moduli 9 to 15) every
divider cycle counted its modulus, 0 of 30 wrong at each corner.
