# Calibration at the ends of the accepted ratios

## What failed

With RATIO written to 10.24 before enable, the logic bench's case `ratio_low_to_high` (model with the plan's tt
parameters) did not lock within 8 us of enable, and 5 us after enable the ring ran 21% above 3.2 GHz (211493 ppm
over 64 divider cycles). After 14.08 was written the part did not lock within 10 us and had run three
calibrations, each ending in band 7 with hold counts of 398 and 349, the counts of 3.75 GHz. This was the logic
before the fix, run with the bench's new cases.

## Cause

The search compared its counts with 64 and the calculator aimed the sum of the hold counts at 768, the values for
a ratio of 12. A ratio at either end therefore calibrated the ring for 3.75 GHz, and the closed loop could not
reach 3.2 or 4.4 GHz within the band. The trim also aimed at 46 counts whatever the ratio, so a perfect trim held
Icp Rs Kvco and the loop gain went as 12 / N.

## Fix

The search's target is 64 x RATIO / 12 counts, compared exactly against the RATIO word. The calculator aims the
sum at 64 x RATIO and the difference at TRIM_TARGET x RATIO / 12, with RATIO taken to 1/256. At 12.0 every
result is the same as before (the cases at 12 gave the same bands, counts, trims and codes). The case now locks at
both ends at tt, ss and ff, from cold and after a write in lock.
