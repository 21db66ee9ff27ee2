# Noise of the fixed current's reference

## What failed

The plan gives the whole oscillator 1.5 ps of the jitter at ss. Worked by hand (not from .noise), the divider that
makes vdd/2 for the fixed current gives about 5 ps on its own, and the control path about 2.6 ps, with a loop of
2.8 MHz crossover and noise integrated from 10 kHz to 156 MHz.

## Cause

The divider's 50 kohm source carries 29 nV per root Hz, 8e-8 of vb. The fixed copy is 77% of the reference, so
this noise moves the frequency as 86 nV per root Hz on vctrl would, and Cb filters it only above 3 MHz, close to
the loop's bandwidth, where the loop no longer removes it.

## Fix

Not fixed. The divider stays on in standby, so that a wake does not wait for Cb, and its resistors set the standby
current (5 uA with the tap). Two 25 kohm resistors would cut the noise power to a quarter for about 7 uW more in
standby, and a larger Cb would slow the reference's start-up beyond the 0.2 us that the cold start gives the bias.
The estimate has to be replaced by one from .noise and the impulse sensitivity before choosing.
