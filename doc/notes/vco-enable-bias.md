# Control path dead while the ring is held

## What failed

A step of vctrl with the ring held (en low) moved the copied control current by nothing at all at any corner, and x
sat at 35 mV.

## Cause

The cascodes' gate bias was taken from the reference diode, which en pulls down to stop the tails. With en low the
cascodes were off, so the control path had no current, and a wake would have had to restart it.

## Fix

The cascode bias now comes from ibias_vco, like the amplifiers' tails. With en low the control path keeps running
and only the ring's tails stop. A 10 mV step of vctrl then settles to 63% in 0.26 to 0.79 ns over the corners with
at most 4.5% overshoot (ff, 0 C), and at tt in band 7 the ring starts 0.15 ns after en rises, its period within
0.15% of the final value after six periods.
