# Comparator: sense latch without NMOS regeneration

## What failed

A seven-device sense latch (input pair, clocked tail, cross-coupled PMOS loads, two precharge devices) never set
near_high at tt. With vctrl 50 mV above vhi the winning node fell only to 0.18 V and the losing node sagged to
0.59 V.

## Cause

Without a cross-coupled NMOS pair the losing branch keeps conducting while the latch is decided. At an input
common mode near 0.48 V that branch carries tens of microamperes, which lifts the tail, and the winning node can
fall no lower than the tail. The set device then had too little gate drive to beat the keeper.

## Fix

Each sense stage is now a full StrongARM latch (input pair, NMOS and PMOS cross-coupled pairs). Its outputs settle
at the rails with no current. To stay within 40 devices the three latches share one clocked tail, and a single
PMOS equalizer between the outputs replaces the two precharge devices.
