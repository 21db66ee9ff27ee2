# Operating point of the spur deck at ff

## What failed

In the CI run on a clean clone of commit 6c6fc4c, the `blocks` bench at ff gave no figure at all, because the
reference spur's trial deck stopped at both step caps with "Timestep too small; initial timepoint: trouble with node
xbias.en_b" and the bench counts a failed estimate as a failed run. Every node of the deck read NaN. By hand on the
parameter file of the same run it stopped the same way, so the failure does not depend on the load of the machine.

## Reading

The deck holds the bias block, the detector, the pump, the filter, the DAC, the window comparator and the
oscillator with its ring held, and it starts from the bias block's operating point as a `.nodeset` with vctrl and
vc1 set by `.ic`. It ran at ff in the runs made before the oscillator was scaled and the detector's reset redrawn.
The operating point of the new, larger control path with the ring held is the one that fails, in the same place as
the pump's characteristic deck at the cold crossings (design note on the operating point of the characteristic
deck).

## Fix

The spur deck now takes the same aid. When the log shows a failed start, it runs once more with `rshunt=1e10`,
and a later stop still runs again at the smaller step cap. With it the deck found its operating point at ff and
gave -67.5 dBc (`python3 -m pllbench.spur --corner ff` on the parameter file of that CI run, schematic).
