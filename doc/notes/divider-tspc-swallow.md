# First cell never swallowed

## What failed

In the first run of the divider deck every odd ratio came out one short: 9 gave 8, 11 gave 10 and so on up to 31,
while every even ratio was right. Bit p0 had no effect.

## Cause

The swallow register of `div23_tspc` samples `modin` and `p` through a stack of two NMOS devices. The lower device
had its gate tied to `vss` instead of `modin`, so the stack never conducted and the register never asked for a
swallow.

## Fix

The gate of the lower device was connected to `modin`. The ratio sweep at tt then gave every ratio from 8 to 31.
