# Detector and pump transient stops at ff with a 5 ps step limit

## What failed

The detector and pump transient in `benches/blocks/pump.sp` stopped with "timestep too small" (trouble with node
`ref`) at ff with a maximum step of 5 ps. It failed at about the same time point, just after a ref edge,
whatever the tolerances (reltol, abstol, itl4, trtol), with gear integration, and with cshunt. Once at tt, at a
skew of -20 ps, it failed in the same way.

## Cause

The cause was not found. A small change to the circuit (the Miller capacitor or the dump buffer input) moves the
failing point away, which points to a numerical problem at one fast edge rather than to a circuit fault. The
accepted point just before the failure showed ordinary switching.

## Fix

The bench limits the step to 2 ps, which ran at tt, ss and ff without a failure. The closed loop runs at about
5 ps, so the loop deck may meet the same failure. If it does, a smaller step limit around the detector edges is
the first thing to try.
