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
divider edge. One run can be made alone, for example run 1 at ff with `python3 tools/run_deck.py
benches/blocks/divider.sp --corner ff --set runs=1`. The runs on commit f99896c and later were made alone in this
way, the first from a copy of the deck that made only run 1.

| Run | Clock | Word delay | Words |
|---|---|---|---|
| 0 | 10 GHz | 0.1 ns | every static ratio from 6 to 31, every change among 6 to 16 and among 6, 7, 16, 24 and 31 |
| 1 | 4.4 GHz | 1.0 ns | every change among 8 to 16, the modulator's range |
| 2 | 3.2 GHz | 0.1 ns | every change among 6 to 16 and among 6, 7, 16, 24 and 31 |
| 3 | 3.2 GHz | 1.0 ns | the same as run 2 |

Runs 0, 2 and 3 hold the ratios 6 and 7. Every one of them on record:

| Run | Corner | Circuits | Result | Cycles, wrong | CPU time |
|---|---|---|---|---|---|
| 0 | ss | commit 9d6d237 | reached its end | 202, 0 | not recorded |
| 0 | ff | commit 9d6d237 | reached its end | 202, 0 | not recorded |
| 2 | ss | commit 9d6d237 | reached its end | 150, 0 | not recorded |
| 2 | ff | commit 7bfd6b0, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1685 s |
| 0 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 202, 0 | 1324 s |
| 0 | ff | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 202, 0 | 1750 s |
| 2 | tt | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1985 s |
| 2 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1820 s |
| 3 | tt | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 2010 s |
| 3 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1505 s |
| 3 | ff | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1742 s |

The runs on commit 9d6d237 predate the standby clamps of the TSPC cell and the retimer. On the present circuits
(commit 5b44822, each run alone by hand with a 2 ps step cap) every run that holds the ratios 6 and 7 reached its
stop time with every cycle counted right: runs 2 and 3 at tt, ss and ff and run 0 at ss and ff. Run 0 at tt was
not made. Run 1 (note on the range switch) holds no word below 8.
