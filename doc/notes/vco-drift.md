# Drift over temperature

## What failed

The plan allows 6% from 0 to 110 C at a fixed band and control voltage. With vdd/2 from a plain divider as the
fixed current's reference, band 8 at code 32 ran 5.6% slower at 110 C than at 0 C at tt, 7.0% at ss and 4.1% at ff
(oscillator grids by hand at both temperatures). An earlier reference with a diode in the divider's lower leg,
meant to make the current fall with temperature, gave 7.9% at tt.

## Cause

The reference currents are ratios of vdd and resistors and do not move with temperature, so the drift is the ring's
own. At a fixed current the ring slows down when hot, most at the slow corner.

## Fix

The diode was taken out, and a quarter of ibias_vco, which rises with temperature, is added to the reference. It is
6% of the reference at tt. In the oscillator bench's six runs (the search's band at its lock voltage, 0 against
110 C) the drift is then 2.4 to 2.6% at tt, 4.2 to 4.4% at ss and 0.7 to 0.8% at ff, all slower when hot. The
slowing keeps its sign, which is the one the search's preset codes assume (29 cold, 35 hot).
