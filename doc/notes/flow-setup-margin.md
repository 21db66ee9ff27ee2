# Global routing left the modulator's loop short after the ratio rules

## What failed

With the search, preset and trim targets following RATIO and the new rerun count in the RTL, `flow/run.sh` (commit
aad74be, one core) stopped after global routing with a setup slack of -0.0038 ns, so the layout was not routed
and `logic_setup_slack` would have failed. The path was not one that the change touched: it runs from the
control-word crossing (`word_crossing.div_word[83]`) through the modulator's adders into `modulator.step[1]`, on
div_clk at 1.6 ns, and arrived at 1655.15 ps against 1651.36 ps required at the slow corner. On the RTL before the
change global routing had left +0.0039 ns (note on the flow bench's time-out) and +0.0020 ns with signals on M2
to M5 (note on the flow's route time), so the worst path has sat within 4 ps of zero for some time, and the new cells on ref_clk only moved the placement.

## Fix

The stock flow's setup repair now aims 40 ps past zero (`SETUP_SLACK_MARGIN = 40` in `flow/config.mk`, in ps like
the hold margin beside it). No constraint, derate or check changed.

| Run (RTL of aad74be, `flow/run.sh` by hand) | Setup slack after global routing (ns) | Setup, slow / fast (ns) | Hold, slow / fast (ns) | Violations | Area (um2) | CPU min | Wall min |
|---|---|---|---|---|---|---|---|
| margin 0, one core | -0.0038 | not routed | | | | 6.5 | |
| margin 40, one core (commit 00a7794) | +0.0371 | +0.1068 / +0.7314 | +0.0723 / +0.0173 | 0 | 2640.2 | 30.3 | 30 |
| margin 40, signals on M2 to M5 (as commit 0e26ae1) | +0.0405 | +0.1102 / +0.7602 | +0.0702 / +0.0174 | 0 | 2640.2 | 30.7 | 30 |
| margin 40, two cores (commit 5a77fbf) | +0.0371 | +0.1068 / +0.7314 | +0.0723 / +0.0173 | 0 | 2640.2 | 30.6 | 18 |
| the same with cells padded by a site and signals on M2 to M5 (commit 096b0d1 merged on 522fbc0) | +0.0487 | +0.1186 / +0.7624 | +0.0723 / +0.0170 | 0 | 2640.2 | 27.1 | 16 |

The repair added buffers and upsized cells, so the die grew from 2469 to 2640 um2 (extracted layout of the routed
logic, stock flow). Routing on M2 to M5 alone saved no time, but with every cell padded by one site in detailed
placement it took the flow from 30.6 to 27.1 CPU minutes, and that setting is kept (section "Cutting the flow's
CPU time" of the note on the flow's route time). The last run shared the machine with a CI run on two other
cores, so its CPU time may read a little high.

## Threads

signoff gives a command bench one core of its pool and sets `OMP_NUM_THREADS` to 1, and `nproc` follows that
variable, so the flow always ran its detailed router on one thread. In CI the flow starts last, after every
other bench has started, and on two cores it ran alone for its last half hour with the other core idle. The flow
now takes its thread count from the CPU affinity. On two cores the detailed router's first pass took 3 min 52 s
of wall time and 7 min 37 s of CPU time, and the whole flow 18 minutes of wall time against 30, with the same
layout, slack and area to the last digit.
