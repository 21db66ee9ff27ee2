# Settling at the fast corner

## What failed

The blocks bench run by hand at ff gave a cold start of 6.17 us and a relock of 2.87 us from the model, against
3.94 and 0.72 us at tt, although lock was asserted 4.32 us after enable at ff.

## Reading

The cold start's oscillator edges at ff, after lock, with the bench seeds in the modulator, read over 32 reference
cycles before each edge:

| Frequency over 32 cycles | ff, largest | ff, rms | tt, largest |
|---|---|---|---|
| first to last edge | 104.6 ppm | 31.7 ppm | 66.7 ppm |
| least-squares line through every edge | 20.5 ppm | 6.7 ppm | 16.6 ppm |

The first-to-last average crossed 100 ppm for the last time at 6.21 us. The least-squares window on the same
record is within 100 ppm from 3.75 us. The relock record of that run reads the same way: 2.87 us after the wake
from the first-to-last average, 0.54 us from the least-squares window.

## Cause

The bench seeds keep the modulator stepping at 12.0, and the loop passes the wander of the feedback edges on to
the ring as a small frequency ripple. At ff the loop has the widest bandwidth (4.8 MHz) and the least phase margin
(58.6 deg), so the most ripple, and a first-to-last average takes two edges at full weight. The figure measured
the bench seeds and the average, not the settling. The product resets its seeds to zero, which keeps the
modulator silent at exactly 12.0.

## Fix

The cold start and both relocks now run with the register defaults, and within 100 ppm is read from a
least-squares line through the edges of the 32 reference cycles before each edge (`fitted_settle_time` of
`pllbench/measure.py`, the rule of the loop bench). The spread keeps the bench seeds, because its fraction moves
the modulator anyway. With that, the blocks bench at ff (schematic, model, run by hand) gives a cold start of
3.64 us.

Its relock is now 1.207 us, and that figure is the worst stored code of the design note on the relock with the
worst stored code, not a measurement artefact. Read cycle by cycle from the wake, in the 32-cycle least-squares
window:

| After wake (us) | Frequency | Reading |
|---|---|---|
| 0.117 | | ring restarts on the stored code 30, 1.10% fast |
| 0.30 to 0.534 | +10,997 ppm | the close retries its alignment with the pump off |
| 0.534 | | pump on |
| 0.61 | +19,789 ppm | driven further up first |
| 0.72 | 0 | |
| 0.80 | -3,399 ppm | undershoot |
| 1.12 | +164 ppm | overshoot |
| 1.207 | | within 100 ppm from here on |

Nothing in that record points at the model or the measure. The alignment and the first push upwards come from the
logic's close with a ring that runs more than about 1% fast.
