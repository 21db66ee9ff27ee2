# Band search counts before the ring runs

## What failed

With the product's register defaults (modulator seeds zero), the model's cold start took 7.31 us at tt, 6.90 us
at ss and 6.81 us at ff, against the specification's 5 us. Each run calibrated twice. The parameters were the
ones that the blocks bench had fitted at each corner in its earlier run by hand (schematic), in which the bias was
ready 591, 817 and 373 ns after enable.

## Reading

The sequencer's state, band and code at ff, from a monitor compiled beside `model/bench_system.sv`:

| Time (ns) | Reading |
|---|---|
| 139 | preset to code 29 for the search, ring enabled |
| 267 to 478 | band 8 counted over 64 reference cycles, but the ring's first edge comes at 409.6 ns, so the count is low and the bit is kept |
| 504 to 1189 | bands 12, 10 and 9 counted with the ring running, band 9 kept |
| 3131 | trim preset clamped to code 20, because band 9 is 10% fast at every code |
| 3285 | near_low flag straight after the close, search and trim rerun |
| 4357 | rerun keeps band 5, lock follows |

At tt the first search kept band 13 for the same reason, and the rerun kept band 7.

## Cause

`control_crossing` reports `delivered` whenever the word equals the held word and no request is pending. With
the seeds at zero, the word that the search needs is the reset word, so the preset and search guard states go on
without a single div_clk edge, and the first count starts 204 ns after enable whether the ring runs or not. With
the bench seeds the seed writes leave a request pending until div_clk runs, which hid the hazard in every earlier
run.

## Fix

A restart toggle on the way from BIAS to PRESET makes the preset wait until the divider has acknowledged, which
it can only do once the ring runs. One line in `rtl/sequencer.sv` (`restart <= !restart;` beside
`band <= 4'd8;` in the BIAS state) was checked on a copy in a run folder, with the same parameter files: the cold
start took 3.83 us at tt, 4.37 us at ss and 4.11 us at ff, with one calibration each.

The bias block has since been changed, and the blocks bench now measures it ready 42, 59 and 26 ns after enable
at tt, ss and ff, inside the 204 ns, so the current figures do not show the hazard. The restart toggle is now in
`rtl/sequencer.sv`, and the case that `tests/test_model.py` kept as an expected failure (a cold start with the
bias ready after 600 ns must keep band 7 with one calibration) passes as an ordinary test.
