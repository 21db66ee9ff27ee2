# The settling run's stop at ss

## What failed

With its time step capped at a fiftieth of the reference period (64 ps), the settling run at ss under `signoff sim`
(schematic, 110 C, 0.665 V) stopped at 6.124 ns: "Timestep too small; time = 6.12436e-09, timestep = 8e-23:
trouble with node ref". The same cap had run through at tt.

## Reading

The deck was run again by hand from the bench's own files, to 15 ns, with three caps:

| Step cap | Result |
|---|---|
| 64 ps | stopped at 6.124 ns, as in the bench |
| 32 ps | reached 15 ns |
| 5.33 ps | reached 15 ns |

In the 64 ps run the steps were 64 ps up to 6.085 ns, then 24.4 and 15.6 ps, then 8e-23 s. Nothing switched
there: ref_in was low and ref steady at 0.66491 V, up high and dn low (the pump is off until the close), the DAC
was charging vctrl through 0.1009 V, en sagged slowly from 0.66 to 0.617 V under the bias block's start-up, and
the next reference edge was 213 ps away. The same deck stopped to 6.11 ns ran clean, because the stop time moves
the step sequence.

## Cause

Not found. It is the kind of stop that the tool notes describe: it moves with any change to the deck, and here
with the step cap alone.

## Fix

The settling run's first cap is a hundredth of the reference period (32 ps), which at tt cost 632 s of CPU time
against 572 s at 64 ps and moved no figure (design note on the loop bench's run time). If a run still stops with a
time step too small, the bench says so on a comment line and runs it once more at a fiftieth of the oscillator
period, and prints the cap it used as `step_cap_ps`. A stop at that cap fails the bench.
