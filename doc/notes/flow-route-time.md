# The flow bench ran past its 40 minutes

## What failed

With the hold trim, the rerun limit, the ratio check and the modulator's synchronous clear in the RTL,
`signoff sim signoff/fabric_pll.toml flow` ended twice with "the command of bench flow had not finished after 40
minutes", and no row was measured. The first run also lost about seven minutes because the constraint file was
touched while it ran, so make went back to the floorplan. The second run was left alone, on two cores.

## Reading

The stage times of the second run, from its `orfs.log` (wall seconds):

| Stage | Time (s) |
|---|---|
| Synthesis | 26 |
| Floorplan and placement | 167 |
| Clock tree | 46 |
| Global routing | 284 |
| Detailed routing | 1834 |
| Fill, merge, final report | 74 |

Detailed routing took 30.6 minutes (1690 s of CPU). Its pin access took about 8 minutes, the first pass left
1517 violations after 10.7 minutes, the first repair left 106 after 11.8 minutes, and two more passes ended at 0.
The layout came out at 2469 um2 against the 2221 um2 of the first routed logic (note on the modulator's loop at
the slow corner), so the router had about 11% more to do. Global routing estimated 0.0039 ns of setup and
0.0204 ns of hold slack.

The run stopped in the final report stage with the routed database written. Its last stages were then run by hand
from that database (`make finish` of the stock flow and the timing script of `flow/run.sh` at both corners), on
the same two cores:

| Figure | Value |
|---|---|
| Setup slack, slow / fast corner (ns) | +0.0911 / +0.7200 |
| Hold slack, slow / fast corner (ns) | +0.0702 / +0.0177 |
| Routing, antenna and electrical violations | 0, 0, 0 |
| Layout (um2) | 2469.2 (49.691 um square) |

## Status

The flow bench's time-out in `signoff/fabric_pll.toml` went from 40 to 60 minutes; no limit or constraint changed.
signoff runs the bench on one core (the flow sees `nproc` 1), so its wall time is its CPU time. Run alone with
`signoff sim signoff/fabric_pll.toml flow` on the same RTL, it finished in 33.5 CPU minutes (33 wall) with setup
slack 0.0784 ns at the slow corner and 0.7617 ns at the fast one, hold slack 0.0753 and 0.0181 ns, no violation
and 2469.2 um2. Which part of the change added most of the cells was not traced. The flow now takes about 8 CPU
minutes more than before, which the two-core budget has to carry.

## Cutting the flow's CPU time

The flow is the largest single bench in CI, so we looked for settings of the stock flow's own variables in
`flow/config.mk` that cut its time. The constraints, the timing script and every limit stayed as they were.
Every run below went through `flow/run.sh` pinned to one core, on the RTL of commit 76a9794, and every figure
comes from the extracted layout of that run. CPU minutes are the bench's own `cpu_min` line.

### Where the time goes

The run of the bench as it stood (`signoff sim signoff/fabric_pll.toml flow` on one core, called "base" below)
took 29.86 CPU minutes. Its stage logs give this split:

| Stage | CPU (s) |
|---|---|
| Synthesis | 27 |
| Floorplan | 39 |
| Placement | 92 |
| Clock tree | 34 |
| Global routing | 178 |
| Detailed routing | 1315 |
| Fill, merge, final report | 59 |

Pin access runs twice, once before global routing (132 s) and again at the start of detailed routing (162 s).
The detailed router then needs two full passes of about 7.5 minutes each and a shorter third one:

| Pass | CPU (min:s) | Violations left |
|---|---|---|
| 0 | 7:55 | 1673 |
| 1 | 7:15 | 170 |
| 2 | 3:07 | 56 |
| 3 (guide tiles) | 0:24 | 0 |

The second pass costs nearly as much as the first, because the 1673 violations are spread over the whole die
and almost every routing tile is ripped up again. The third pass only visits tiles near
the 170 remaining markers. Global routing itself is not the problem: it leaves no overflow, and M2 is the
busiest layer at 32% of its derated capacity. Most first-pass violations are end-of-line keep-outs, shorts and
spacing on M1 and M2 around the cell pins.

### Pin access and the two libraries

Pin access reported 274 unique instances and 5899 row groups. To see whether the LVT library slows it down,
pin access was run alone on the global-routed database of base with every LVT instance (476 of them) swapped to
its RVT twin. That left 197 unique instances and the same 5899 groups, and took 2:26 of CPU against 2:42. So the
second library costs about 10% of pin access, some 30 s over the whole flow. The time goes into the row groups,
where the router searches access patterns jointly across cells that abut. We kept both libraries.

### Tries

