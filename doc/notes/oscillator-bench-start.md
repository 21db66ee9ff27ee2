# Starting the oscillator bench's runs

## What failed

At ss and 0 C the tuning deck's operating point failed: gmin stepping and source stepping both gave up, and the
transient stopped with "Timestep too small" on the bias block's node gate_n. The pll_core deck failed the same way
at tt. Later, at tt and 0 C, the second point of band 13 failed although the first had converged, while the points
still followed one another after a plain change of vctrl. At ff and 0 C the pll_core deck failed again with the
aids of the fix below but without the oscillator's nodes.

## Cause

The bias block's beta multiplier has a second solution with no current, and the detector's and divider's dynamic
nodes float while nothing clocks them. We take it that a point that follows another starts its operating point from
the last time step of the run before, with the ring half way through an edge, because the same band ran through
once every point started from a fresh state.

## Fix

The bench first finds the bias block's operating point on its own, which converges, and gives those voltages to the
larger decks as .nodeset. The ring is held by .ic while the operating point is found and runs from its release.
Each point starts from a fresh state (alterparam and reset). The pll_core deck also gets the oscillator's own bias
and control nodes, from an operating point of the tuning deck at the same band and code, and goes straight to
source stepping (gminsteps 0) with 10 Gohm from every node to ground. That took its operating point at tt from a
failure to 2231 iterations (about 11 s). Where a deck still finds no operating point, the bench runs it again with
the next set of aids in a short fixed list, and fails when the last one fails too.

The first period after the release runs about 0.03% long (band 7 at tt: 279.27 ps against 279.19 ps for the periods
after it), so the frequency is read from the second period, which agrees with the later ones within 0.003%.
