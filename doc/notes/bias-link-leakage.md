# Link switch leaked onto Cfilter at ff and 110 C

## What failed

With the replica's diode left on rep after the window, rep fell to about 20 mV, and ibias_vco at ff, 110 C and 0.665
V came out 16.27 uA against 16.48 uA for the previous design (bias deck, schematic). At ss it was 0.8% low.

## Reading

An operating point of the off link alone (lvt, 4 fins, gate at 0 V, 0.26 V across it) gives 10.8 nA at ff, 110 C and
0.665 V, which is 0.86 mV across the 80 kohm of Rfilter at that corner. An rvt link of 2 fins leaks about 0.7 nA but
has 6 to 10 kohm, and with it the start took 68 ns at ss and 84 ns at ss and 0 C.

## Cause

The off link had its whole Vds with its gate at its source.

## Fix

The replica's diode now sits behind a drain switch, and once it is let go Nrep_p pulls rep to vdd. The link's gate
is then 0.25 V below its source (mirror), so it leaks far less, and it can stay lvt and 4 fins (2 kohm, 1 ns with
Cfilter). ibias_vco now matches the previous design within 0.01% at every corner.
