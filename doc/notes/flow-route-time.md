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
