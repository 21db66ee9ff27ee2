# Comparator: floating output latch

## What failed

The first output stage was a four-device latch (two PMOS set devices and two cross-coupled NMOS keepers).
The bench stopped with "Timestep too small" a few tens of picoseconds after a clock edge at tt, at different
times for different step settings.

## Cause

In that latch the high node has no pull-up once the set device turns off in the reset phase, so it floats.
Each reset edge coupled it through the set device's gate to drain capacitance to about 0.76 V, above the supply,
and the solver rang on these floating nodes.

## Fix

The output stage is now a full pair of cross-coupled inverters with two set devices, six devices a comparator.
Every latch node is driven at all times, and the bench runs at any step we tried.
