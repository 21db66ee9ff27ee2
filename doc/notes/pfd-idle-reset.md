# Detector set both outputs every 40 ns while idling at ss

## What failed

The trim deck at ss (110 C), 44/64 VDD, stopped with "Timestep too small" at 41.2 ns, first on the bias block's
enable node and, with ideal references, on `iref_pump`. A 100 ps step limit and `rshunt=1e10` both stopped at
the same time, and a 20 ps limit at 85 ns.

## Reading

We wrote the detector's flop nodes up to 42.6 ns with a 10 ps limit. With both holds high the flops sat reset,
but their first-stage nodes (rx, fx) rose from 0.1 V at 10 ns to 0.375 V at 41 ns. ry and fy fell with them, up
and dn rose together to 30 mV, and at 41.5 ns both set, the reset fired and the cycle began again.

## Cause

With both clock inputs held high, the node between the precharge and the evaluate stack has no driver, and at ss
and 110 C it leaks up through the off precharge device. Both flops leak alike, so both outputs set at once about
every 40 ns, which the solver met as a hard edge after long steps.

## Fix

The reset delay's first stage is now a NOR of the reset request and the idle hold (both holds high), so the
detector holds its reset for the whole idle. The same deck then ran to its end with up and dn at 28 uV through the
idle. The held states are different: there the running clock refreshes the set flop every cycle. Without the
clock, up fell from 0.665 to 0.641 V within 30 ns of a hold at ss, so the trim deck keeps both clocks running
through the holds, as the product does.
