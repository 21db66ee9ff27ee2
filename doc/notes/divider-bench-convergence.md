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
timestep failure is numerical and is not understood yet. The node that ngspice names is the first inverter of
the bench's clock buffer, and the waveforms just before it show only an ordinary swallow edge. A 2 ps maximum step
runs the whole deck through at tt. It does not always help. Short constant-word runs at ff stopped in the same way
at 2 ps, and whether a run stops depends on the order of the nodes. A 1 kohm resistor in front of the clock buffer
made it worse.

## Fix

The deck ramps the supply from zero in 200 ps and skips the operating point (`uic`), resets the sequencer with a
short pulse at the start, and runs with a 2 ps maximum step. The word bridge has 50 ps edges and the INVx1-sized
word inverters give the real edges. The comparisons in the control section use `gt` and `lt`, because a bare `>`
in a `let` line is taken as output redirection. Note that the closed-loop deck, planned at Tvco/50
(about 5 ps), is likely to meet the same timestep failure as soon as the first cell swallows.

## Status

The ff corner of the full deck has not been run because of this.
