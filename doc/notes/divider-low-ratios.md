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

The divider deck (`make block-divider`, schematic) has four runs. At ss the run at 10 GHz (every static ratio from
6 to 31 and every change among 6 to 16, words 0.1 ns after the divider edge) counted 0 of 202 cycles wrong, and
the run at 4.4 GHz in the modulator's range, words 1.0 ns after the edge, 0 of 84. At ff the run at 10 GHz counted
0 of 202 wrong. The runs at 3.2 GHz had not finished when this was written, so `divider_word_16` and
`divider_range_6_7` stay in `signoff/pending` with these figures. In the `loop` bench's transistor runs at tt, ss
and ff (moduli 9 to 15) every divider cycle counted its modulus, 0 of 30 wrong at each corner.
