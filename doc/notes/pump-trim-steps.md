# Pump trim steps came out compressed

## What failed

The first sizing of the trim mirrors used the ideal ratios as fin counts: a 15/7 switched diode for trim3,
a 19/21/23/25 ladder for trim0 and trim1, and 19/13 for trim2. In `benches/blocks/pump.sp` at tt (schematic) the
trim3 step came out as 2.02 instead of 2.14, code 3 was 2.6% short of its ideal ratio, and code 8 gave 28.3 uA
instead of 25.7 uA.

## Cause

Every mirror in the trim chain runs its diode and its outputs at different drain voltages, and the ASAP7 devices
have little output resistance even at 2L. The drain current moves by about 9% for 0.2 V of drain voltage at
40 nm length, so a mirror loses a few percent whenever the next diode voltage rises with the current it receives.
The error therefore grows with the step size.

## Fix

The fin ratios were set a little above the ideal ratios so that the loss is taken back: 25/11 for trim3, a
27/30/33/36 ladder for trim0 and trim1, and 42/28 for trim2. With the same bench at tt (schematic), the worst
code is 3.1% from 12 uA x 1.1^code and the worst step is 2.3% from 1.1, both at vctrl = VDD/2. The compensation
is tuned at tt. At ss the top codes still fall short (code 15 gives 45.5 uA against 50.1 uA).
