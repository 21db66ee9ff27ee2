# DAC preset slow at the top of the window

## What failed

The blocks bench presets vctrl and vc1 through a sequence of codes (0 to 35, 35 to 24, 24 to 40, 40 to 44, 44 to
20) and reads the time until both nodes stay within VDD/128 of code/64 VDD. With the rvt preset switches, the step
from 40 to 44 took 120.5 ns at tt and 107.3 ns at ss, against the plan's 100 ns. At ss and 0 C the step from 24 to
40 was still outside VDD/128 after 150 ns (schematic, `python3 -m pllbench.blocks` decks run by hand with the
switch flavour changed).

## Cause

The switches are NMOS with their gates at VDD. At code 44 the tap sits at 0.48 V at tt and 0.46 V at ss, which
leaves the rvt device about 0.2 V of gate drive, and less again when cold. The last few millivolts settle at the
subthreshold current of the switch, so the small step into the top codes was the slowest of all.

## Fix

Both switches are lvt now, with the same fin counts. The same sequence gives a worst step of 51.7 ns at tt,
76.6 ns at ss, 32.7 ns at ff and 75.5 ns at ss and 0 C, and the step to code 44 takes 33.3, 50.0, 19.7 and
70.2 ns (schematic, blocks bench decks). With preset low and the code at 32, the leakage into the filter over
the window is 1.4 nA at tt and 1.3 nA at ss (vdac deck), as with rvt. At code 0 the lvt switch leaks 98 nA at tt
and 1.1 uA at ss, against 9 and 149 nA for rvt, because its gate then sits at its source. The tap must therefore
stay near the control voltage whenever the loop runs, as before.
