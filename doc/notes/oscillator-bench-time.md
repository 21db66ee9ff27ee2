# Time of the oscillator bench

## What failed

The oscillator bench simulated all 16 bands at seven control voltages at every point that signoff gave it, and
then the band search, drift and `pll_core` runs, even where its rows only read the grid. At tt each run took 4.3 to
5.3 minutes, and `signoff sim` at one corner runs it seven times (both temperatures, both crossings with their two
temperatures, and the doubled wire load).

## Fix

The grid is now simulated at codes 20, 24, 40 and 44, which hold the window's ends and the trim's two counts. The
band steps are read at the mean of the frequencies at codes 24 and 40, and the gain spread from the three
segments against the secant from 24 to 40. The search, drift and `pll_core` runs are left out away from the
corner's own passives and wire load. The context error compares `pll_core` with `oscillator_core` simulated at
the same control voltage, because the grid is straight between codes 24 and 40.

## Result

Schematic, `signoff sim signoff/fabric_pll.toml oscillator --corner tt -j 1`, before on a copy of commit f99896c
and after on commit aa10792, by hand on this machine with a load average near 8. The bench before printed no CPU
time, so its column gives the time from its first deck to its last log. Run by hand at tt and 0 C under
`/usr/bin/time` (`python3 -m pllbench.oscillator --corner tt --temp 0`), the bench before took 4.27 CPU minutes.

| Run at tt | Before, minutes (wall) | After, cpu_min |
|---|---|---|
| 0 C | 4.83 | 3.21 |
| 110 C | 4.48 | 2.40 |
| passives 0.8, 0 C | 4.95 | 2.05 |
| passives 0.8, 110 C | 4.31 | 1.72 |
| passives 1.2, 0 C | 5.33 | 1.98 |
| passives 1.2, 110 C | 4.92 | 2.19 |
| cwire 0.3 fF | 5.23 | 2.24 |
| all seven | 34.1 | 15.8 |

`f_min_ghz`, `f_max_ghz` and `overlap_min_pct` came out the same to six digits in every run, because band 0 and
band 15 hold the ends of the range and codes 20 and 44 were measured both times. One band 5 deck at tt and 0 C, run
by hand with ngspice, took 17.2 s of CPU at seven codes and 8.4 s at four.
