# Ring gain falling in the top bands

## What failed

With lvt switches (8 and 6 fins at 20 nm) and both edges starved, band 15 at tt ran from 5.81 to 7.43 GHz over the
window and its segments ran from +4.0% to -5.6% of the trim's slope, while band 0 at 3.1 to 4.0 GHz stayed within
4%. We then drove the ring from an ideal reference current in place of the control path (a run by hand, tt, band
15). The frequency rose as the current to the power 0.77 at 6.3 GHz and 0.70 at 7.5 GHz. The first cut, starved on
one edge, gave 0.63.

## Cause

A starved ring's period is the tails' slewing time plus the switches' own delay. The second part does not scale
with the current, so the exponent falls below 1 as the frequency rises. The curve bends mostly because the exponent
falls along the window (about 0.25 for each factor e of current), more than because it is below 1.

## Fix

The switches became slvt, which lowers their on-resistance at the same size. With the ideal reference at tt, band 7
then rose with an exponent of 1.07 between 2.1 and 2.9 GHz, 0.97 between 3.6 and 4.3 GHz and 0.91 between 4.3 and
4.9 GHz, so the curve is nearly straight where the loop runs. The bank is placed so that 3.2 to 4.4 GHz falls in
the lower and middle bands at every corner, and in the oscillator bench's six runs no segment of any band departs
more than 1.7% from the trim's slope.
