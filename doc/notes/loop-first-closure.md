# First closed loop on transistors did not lock

This is the first recorded attempt at the `lock_typical` row. It was made in the `loop` bench of a CI run on a
clean clone, at tt, on the schematic, with every block as transistors and the modulator in Icarus.

## What happened

The bench kept band 7 (3.508 to 4.496 GHz over the window), measured a gain of 4.71 GHz/V at the lock voltage of
0.354 V, and preset both filter nodes to code 32 from 0 V in 52.6 ns. The pump was enabled after the divider's
first edge, and the first comparison came 339 ps late, against the 300 ps aimed for. The moduli seen were 10 to
14, so the divider's fault at 16 was not met in this run.

The frequency over 32 reference cycles went from 8475 ppm slow at the start to 189 ppm slow at 232 ns, then on
to 1612 ppm fast at 335 ns and 4825 ppm fast at 437 ns, with cycle slips after 480 ns. The mean of vctrl minus vc1
stayed 5 to 10 mV positive, which is about 2.7 uA of net up current, even while the oscillator ran fast. The run
stopped at 632 ns with "Timestep too small", so no figure of the row was printed.

## What we read from it

The start was 0.85% slow. Rounding the lock voltage of 0.354 V to code 32 (0.350 V) explains 0.5% at the measured
gain, and the rest is a difference between the tuning runs and the loop deck that we have not traced. Between 232
and 437 ns the frequency rose by about 5000 ppm while the mean vctrl rose by only 1.1 mV, which is about 1400 ppm at
the measured gain. The rest comes from the
ripple on vctrl, which is large while the phase error is near a whole reference period, acting on a tuning curve
that is convex and twice as steep as planned. We have not proven this, and the detector's behaviour near a full
period of error with the modulator's dither of two oscillator periods still has to be looked at on its own.

## What comes next

1. Bring the oscillator's gain at lock to about 2.6 GHz/V and straighten its curve.
2. Run the detector and pump with the divider and modulator for phase errors near a whole period.
3. Fix the divider's fault at 16, which this run did not meet only by chance.
4. Make the run robust. A chgtol of 1e-15 C carried the deck through 632 ns, not to the end, and 1e-16 C costs
   about 1.9 times the CPU time.

## Run time

The transistor part at tt ran 632 ns in 34 minutes of wall time on a machine that ran three corners side by side,
so a whole run of 1.13 us would take about 60 minutes. That is over the 30 minutes at which the specification
allows the two-run scheme (a settling run with a behavioural oscillator and divider, and ten reference cycles on
transistors started in lock), and the measured figure is the trigger for it.
