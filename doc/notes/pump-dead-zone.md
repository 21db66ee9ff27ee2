# Dead zone hidden by the modulator's wander

## What failed

The model's `dead_zone` came from the detector and pump characteristic of the `blocks` bench, read at its points
near zero (-100, -20, 0, +20 and +100 ps nominal, two cycles each) as the width of the run of segments through
the zero crossing whose slope is under half the gain. It read 0 at every corner, and it would have read 0 for any
dead zone narrower than about 200 ps, so the parameter was not a measurement.

## Cause

The characteristic's schedule puts the divider's wander on every feedback edge and centres it on each point's own
cycles, so that a point's mean phase error is its nominal one. With the bench seeds the two comparisons of the
-20 ps point sit at +113 and -153 ps, those of the 0 ps point at +133 and -133 ps, and those of the +20 ps point at
-113 and +153 ps. A hard dead zone of width W moves each branch of the characteristic by W/2 towards zero, so a
comparison beyond the dead zone loses the charge of W/2 on either side. When a point's comparisons lie on both
sides of zero and outside the dead zone, the two losses cancel in its mean. The -20, 0 and +20 ps points therefore
stay on a straight line through zero for any W under 226 ps, and the ±100 ps points never bend that line to less
than half its slope, so the rule found no flat segment. The pump bench's own schedule of four cycles a point mixes
comparisons from both sides of zero in the same way at every point within 0.2 ns.

## Fix

The `blocks` bench now reads the dead zone from a run of its own. It uses the characteristic deck unchanged (trim
8, vc1 held at the window centre, the same inverters, edges and loads) with the divider's modulus held, so every
feedback edge sits a fixed offset from its reference edge. The run settles for four cycles at the first offset,
then steps through offsets of -80, -40, -20, -10, -5, 0, 5, 10, 20, 40 and 80 ps, with one cycle of transition and
three cycles read at each. The charge of each cycle is taken between the quiet instants around its pulses. The
three cycles of an offset must agree within the charge of 1 ps at the characteristic's gain, and the measured
phase error must lie within 1 ps of the offset, or the bench fails.

The dead zone is the run of segments at the zero crossing whose slope is under half the characteristic's gain,
as before, but its edges are now placed where a line of that gain through the first point beyond the run on each
side reaches zero. A hard dead zone then reads its own width, and a soft one reads the phase that its branches
lose, which is what the model's switches reproduce. The rule reads 0 for a dead zone that leaves no segment that
flat, which means one of 5 ps or less (the spacing at zero), and it fails when the dead zone reaches the ±80 ps
points, which happens once an edge lies beyond ±60 ps.

The model's switches pass a pulse only once it has lasted `dead_zone`, and every pulse lasts the reset overlap,
so a measured width W above 0 is written as `dead_zone` = overlap + W/2 and no offset from mismatch during the
overlap is taken out of `detector_offset`. A width of 0 is written as 0, as before.

## Result

`signoff sim signoff/fabric_pll.toml blocks --corner tt` (schematic) prints `dead_zone_ps = 0`. The charge a
cycle rises through zero just below -5 ps, where the detector's offset puts it, with the slope of the
characteristic or a little more at every segment:

| Offset (ps) | -80 | -40 | -20 | -10 | -5 | 0 | 5 | 10 | 20 | 40 | 80 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge a cycle (fC) | -1.934 | -0.915 | -0.401 | -0.136 | 0.006 | 0.148 | 0.283 | 0.409 | 0.660 | 1.167 | 2.191 |

The slope between -10 and +5 ps is 27 to 29 uA of effective current against the characteristic's 25.5 uA, so the
27 ps reset overlap leaves no dead zone at tt. The same bench at ss also prints `dead_zone_ps = 0`. Its charges
settle most slowly there, and the three cycles at -40 ps spread by 0.007 fC against the 0.022 fC that 1 ps at the
gain allows. Every other figure of both runs is unchanged.

| Corner | Dead-zone run (CPU s) | Same with the wire loads doubled (CPU s) | Whole `signoff sim`, before (user s) | After (user s) |
|---|---|---|---|---|
| tt | 31.5 | 46.1 | 502 | 538 |
| ss | 31.9 | 38.4 | 579 | 639 |
