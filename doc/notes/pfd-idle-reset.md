# Detector set both outputs every 40 ns while idling at ss

## What failed

A trim deck of the matched pump's first attempt at ss (110 C), 44/64 VDD, stopped with "Timestep too small" at
41.2 ns, first on the bias block's enable node and, with ideal references, on `iref_pump`. A 100 ps step limit and
`rshunt=1e10` both stopped at the same time, and a 20 ps limit at 85 ns.

## Reading

The detector's flop nodes were written up to 42.6 ns with a 10 ps limit. With both holds high the flops sat reset,
but their first-stage nodes (rx, fx) rose from 0.1 V at 10 ns to 0.375 V at 41 ns. ry and fy fell with them, up
and dn rose together to 30 mV, and at 41.5 ns both set, the reset fired and the cycle began again.

## Cause

With both clock inputs held high, the node between the precharge and the evaluate stack has no driver, and at ss
and 110 C it leaks up through the off precharge device. Both flops leak alike, so both outputs set at once about
every 40 ns, which the solver met as a hard edge after long steps.

## Fix tried, and taken out

The reset delay's first stage was made a NOR of the reset request and the idle hold (both holds high), so that the
detector held its reset through the idle. That deck then ran to its end. In the CI run of commit 9d0261b, though,
the operating point of every detector and pump deck with the bias block failed at ff ("trouble with node
xbias.en_b", `blocks` and `mismatch` benches), the characteristic at ss with doubled wire loads no longer crossed
zero once within 1.5 ns, and 9 of 20 seeds of the `mismatch` bench at ss found no quiet instant between cycles.
The same mismatch deck at ff found its operating point again with the NOR taken out (run by hand), so the reset
delay is back to its inverter.

## Status

With the present pump the double set is harmless: in idle the loop is open and vctrl preset, and the two pulses
last only the reset's width. The matched pump, whose matching loop settles while the detector idles, needs the idle
held another way, and the item stays in `signoff/pending` (`detector_idle_leak`).
