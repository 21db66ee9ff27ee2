# Divider deck convergence

## What failed

Three things stopped the divider deck before it produced a figure.

1. The DC operating point did not converge and every node came back as NaN. Whether it converged depended on the
   order of the devices in the deck.
2. With the word sequencer in place the transient stopped with "timestep too small" a few nanoseconds in, at the
   first cycle in which the first cell swallowed. The same happened without any XSPICE device once p0 was set, with
   a maximum step of 3, 4 or 5 ps.
3. Before its reset was driven, the state machine that plays the words left its outputs undefined, so the word
   inverters started at mid-rail.

## Cause

The TSPC stages and the ratioed latches have nodes that float in DC, so there is no unique operating point. The
timestep failures came from the charge tolerance, which was far above the charge on the kit's small dynamic nodes
(the note "Transient runs stopped with a time step too small").

## Fix

The deck ramps the supply from zero in 200 ps and skips the operating point (`uic`), holds the sequencer in reset
for the first 3 ns, and plays the first words from its reset state. The word bridge has 30 ps edges and the
INVx1-sized word inverters give the real edges. The comparisons in the control section use `gt` and `lt`, because
a bare `>` in a `let` line is taken as output redirection.

With trap, trtol 1 and chgtol 1e-16 the deck first ran with its print step of 20 ps as the only cap on the time
step. A print step of 100 ps stopped a run at tt and 3.2 GHz with the transient aborted at 0.65 ns, during the
supply ramp, so the print step stays at 20 ps. The runs at ff then needed a cap of 2 ps (note on the divider
deck's stop at ff).

## Status

The deck checks that each of its runs reaches its stop time and counts a run that stops as failed. The runs read in
the notes on late words and on the extension latch reached theirs. The 4.4 GHz run at ff stopped with a time step
too small twice, at 69.8 ns in the whole deck and at 170.5 ns alone, and reached its end with the 2 ps cap. The runs
and their figures are listed in the note on the range switch.
