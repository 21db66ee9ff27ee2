# Comparator: en as the supply of the sense latches

## What failed

We powered the PMOS pair of every sense latch from en, so that a low en would stop all switching. At tt the en
net, driven by an INVx1-sized inverter, drooped to 0.60 V at each decision, and outputs that should be high fell
below 90% of VDD.

## Cause

The sense latches draw their precharge and decision current in short peaks, and a logic-sized driver can't
supply them without sagging. Any other block on the same en net would see the same droop.

## Fix

The sense latches are on vdd again. Only the pull-ups of each output node (the set device and the keeper PMOS)
take their source from en, which draws no current apart from charging the output. A low en then clears and
holds the outputs with no extra device. The sense latches keep switching on the clock while en is low, which
costs about 0.8 uA at tt but no static current.
