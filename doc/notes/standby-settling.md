# The standby bench read an unsettled core

## What failed

The `standby` bench started `pll_core` with `uic` from a set state and averaged six reference cycles after ten
(51 ns in all). At ff and 110 C it read 50.87 uW, the oscillator 44.49 uW of it (run by hand on commit 4da49cd,
schematic). Its settling check compared the two halves of the six-cycle window, 10 ns apart, and passed.

## Reading

Runs by hand at every corner and both temperatures (schematic), each a copy of the bench's deck with the reference
held low, steps of up to 1 ns, and the oscillator's amplifier nodes recorded. Power is the supply's mean over the
50 ns before each instant.

| ff, 110 C | 200 ns | 400 ns | 600 ns | 800 ns | 1.0 us | 1.4 us | 2.0 us | 3.8 us |
|---|---|---|---|---|---|---|---|---|
| Power (uW) | 56.35 | 60.83 | 62.54 | 63.20 | 63.46 | 63.60 | 63.63 | 63.63 |
| oc (V) | 0.7326 | 0.7208 | 0.7171 | 0.7157 | 0.7152 | 0.7149 | 0.7149 | 0.7148 |
| xf (mV) | 4.6 | 6.4 | 7.1 | 7.3 | 7.5 | 7.5 | 7.5 | 7.5 |

- At the first point oc and of, the outputs of the oscillator's control and fixed amplifiers, stood at 1.467 V, twice
  vdd, and vcas at 1.23 V.
- In standby the amplifiers' tails are off (ibias_vco is switched off with en), so oc and of float on Coc and Cof, 4 pF
  each, and only leakage moves them. At 110 C they settle about 20 mV below vdd, where the output devices that
  they drive conduct more, and xf rises with them. The power rises with a time constant of 200 to 400 ns: from 28.0
  to 33.2 uW at ss and from 39.1 to 45.5 uW at tt between 200 ns and 3 us.
- At 0 C the power moved by 0.12% or less between 200 ns and 3.8 us at every corner, although oc stayed above vdd.

## Cause

Two faults in the bench.

1. The set state gave no initial voltage to the leaf blocks' own supply nets behind their meters (`vdd_xvco` and
   the like). Under `uic` they started at 0 V, so every capacitor to vdd inside a leaf started with vdd across it and
   put its other node at twice vdd once the supply net came up. That is where oc and of started.
2. Ten cycles do not settle nodes with a time constant of hundreds of nanoseconds, and two half-windows 10 ns apart
   do not see such a drift.

## Fix

Commit fe43b3b.

- The set state gives every metered supply net vdd. oc then starts at 0.7358 V at ff, and the power at ff and 110 C
  reads 61.2 uW at 200 ns and 63.63 uW from 1.8 us.
- A settling run of 3 us from the set state, with the reference held and steps of up to 1 ns, precedes the measured
  run. It fails unless the supply power over its last 100 ns is within 0.2% of the power over the 100 ns that end
  300 ns earlier. A drift with the old run's time constant, from 50.87 to 64.49 uW, passes the old half-window check
  and fails this one (unit tests in `tests/test_standby.py`). Steps of 1 ns and of 100 ps left oc at 0.7152 V at
  1 us at ff and 110 C, and the power is read only in the measured run, at 100 ps.
- The measured run takes every node voltage of the settling run's last point as `.ic`, without `uic`. Its
  operating point then solves only the devices' internal nodes, which `.ic` can't name, and it converged at every
  corner. A measured run from the same `.ic` with `uic` (its deck run by hand for 300 ns at ff and 110 C) started
  those internal nodes at 0 V, and they kicked the floating nodes at the first step: vcas from 0.719 to 0.794 V,
  xf from 7.5 to 221 mV, oc by 0.9 mV. The oscillator then drew 57.4 to 59.2 uW in successive six-cycle windows,
  against 58.52 uW at the end of the settling run. Without `uic` it drew 58.53 uW in every window over 300 ns.
- The bench checks that the oscillator's share in the measured window is within 1% of its share at the end of the
  settling run; the ring is held, so the running reference does not move it.

## What is left

At 0 C, oc and of keep falling slowly after 3 us. Runs by hand with steps of up to 10 ns to 50 us put oc at ff from
0.7297 V at 2.5 us to 0.7177 V at 50 us, and the power rose by 0.23% at ff and 0.17% at tt over that span. Steps
of 10 ns read the power itself about 2% low, so only the change is taken from those runs. The bench does not wait
for that tail.

## Results

`signoff sim signoff/fabric_pll.toml standby` at tt, ss and ff on commit fe43b3b (schematic):

| Corner | 0 C (uW) | 110 C (uW) | Oscillator at 110 C (uW) |
|---|---|---|---|
| tt | 31.52 | 46.30 | 41.83 |
| ss | 23.75 | 33.86 | 30.56 |
| ff | 43.37 | 64.67 | 58.53 |

The 0 C figures are within 0.1 uW of the old bench's (31.6, 23.8 and 43.4 uW); the 110 C figures rose by 27 to 28%.
The row (at most 100 uW, stretch) is met. A run now takes 0.45 to 0.90 CPU minutes in place of about 0.32, so the
six runs of a CI run take 3.4 to 4.4 CPU minutes in place of 2.1.
