# Oscillator bench at the crossing rows

## What failed

The rows `range_low_crossing` and `range_high_crossing` run the `oscillator` bench at ss with the passives at 0.8
and at ff with the passives at 1.2. At ss the bench printed its range figures from the grid, then went on to the
band search and the lock voltage, found no band that holds 3.75 GHz ("the band spans 4.111 to 4.959 GHz, not
3.750 GHz") and exited non-zero. signoff took the run as an error, so the row had no figure to judge.

The range figures were also read from band 0 at code 20 and band 15 at code 44 alone. A bank whose bands fold
would put its lowest or highest frequency in another band, and the row would not see it.

## Cause

The bench ran the search, lock voltage, drift and `pll_core` check at every point that signoff gave it, although
the crossing rows and the doubled wire load rows only read the grid. Those steps fail wherever no band can lock,
and that is the very case the crossing row is there to show.

## Fix

The bench compares the run's rspread, cspread and cwire with the corner's entry in the locked limits. Where they
are the corner's own, it runs every step as before, and a failure there fails the run. Elsewhere it measures and
prints the grid's figures only, adds `target_bands` (the number of bands whose window, code 20 to 44, holds
3.75 GHz), and exits 0. `f_min_ghz` is now the least frequency at code 20 over all bands and `f_max_ghz` the
greatest at code 44 over all bands. The blocks bench uses the same comparison to leave out its ring, spur,
jitter and model steps.

## Result

Schematic, `signoff sim signoff/fabric_pll.toml oscillator --corner ss --at rspread=0.8 --at cspread=0.8 --at
temp=110` on the circuits of commit aa10792. Note that `--at rspread=0.8,cspread=0.8,temp=110` is read by signoff
as rspread 0.8 alone, with cspread left at the corner's 1.2 and the rows' own temperatures, so each parameter
needs its own `--at`.

| Run | f_min_ghz | f_max_ghz | overlap_min_pct | target_bands | cpu_min |
|---|---|---|---|---|---|
| ss, 110 C, passives 0.8 | 3.967 | 7.918 | 13.62 | 0 | 1.71 |
| ss, 110 C, passives 0.8, cwire 0.3 fF | 3.913 | 7.802 | 13.63 | 0 | 1.95 |

`range_low_crossing` now fails on its figure (3.967 GHz against at most 3.2 GHz) where it used to be an error.
The oscillator itself is unchanged, and the bank's reach at this crossing is treated in the note on the
oscillator range against the resistor spread.
