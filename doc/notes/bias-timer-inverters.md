# Inverter chain on the bias timer stops ngspice

## What failed

With three inverters in a row squaring the timer's ramp, the bias deck at tt stopped with "Timestep too small ...
trouble with node en" at 99 ns, as the second inverter began to switch (schematic). A Schmitt trigger in their place
stopped the same way at 118 ns, where it snapped.

## Reading

A bare chain of three minimum lvt inverters, driven by a 100 ns ramp and the project's trap settings, stopped at
five of seven ramp start times, with the chain's input near the middle of its swing. One inverter, or two in a row,
ran at every start time. Larger capacitance on the chain's nodes, rvt devices or 40 nm devices did not help, and the
named node is not one that moves, much as in the design note on the comparator's marginal decision. Gear integration
stopped too. A reltol of 1e-4 ran through, but the project keeps its own settings.

## Cause

Not found. The stop follows a slow input through a chain of gain stages.

## Fix

Each switch gate of the window comes from one inverter straight off the timer, with the order of the switches set by
the inverters' own thresholds (weak rvt pull-up for the link, weak rvt pull-down for the replica). One case still
needs care: a core that dies after the window, with rep at vdd, restarts the window with a hard turn-on of the
replica diode. From that initial state the deck stopped at ss and 0 C with a maximum step of 0.2 ns and ran to its
end with 50 ps.
