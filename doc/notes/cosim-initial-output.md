# First divider edge of the settling run never reached the detector

The first settling run (tt, 150 ns after closing) stopped in its own check: the modulator was clocked 47 times
in 46 divider cycles. The divider's event log had its first edge at 123.22 ns, but div_clk at the detector stayed
high from power-up to 126.68 ns, so the detector saw no edge there.

d_cosim takes every output as low until Icarus reports a change. The divider sends its clock inverted (an inverter
follows the bridge), so its idle level is high, and Icarus set that level at time zero before d_cosim listened.
d_cosim never heard of it, and the first falling edge of the inverted clock was no change at all to ngspice.

`divider_cosim` now holds its output low for the first femtosecond and then sends the idle level, which d_cosim
takes as a change. The modulator's wrapper needs nothing of the kind, because its words come out of reset after
that first femtosecond too.
