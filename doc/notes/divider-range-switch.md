# Word changes across 16 miscount

## What failed

Static ratios from 8 to 31 were right, and the word could change every cycle among 8 to 15. A change between a word
below 16 and 16 itself gave wrong cycle lengths: in the logic model of the chain, every change from 8 to 15 into
16 ran the 16 cycle as 8, and the cycle after it was then stretched. The transistor deck at tt showed the same. Every
cycle that carried 16 after a word below 16 ran as 8, and a cycle whose next word crossed 16 ran 8 too long or too
short (15 before 16 ran as 23, 31 before 9 ran as 15).

## Cause

Two things went wrong when the chain grew from three cells to four.

1. The last cell ran free while it was out of the chain. When p4 rose, its mod output could come in the first of
   the two periods of the third cell instead of the second, so the cycle ended early.
2. Bit p4 acted on the third cell's mod input directly, at the end of the cycle that was running. Every other bit
   is latched by its cell at the end of a cycle and acts on the next one. So p4 took effect one cycle before the
   rest of its word.

## Fix

The first fix found in the model (p4 latched in the third cell's phase, the latched bit as the last cell's mod
input) was not enough. It left the phase of the free-running cell to chance, as the note on cells taken back into
the chain describes. The chain now has these parts.

| Instance | Cell | Role |
|---|---|---|
| `X1` | `div23_cell` | first static cell, p1, ext is run2 |
| `X2` | `div_cell_run` | p2, ext is run3, held out of the chain while run2 is low |
| `X3` | `div_cell_run` | p3, mod input tied high, held out of the chain while run3 is low |
| `Xextend` | `div_extend` | run2 = p3 or p4 and run3 = p4, latched while fin2 and divided are high |

Both extension bits are latched in one window at the end of each cycle, so they act on the same cycle as the rest
of their word. A cell out of the chain is held with its output q low, and it comes back in with its first
cycle's swallow taken from p. The same parts give the ratios 6 and 7 (note on ratios 6 and 7).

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

Every run on record:

| Run | Corner | Circuits | Result | Cycles, wrong | CPU time |
|---|---|---|---|---|---|
| 0 | ss | commit 9d6d237 | reached its end | 202, 0 | not recorded |
| 0 | ff | commit 9d6d237 | reached its end | 202, 0 | not recorded |
| 1 | ss | commit 9d6d237 | reached its end | 84, 0 | not recorded |
| 1 | ff | commit 9d6d237, whole deck | stopped with a time step too small at 69.8 of 255.0 ns | 17, 0 | not recorded |
| 1 | ff | commit f99896c, run alone | stopped with a time step too small at 170.5 of 255.0 ns | 52, 0 | 643 s |
| 1 | ff | commit f99896c, run alone, every node saved from 165 ns | stopped at the same point | not counted | 765 s |
| 1 | ff | commit 5562ef8, 2 ps step cap | reached its end | 84, 0 | 860 s |
| 2 | ss | commit 9d6d237 | reached its end | 150, 0 | not recorded |
| 2 | ff | commit 7bfd6b0, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1685 s |
| 0 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 202, 0 | 1324 s |
| 0 | ff | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 202, 0 | 1750 s |
| 1 | tt | commit 5b44822, 2 ps step cap | reached its end, ratios 8 to 16 | 84, 0 | 1082 s |
| 1 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 8 to 16 | 84, 0 | 969 s |
| 2 | tt | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1985 s |
| 2 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1820 s |
| 3 | tt | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 2010 s |
| 3 | ss | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1505 s |
| 3 | ff | commit 5b44822, 2 ps step cap | reached its end, ratios 6 to 31 | 150, 0 | 1742 s |

The runs on commit 9d6d237 predate the standby clamps of the TSPC cell and the retimer, and the runs on commit
5b44822 were made on the present circuits (the divider's cells are those of commit f99896c), each alone with
`python3 tools/run_deck.py benches/blocks/divider.sp --corner CORNER --set runs=N`, whose exit status is now
non-zero on any ngspice error. Every run on the present circuits reached its stop time and counted every cycle
right: words into and out of 16 at 4.4 GHz at tt, ss and ff, and every change among 6 to 16 at 3.2 GHz at tt, ss
and ff with the word 0.1 and 1.0 ns after the edge. Run 0 at tt was not made. The stops at ff and the step cap
that ended them are in the note on the divider deck's stop at ff. In the `loop` bench's transistor
runs at tt, ss and ff (moduli 9 to 15) every divider cycle counted its modulus, 0 of 30 wrong at each corner.
