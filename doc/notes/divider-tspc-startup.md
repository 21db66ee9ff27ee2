# First cell stuck after start-up

## What failed

A word of 9 at the slow corner and 3 GHz gave no output at all. The first cell held its output high, the second
cell got no clock, and its mod output stayed high for the whole run.

## Cause

The first cell holds its output for one extra period while its registered swallow request is low, and the request
is `modin` and `p` sampled on the clock. The second cell only moves `modin` on an edge of the first cell's output.
When the chain starts with `modin` high and p0 set, the request stays low, the output never moves, and `modin`
never falls. The state is stable, so any start-up or upset that lands in it locks the divider.

## Fix

The request now also needs the first cell's true output `q` high, which an inverter on `out` provides, and a PMOS
on `q` recharges the request node while `q` is low. In normal operation `q` is high on the edge that samples the
request, so the ratios do not change. In the stuck state `q` is low, the request clears on the next edge and the
cell toggles again. The cell grows from 19 to 23 devices.
