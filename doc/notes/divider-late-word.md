# Late words after a ratio of 6

## What failed

In the divider deck at 4.4 GHz, with every new word on the pins 1.0 ns after the rising edge of div_clk, ten changes
out of 6 miscounted, the same ten at tt and at ss: 8 to 13 and 16 after 6 in the sequence over 6 to 16, and 16, 24
and 31 after 6 in the changes between 6, 7 and the four-cell chain. For example 8 after 6 counted 14, 16 after 6
counted 22 and 31 after 6 counted 23. The other 141 cycles of that run counted right, among them every change among
8 to 16 and every change out of 7.

## Waveform reading

Each wrong count is the new extension bits with old swallow bits. A count of 14 for a word of 8 after a 6 is the new
p3 with the old p2 and p1 (6 has p2 and p1 set, 8 has p3 set), and 23 for 31 after 6 is the new p4 with the old p3.
Changes out of 6 into 14 and 15 counted right only because those words share p2 and p1 with 6.

## Cause

The chain reads a word at the end of the cycle that runs before the word's own cycle. The first static cell's
swallow latch is open while fin1 is low and divided is high, and the extension latch while fin2 and divided are
high. Both windows fall in the last oscillator period of the cycle, and the swallow latch closes on the rising
edge of fin1, a little before the extension latch. A cycle of 6 at 4.4 GHz lasts 1.36 ns. The word reaches the
pins about 1.04 ns after the edge (the deck's bridge and inverter add about 40 ps), which is inside those windows,
so one latch saw the new bits and the other the old.

## Fix

None in the divider. A word must settle about one and a half oscillator periods before the end of the running
cycle. The modulator gives 8 to 16, whose shortest cycle at 4.4 GHz lasts 1.82 ns, and the logic sets 6 or 7 only
as static ratios. The 4.4 GHz run of the deck therefore plays the modulator's range, while changes to and from 6
and 7 run at 3.2 GHz with the word 0.1 and 1.0 ns after the edge and at 10 GHz with 0.1 ns.
