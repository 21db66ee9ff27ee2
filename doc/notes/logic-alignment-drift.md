# Wake 13% slow went to cal_fail without a rerun

## What failed

After the alignment of the close was added, the logic bench's case `warmed_standby` (model with the typical
parameters and a drift of -15% from 0 to 110 C, calibrated at 0 C, woken at 110 C with a drift register of 0)
set cal_fail 0.9 us after the wake. It was meant to rerun the search and lock.

## Reading

The wake preset the stored code 28, at which the ring now ran about 13% slow. The sequencer stepped the divider
16 times, as many as it then allowed, and each watch saw a wide pulse, so it went straight to FAIL. vctrl never
left the preset level and no near-rail flag was raised.

## Cause

With the pump off, an oscillator 13% slow drifts about 0.4 ns a reference cycle against the reference, so no
watch of six cycles can come out clean. The alignment treated that as a fault of the divider, while it is the
same condition as a control voltage beyond the window.

## Fix

An alignment that is still wide after its last step is now handled as a near-rail flag: the search and the trim
rerun, and only a second one before lock sets cal_fail. The watch tolerates an open-loop error of about 3%, so a
wake within the plan's 1% closes normally. The steps are limited to 13, one more than the oscillator periods in a
reference period at a ratio of 12. In the logic bench the same case now reruns the search 0.68 us after the wake
and locks 4.65 us after it (model, drift case).
