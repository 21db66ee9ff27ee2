# Relock with search needs a drift beyond the measured one

## What failed

The blocks bench gave no `relock_search_us` at any corner and exited with 1. Calibrated at 0 C and woken at
110 C, the model closed on its retained codes each time and never reran the search, so the specification's row
for a wake that forces the search had no figure.

## Reading

The oscillator's drift at a fixed band and control voltage over 0 to 110 C was 3.1% at tt, 5.0% at ss and 1.8% at
ff (blocks bench run by hand, schematic). A cold calibration searches at code 29, low in the window, and the drift register
moves the wake code up by the drift, so the band kept at 0 C still reached 3.75 GHz inside the window at 110 C.

## Cause

This is the temperature-aware preset doing its job. A measured part can't show the case that the row names.

## Fix

The case is built from the fitted table. The measured drift of every band is multiplied by the least factor for
which the band that the search keeps at 0 C needs a control voltage two DAC codes above vhi (code 46) at 110 C.
The factor rises with the code needed, so a bisection finds it, and where the table is measured at 110 C (ss) the
code jumps when the cold search moves down a band. The case wakes twice, once with the drift register that the
enlarged drift implies and once with the one that the measured drift implies, and `relock_search_us` is the
slower. Both must rerun the search.

| Corner (blocks bench, schematic, model) | Measured drift | Drift of the case | Band kept at 0 C, code needed at 110 C | Relock with search |
|---|---|---|---|---|
| tt, under signoff | 3.06% | 16.5% | band 6, 46.0 | 4.15 us |
| ss, by hand | 4.95% | 17.1% | band 5, 50.2 | 4.29 us |
| ff, by hand | 1.80% | 27.5% | band 5, 46.0 | 4.23 us |

In every case the slower wake is the one with the measured drift register, whose wake code lies inside the
window. At tt it presets code 32, the ring runs several percent slow, the close's alignment gives up after 13
steps (0.55 us), and the search reruns from there.
