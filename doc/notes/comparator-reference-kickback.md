# Comparator: kickback into the DAC taps

## What failed

With vlo, vref and vhi fed through 2 kohm, as from the DAC ladder, a slow ramp of vctrl tripped the comparators at
0.6 mV below vlo, 5.1 mV below vref and 17 mV below vhi at tt. The vhi case failed the 5 mV test.

## Cause

At the clock edge the input devices draw a short pulse of gate charge (about 0.1 fC each). On the vctrl side the
loop capacitor absorbs it, but on the reference side the pulse flows through the tap resistance and pulls the
reference down while the latch decides. The pulse grows with the input common mode, so vhi was worst.

## Fix

A 200 fF capacitor is placed on each reference input inside the comparator. With 2 kohm it settles in well under
a reset phase, and the same ramp now trips within 0.2 mV of each tap at tt.
