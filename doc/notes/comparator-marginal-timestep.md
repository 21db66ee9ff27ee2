# Comparator stops the run on a marginal decision

## What failed

The blocks bench ramps vctrl across vlo, vref and vhi one clock cycle a step, with the taps from the DAC. With
steps of 1 mV placed 0.5 mV either side of each threshold and a maximum time step of 10 ps, ngspice stopped at tt
with "Timestep too small ... trouble with node en" at 100.8 ns, on the clock edge where near_high resolved a 0.5 mV
input (schematic). At ss the same deck ran to its end. With the default trtol of 7 instead of the project's 1,
the deck stopped at the first clock edge.

## Reading

At the stop the near_high sense latch was still regenerating 70 ps after the edge (0.33 and 0.40 V on its two
sides), its set device was half on and the output had reached only 0.1 V, while en sagged to 0.69 V. We moved the
output pull-ups and then the DAC's code inverters from en to vdd, put 2 fF on en, and drove en from an ideal
source. The stop stayed at the same edge, and with en ideal ngspice named clk instead. Replacing the single
equalizer of each latch by two precharge devices made it stop earlier. Gear integration ran through.

## Cause

Not found. The stop follows a slow decision of a sense latch, whichever node ngspice names.

## Fix

The bench keeps the project's trap settings and runs the comparator with a maximum step of 5 ps, as the DAC deck
already does, with steps of 2 mV placed 1 mV either side of each threshold. It runs at tt, ss and ff, in about 35 s of
CPU time at tt. Any deck in which the comparator decides a small input, such as `above` in lock, should be watched
for the same stop.
