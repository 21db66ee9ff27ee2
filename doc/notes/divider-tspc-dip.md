# False edges on the first cell's output

## What failed

At the slow corner a word of 9 counted 5 or 6 instead of 9 with the clock at 3.0 to 3.4 GHz, while 3.75 GHz and
above were right. The first cell's output `out` showed short low pulses just after rising clock edges on which it
should have stayed high, and the second cell counted them as clock edges.

## Cause

Two things pulled `out` down while it should hold high.

1. We had added a PMOS from the node between the clock and data PMOS devices of the flop's first stage to `x`, to
   keep `x` static through the swallow period. While the clock is high that node floats at the supply and the
   extra device shared its charge into `x`, so the second stage evaluated late.
2. The output stage of the flop pulls `out` down through its clock device until the evaluate stage has discharged
   its node. At the slow corner the evaluate stage was barely faster than the output stack, so the dip crossed mid
   supply.

## Fix

The extra PMOS was removed. The evaluate devices were made stronger (nfin 4 and a shared foot of nfin 6) and the
output pull-down stack weaker (nfin 2), in the divider cell and in the retimer, which has the same output stage.
The same word then counts 9 at ss and tt at 3.0 and 6.7 GHz, and at ff at 3.0 GHz, in a short constant-word run.
