# Filter switch held back the bias on slow supply ramps

## What failed

A switch between gate_n and Rfilter, open in the window and closed by the timer afterwards, let the core start
unloaded and cut the start at ss from 53 to 36 ns. With the supply ramped in 1 us instead of 10 ns, the bias deck at
ss and 0 C had not settled ibias_vco when it went to standby 1.58 us after the ramp, against 437 ns for the previous
design (schematic, run by hand).

## Reading

The window ran out while vdd was at 0.32 V. Until then the link, whose gate is at vdd, could hardly pass gate_n's
0.25 V, so the replica never charged Cfilter. After it the filter switch, driven by the timer at 0.3 to 0.45 V, was
only half on. The core, loaded by Rfilter into a low mirror, dipped below the kick's threshold again and again, and
each time the kick emptied the timer part way.

## Cause

The window's length was set by the core current alone, which is up well before the link works, and a half-on filter
switch kept the core loaded and the kick busy.

## Fix

The filter switch was taken out, so Rfilter ties gate_n to mirror as before. Ntimer_q, a PMOS with its gate on
gate_n in series with the timer's current, starves the timer while vdd is below about gate_n plus a PMOS Vgs, so on
a slow ramp the window stays open until the link can pass gate_n. With a 1 us ramp the bias deck now gives 36 ns at
tt, 94 ns at ss and 46 ns at ss and 0 C, and no ramp from 0.1 to 2 us takes more than 131 ns (design note on the
bias start-up).
