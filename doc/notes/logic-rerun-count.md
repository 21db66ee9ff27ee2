# Rerun limit that standby could reset

## What failed

With a near-rail flag 1 us after every lock and 1 us of standby in the search of each rerun, the logic bench's
case `standby_in_every_rerun` (model, tt) ran 19 calibrations in 60 us and never set cal_fail. The case
`reruns_over_short_wakes`, one rerun and then wakes of 55 us of lock each, never cleared the rerun count, and its
third rerun set cal_fail. Both runs were of the logic before the fix, with the bench's new cases.

## Cause

A rerun clears cal_valid when its search starts, so a wake from standby during a rerun found no valid code and
went through the full calibration, which cleared the rerun count. The count was otherwise cleared only after
65536 cycles of lock in a row, and every standby restarted that count, so a tile that only wakes for short spells
never earned its allowance back.

## Fix

The wake without cal_valid keeps the rerun count. The cycles of lock are counted in all since the last rerun,
kept through standby and wake, and cleared only by a flag, a rerun, or a calibration started by reset or a
register write. Both cases pass, and in `reruns_over_short_wakes` the count cleared over four wakes.
