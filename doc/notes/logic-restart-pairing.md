# First close at ss ran into the rail

## What failed

The logic bench's case `cold_start_hot` (model with the plan's ss parameters, temperature register 110) searched
band 7, trimmed to code 39 and closed the loop. Within 16 ns vctrl rose from 0.405 to 0.48 V, the comparator
flagged it above vhi, the search reran, closed the same way and set cal_fail at 6.5 us.

## Reading

With up, dn and div_clk printed around the close (model, ss plan parameters, first version of the logic):

| Event | Time (ns) |
|---|---|
| en_vco falls, ring held | 3295.4 |
| reference edges while held, up left high | 3298.6, 3301.8 |
| en_vco rises on a reference edge, ring restarts | 3301.8 |
| first feedback edge, which clears the old up | 3304.924 |
| next reference edge, which sets up again | 3305.000 |
| pump on | 3306.6 |
| following feedback edges, each clearing an up pulse of about 3.1 ns | 3308.124, 3311.267, 3314.363 |

## Cause

The detector has no enable, so while the ring is held each reference edge leaves up high. The restarted divider
gave its first edge 76 ps before the next reference edge. That edge cleared the stale up, and from then on each
feedback edge was paired with the reference edge a whole period before it, so the pump sourced nearly all the
time. Whether the first edge lands before or after the reference edge is a race of tens of ps between the
reference period and the ring's restart delay, which the transistors have not measured yet. The note "Loop closes
into a stale detector state" reads the same race from the model's side.

## Fix

The logic now aligns the divider with the pump still off. Each close sends a new restart toggle with the control
word, and the cycle in which the divider side sees it runs at 13, one oscillator period longer, which puts the
feedback edge behind its reference edge. The sequencer then watches the falling-edge samples of up and dn for six
cycles, and while it sees a wide pulse it sends another toggle, up to 13 in all. The pump turns on only after a
clean watch. In the logic bench every close of every case that can lock now shows a widest detector pulse of 203
to 1472 ps over its first 16 cycles, against 3.1 ns before, and the case `close_fast` (ss, restarted 0.4% fast)
fails without the long cycle and passes with it.
