# Relock with the worst stored code

## What failed

The relock now wakes on the worst code that standby can store. The comparator's offset is set to its 3-sigma
budget of 20 mV either way, the six-step search keeps the largest tap below vctrl plus that offset, so it
truncates by up to one code, and standby is entered either in lock at 12.0 or at the bottom of the spread
triangle. With the parameters that the blocks bench fitted (schematic, model; tt under signoff, ss and ff by
hand), the worst of the four wakes took 0.721 us at tt, 0.990 us at ss and 1.207 us at ff. The ff figure misses
the specification's 1 us, and ss is left with 1% margin against the 10% at which the plan calls for its gear
shift.

## Reading

| Corner | Case | Stored code against the lock voltage | Start | Pump on after wake | Relock |
|---|---|---|---|---|---|
| tt | -20 mV, spread bottom | code 25 against 0.3056 V | -2.47% | 0.163 us | 0.721 us |
| ss | -20 mV, spread bottom | code 31 against 0.3525 V | -2.20% | 0.163 us | 0.990 us |
| ff | +20 mV, in lock | code 30 against 0.3297 V | +1.10% | 0.534 us | 1.207 us |

At ss the loop simply takes 0.83 us to pull in 2.20%. At ff the wake that starts 1.1% fast spends 0.37 us more
before the pump turns on. Read cycle by cycle, the first feedback edge after the restart comes about 200 ps before
its reference edge, and the stale up pulse that the held ring left pairs the feedback edges one period late, so up
is high at every falling-edge watch. Each retry lengthens one divider cycle by a period (262 ps), but the fast ring
moves the feedback edge 35 ps earlier every cycle, about 450 ps between retries, so the retries never catch up.
The pump turned on at the first clean watch, 0.534 us after the wake. The ring then ran up to +19,800 ppm, as
up pulses would drive it, before the loop pulled in, and it held 100 ppm from 1.21 us.
The same alignment closed at once from +0.89% at tt and +0.73% at ss, so the limit lies near 1% fast.

## Cause

The stored-code error reaches 20 mV plus a code (about 31 mV) downwards and 20 mV upwards, which is 1.5% to 3%
of frequency at the measured gain, against the 1% that the plan's relock budget assumes. Upwards, past about 1%,
the close's alignment can't keep up with the ring.

## Fallback and calibration

The worst relock in us for each offset and gear, from the same parameter files, with `relock_cases` and its
`gear` argument run by hand. The gear shift raises the trim by seven steps (1.95 times the pump current) for the
first 300 ns after the pump turns on, with or without R1 halved.

| Offset of the comparator | Gear shift | tt | ss | ff |
|---|---|---|---|---|
| 20 mV | none | 0.721 | 0.990 | 1.207 |
| 20 mV | pump only | 0.877 | 1.061 | 1.080 |
| 20 mV | pump and R1 halved | 0.792 | 0.837 | 1.144 |
| 10 mV | none | 0.695 | 0.915 | 0.737 |
| 10 mV | pump only | 0.827 | 0.986 | 0.463 |
| 10 mV | pump and R1 halved | 0.751 | 0.751 | 0.800 |
| 0 | none | 0.637 | 0.777 | 0.653 |

The pump part alone, which the logic could make with its trim, does not help: it slows the relock at tt and ss
and leaves ff over 1 us, because at ff the time goes to the alignment before the pump is on. R1 halved as well
brings ss to 0.837 us, but needs a switch across half of R1 in `loop_filter` (a new port there and on `pll_core`,
and a logic output held for 300 ns, about 94 reference cycles, after the pump turns on), and it still leaves ff
at 1.144 us.

The comparator offset calibration of case S5 (design review, second reading) is therefore needed. Within 10 mV, the relock
meets 1 us at every corner (0.915 us at ss without a gear shift, 8.5% margin), and with the gear shift of pump
and R1 it keeps 10% margin everywhere (0.800 us at ff). A close that copes with a fast ring, for example with the
detector held in reset while en_pump is low (a port on `pfd` and `pll_core`), is another way round the ff case and
was not run here. `relock_us` stays at the 20 mV budget until the calibration exists.

## Outcome

The calibration is now in the logic: each calibration reads the comparator's offset against the held preset code,
and standby stores its search result less that offset (document on the logic, "Comparator offset"). `relock_us`
wakes on the worst codes that remain, with the offset at its 20 mV budget and placed within it so that the stored
code lands on the far side of vctrl, standby at the bottom of the spread included. In the `blocks` bench under
`signoff sim` (schematic, model) it read 0.637 us at tt, 0.777 us at ss and 0.653 us at ff, with no gear shift.
