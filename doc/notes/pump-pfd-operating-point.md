# Detector operating point not found

## What failed

With the first detector in the pump bench, the DC sweeps of the pump stopped with "timestep too small" on node
`ref`, or on a node of the pump, at the first sweep point.

## Cause

The detector flops are true single-phase. With ref and fb low, the output node of each flop (ry, fy) is held by
nothing, so the operating point is not unique and the solver wanders between states, including the one where
both flops are set and the reset loop has no DC solution.

## Fix

Each flop output has a weak keeper (one fin, 60 nm) driven by the buffered output, so the idle state now has a
unique operating point. The keepers are kept small so that they do not slow the evaluate edge. The bench still
found the combined operating point fragile at ff, so the detector and its pump have their own supply, which is
held at 0 V during the DC sweeps and brought up for the transient runs.