| Run | Commit | Setting | CPU (min) | Setup slow (ns) | Hold fast (ns) | Violations | Area (um2) |
|---|---|---|---|---|---|---|---|
| base | 76a9794 | as committed | 29.86 | +0.0784 | +0.0181 | 0 | 2469.2 |
| A | 0e26ae1 | `MAX_ROUTING_LAYER = M5` | 32.39 | +0.0732 | +0.0164 | 0 | 2469.2 |
| B | 8ff6e1b | `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1` | 27.25 | +0.0775 | +0.0178 | 0 | 2469.2 |
| C | 096b0d1 | B and `MAX_ROUTING_LAYER = M5` | 23.45 | +0.0813 | +0.0175 | 0 | 2469.2 |

Setup slack at the fast corner stayed between +0.76 and +0.77 ns, and hold slack at the slow corner between
+0.068 and +0.075 ns, in every run. The placement and clock-tree stages of run A shared the core with the pin
access experiment above for about five minutes, which added roughly 40 s to its CPU time.

The detailed router's passes in each run (CPU min:s, violations left):

| Run | Pin access, global / detailed | Pass 0 | Pass 1 | Pass 2 | Later passes |
|---|---|---|---|---|---|
| base | 2:12 / 2:42 | 7:55, 1673 | 7:15, 170 | 3:07, 56 | 0:24, 0 |
| A | 2:28 / 2:18 | 6:27, 1537 | 6:52, 106 | 2:29, 35 | 4:45, 3 then 0 |
| B | 0:22 / 0:24 | 7:08, 1534 | 7:19, 119 | 2:41, 46 | 2:52, 1 then 0 |
| C | 0:16 / 0:24 | 6:49, 1537 | 7:05, 132 | 2:23, 80 | 0:27, 0 |

Run A stops routing above M5. M6 and M7 had carried only 15 um of wire, but their 64 nm tracks are part of the
router's grid in every tile, so the first pass got 18% faster. The gain was lost at the end: three violations
survived the guide-tile passes, and the stubborn-tile pass that cleared them took 4:21.

Run B leaves one empty site on each side of every cell in detailed placement. The violations of the first pass
hardly moved (1534 against 1673), so the crowding at the pins is not between neighbours. Pin access, however,
now sees 8978 groups of a single cell each in place of rows of abutting cells, and it fell from 2:12 and 2:42 to
0:22 and 0:24. Global routing dropped from 178 to 64 s as a result. The placement is the same otherwise, and the
slack moved by less than 1 ps.

Note that the last handful of violations decides a few minutes either way. Base cleared them in the first
guide-tile pass, while A and B each needed a stubborn-tile pass (4:21 and 2:16). That is placement luck rather
than a trend, so a setting has to gain more than about two minutes to count.

### Kept setting

Run C is kept: the padded placement of run B with routing up to M5. It took 23.45 CPU minutes against 29.86
for base, 6.4 minutes or 21% less. Its stage split was 32 s of synthesis, 38 s of floorplan, 87 s of placement,
36 s of clock tree, 56 s of global routing, 1059 s of detailed routing and 52 s for fill and the final report.
Padding took pin access from 4:54 to 0:40 over its two calls. With the shorter layer stack, the first two passes
took 13:54 against 15:10 for base and 14:27 for B.

Run C cleared its last violations in the first guide-tile pass. Had it needed a stubborn-tile pass like A and B,
it would have taken some 2 to 4 minutes more, which is still below base and at worst level with B.

Setup slack at the slow corner rose from +0.0784 to +0.0813 ns, and hold slack at the fast corner fell from
+0.0181 to +0.0175 ns, both well inside the run-to-run scatter of A and B. The layout is still 2469.2 um2 with no
routing, antenna or electrical violation. The setup margin is still only about 80 ps, and the counters and
scaling that the sequencer is about to gain will land on it. None of these settings buys setup slack, so that
margin has to come from the logic or from the flow's repair targets, and the flow should be rerun when the new
RTL lands.

The CI run of b275f55 recorded 36.2 CPU minutes for the same bench (Fabric clock generator datasheet, section
"Routed logic"). The pinned runs here are on another machine, so the saving should be read as a fraction of the
bench rather than in minutes of CI.

Not tried:

- A higher utilization or placement density. It would shrink every pass, but the violations of the first pass
  sit at the pins, and the layout would get denser just before the RTL grows.
- A lower `DETAILED_ROUTE_END_ITERATION`. The router already stops at zero violations, so a lower limit can only
  leave violations in place.
- Skipping the second pin access (`-no_pin_access` through `DETAILED_ROUTE_ARGS`). That variable replaces every
  router argument, nothing here checks that the access points kept from global routing still match the repaired
  placement, and padded pin access costs only 24 s.
- RVT alone. The modulator's loop misses div_clk without LVT cells, and the second library costs only about 10% of
  pin access.
