# Pinned-from-close case pinned the trim instead

## What failed

After the trim moved to the pump's two holds, the logic bench's case `pinned_from_close` (model, tt plan
parameters) failed two checks: "no rerun (the pinned control is inside the window)" and "lock once released".
Every other case passed.

## Reading

The case waits for the rising edge of en_pump and from then on holds vctrl 1% slow. With the sequencer's state,
cal_fail and the two hold counts printed at the check (the same run):

| Signal | Value |
|---|---|
| sequencer state | 16 (FAIL) |
| cal_fail | 1 |
| calibrations | 1 |
| count_up, count_dn | 368, 369 |
| calculator fail | 1 |

en_pump now rises at the start of the trim, for the pump's matching loop, and no longer only when the loop closes.
The case pinned vctrl through both holds, so the two counts came out equal, the difference was -1 and the
calculator failed as it must for an oscillator that does not tune. `lock_from_one_percent` waited for the same
edge and passed, but moved vctrl during the trim rather than at the close.

## Fix

The bench takes the close from the closed-loop pump enable inside the logic (`pump_on` of `pll_logic`), for the
two cases, the close counter and the watch of the detector pulses after each close. The model's system bench does
the same for its `pump_on` events and the gear shift. The logic is unchanged: a bench or deck that treats the rise
of en_pump as the close must look at the sequencer's state or the closed-loop enable instead.
