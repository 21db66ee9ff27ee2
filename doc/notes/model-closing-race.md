# Loop closes into a stale detector state

## What failed

The core model was run with the logic of `rtl/` in `model/bench_system.sv` and the plan's parameters of
`tests/cases/model_plan_tt.txt` and `model_plan_ss.txt`. Every close of the loop slipped a whole reference cycle.
At tt the cold start took 3.96 us and the relock 0.84 us. A part calibrated at 0 C and woken at 110 C went near
the rail, reran its calibration, closed the same way and set cal_fail at 10.15 us. At ss the cold start itself
went near the rail and set cal_fail at 6.46 us.

## Reading

The tt cold start, cycle by cycle after the close (model, plan case):

| Event | Time (ns) | Reading |
|---|---|---|
| en_vco rises on a reference edge | 3284.800 | the up output had been high since the ring stopped |
| first feedback edge | 3287.914 | 86 ps before the reference edge at 3288.000, so it ends the old up pulse (6377 ps) |
| en_pump rises | 3289.600 | |
| next feedback edges | 3291.102, 3294.231, 3297.318 | 3102, 3031, 2918 ps after the reference edge before each |
| up pulses | 3165, 3094, 2981 ps | the pump sources nearly all the time |
| vctrl and vc1 after 20 ns | 0.434 V and 0.366 V | from 0.361 V each at the close |

The oscillator then ran 2.8% fast from 3.30 to 3.33 us and 0.2% slow at 3.5 us, and reached 100 ppm at 3.96 us.
At 110 C after a 0 C calibration the wake preset was code 39 (0.4266 V), and vctrl reached 0.477 V within 10 ns,
which the comparator (vhi 0.481 V, offset 5 mV) flagged as near the rail. At ss the close from code 39 (0.405 V)
put vctrl at 0.466 V within 10 ns.

## Cause

The detector has no enable. While the ring is held, each reference edge leaves up high, and the first feedback
edge after the restart clears it. The ring restarts on a reference edge, so the first feedback edge comes after
the restart delay, eleven more oscillator periods and the retimer, which in the model is 83 ps short of the next
reference edge. That edge then pairs with the stale up, and each later feedback edge pairs with the reference
edge a whole period before it, so the detector reads the loop nearly a period late until the phase slips a cycle.
Whether the first feedback edge lands before or after the reference edge is a race of tens of ps between the
reference period and the restart, and the transistors' restart delay has not been measured yet.

## Fix

The logic must make the first feedback edge land after the reference edge. We checked one way on a copy of
`rtl/pll_logic.sv` in a run folder, with the modulus forced to 13 in the hold and close states, so that the first
divider cycle after the restart is one oscillator period longer. With the same cases it gave:

| Figure | as in rtl/ | first cycle 13 |
|---|---|---|
| Cold start at tt (us) | 3.96 | 3.59 |
| Relock at tt, worse comparator offset (us) | 0.84 | 0.72 |
| Wake at 110 C after a 0 C calibration, tt | cal_fail | relock in 0.37 us, no search |
| Cold start at ss (us) | cal_fail | 3.84 |
| Relock at ss, worse comparator offset (us) | cal_fail | 0.93 |

Holding the detector in reset while en_pump is low would fix it as well, but it needs a port on `pfd` and
`pll_core`. The logic now lengthens one divider cycle to 13 at each close and keeps the pump off until a
falling-edge sample of up and dn is clean (the design note on the restart pairing), and the ss relock and the plain
110 C wake of `tests/test_model.py` pass with it.
