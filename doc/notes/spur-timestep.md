# Spur deck stopped with a time step too small

## What failed

The spur deck (detector, pump, filter, bias, DAC, comparator and the oscillator's control input, started in lock
from an operating point with vctrl and vc1 held at the lock voltage) stopped with "Timestep too small" before the
first reference edge at 1 ns. At tt, with the pump's dump node also given an initial value and a 20 ps step cap,
it stopped at 0.10 ns. At ss, without that initial value and with a 50 ps cap, it stopped at 0.40 ns. Both named
the bias block's en_b, a node that does not move.

## Waveform reading

Nothing switches before 1 ns, and the operating point matched the bias block's own operating point node by node
(ss). The stop comes while the step grows from the operating point, as in the other decks of this kit.

## Cause

The same numerical stop that the note on transient runs stopped with a time step too small describes. Where it
strikes moves with any change to the deck.

## Fix

The dump node is left to the operating point, and the step cap is 20 ps. A run that stops with a time step too
small is made again once at 10 ps, and a stop there fails the estimate. At ff both runs stop at 20 ps and run
at 10 ps. The trial at 20 ps stopped at 0.13 ns, again naming en_b, after 9.7 s of CPU time, most of it the
operating point, so the second try costs ff about 20 s. The ss trial deck ran to its end at 20 and
at 10 ps (28.6 and 33.6 s of CPU time). At tt a run at 20 ps with ten settling cycles and eight measured read a
fundamental of 62.30 uV against 62.35 uV at 50 ps with four and four, and a 20 ps run from the characteristic's
offset read 82.05 uV against 82.06 uV at 50 ps, so the cap does not move the figure.
