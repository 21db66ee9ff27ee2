# Band steps of a capacitor-only bank

## What failed

The first cut of the oscillator switched only MOS capacitors (four binary-weighted NMOS gates on the ring
nodes). At tt it gave 3.8 GHz in band 7 at 0.35 V, but the 16 bands spanned only 2.0 : 1 including the fine
range, and the fine range was over 40%, so the oscillator gain near 3.75 GHz was about 5.7 GHz/V.

## Cause

The frequency goes roughly as I/C. With a linear capacitor bank the relative step is about dC/C, which is
largest where the total load is smallest. Holding the top step to 6.6% limits a capacitor-only bank to about
2 : 1. The vctrl device also set the whole tail current in parallel with a small bias device, so the gain was
high and uneven.

## Fix

Each band bit now also switches a binary leg of the bias mirror, so a higher code adds tail current while it
takes load off the ring. Current rising and load falling give steps that are nearly even over the code. The
control current is sunk from the ibias receiver itself, so it is scaled by the same mirrors as the bias and the
fine range is close to one fraction of the tail current in every band.

The bit weights are not exactly binary in effect, because each capacitor sits on one ring node and the MOS
capacitance depends on the node swing. The bit 3 leg was raised from 8 to 10 fins, the bit 3 capacitor
from 24 to 27 fins and bit 1 lowered to 5 fins to make the MSB step even. With these weights the oscillator
testbench (`benches/blocks/vco.sp`, tt, schematic) gives a span of 2.96 : 1 and a least overlap of 13.5%. The
largest step is still 7.9% (band 14 to 15), because bit 0 acts more strongly and bit 1 more weakly in the top
bands than in the bottom ones.

This was the first cut's bank and its three-point deck. The bank that replaced it, and the oscillator bench that
replaced the deck, are in the design note on the linear control path.
