# Oscillator bench stopped on a time step too small

## What failed

The first runs of the oscillator testbench stopped part-way with "Timestep too small" in most bands. ngspice
named a different node each time (ibias, then the node of the ideal reference current, then en), and none of
those nodes moved when the run stopped.

## Cause

The two divider-sized inverters that load `div` had nothing on their outputs. A drain with a few aF and an
nfin=4 device beside it is a very fast node, and at the ring's edges the solver could not converge there. The
node that ngspice names is only the one with the largest update, so the report pointed away from the cause.
Removing the two inverters made every band run to its stop time, which located the fault.

## Fix

Each load inverter now drives 0.5 fF, which stands for the gates behind it in the divider and the retimer.
Every band then runs to its stop time at the default tolerances. Tightening `chgtol` or `reltol` also hid the
failure, but we did not keep that, because the closed-loop deck runs with the same defaults.
