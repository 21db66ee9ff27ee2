# Modulator co-simulation stopped with a time step too small

The first closed-loop runs with the modulator in Icarus through d_cosim stopped a few reference cycles after the
loop closed, with "Timestep too small" at a reference edge. The same deck with the program pins tied to 12 ran on.

The modulator and its d_cosim wrapper had a timescale of 1 ps/1 ps. Icarus then rounds the time of each input event
to the picosecond, so the time at which it reports an output differs from ngspice's own time by a fraction of a
picosecond. d_cosim takes that as an output from the past, truncates the step, and retries with steps of a thousandth
of the gap until ngspice gives up.

Both files now use a precision of 1 fs (timescale 1 ps/1 fs), and the run goes through. Any other module that joins
the co-simulation must keep that precision.
