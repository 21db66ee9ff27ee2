# Up and down switch windows did not match

## What failed

At zero phase error the first detector and pump delivered -0.25 fC a cycle at tt (schematic), which is a static
offset of about 10 ps. The up and down pulses were 48 ps wide at half supply, so the switches barely reached full
conduction.

## Cause

The switches that steer current into vctrl do not turn on at half supply. The up switch (PMOS, source near
0.39 V) needs upb below about 0.14 V, and the down switch (NMOS, source near 0.32 V) needs dn above about 0.57 V.
In the first detector, upb was passed from the flop output node through a pass gate, and the flop node is weak
when loaded by a 12-fin switch gate. The slow tail of upb made the up window 10 ps shorter than the down window.

## Fix

Each flop now drives one strong inverter, which drives the switch-side inverter and the matching pass gate. The
pass gate on the dn side is twice the size of the one on the up side, which sharpens dn and balances the two
windows. The switches were cut to 8 fins, and the replica switches to 2 fins. The reset NOR uses 120 nm pull-ups,
which gives pulses of about 70 ps at zero phase error. The offset at tt is now +0.13 fC, about 5 ps.
