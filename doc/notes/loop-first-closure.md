# First closed loop on transistors did not lock

This is the first recorded attempt at the `lock_typical` row. It was made in the `loop` bench of two CI runs on
clean clones, on the schematic, with every block as transistors and the modulator in Icarus. The two runs differ
only in the bench's minutes. The tt run below is from the first of them, and the second stopped at the same
point. The ss run is from the second, because the first was ended before ss finished.

## What happened

The bench kept band 7 (3.508 to 4.496 GHz over the window), measured a gain of 4.71 GHz/V at the lock voltage of
0.354 V, and preset both filter nodes to code 32 from 0 V in 52.6 ns. The pump was enabled after the divider's
first edge, and the first comparison came 339 ps late, against the 300 ps aimed for. The moduli seen were 10 to
14, so the divider's fault at 16 was not met in this run.

The frequency over 32 reference cycles went from 8475 ppm slow at the start to 189 ppm slow at 232 ns, then on
to 1612 ppm fast at 335 ns and 4825 ppm fast at 437 ns, with cycle slips after 480 ns. The mean of vctrl minus vc1
stayed 5 to 10 mV positive, which is about 2.7 uA of net up current, even while the oscillator ran fast. The run
stopped at 632 ns with "Timestep too small", so no figure of the row was printed.

At ss the bench kept band 4 with a gain of 1.54 GHz/V, preset code 31 in 75.4 ns, and closed the loop with a
first error of 340 ps. That run reached its stop time (1126 ns), saw moduli from 9 to 15, and printed a frequency
error of 6123 ppm over the last 64 reference cycles, with no settling time, so it did not lock either. It drew
1.09 mW from the analog supply over that interval.

## What we read from it

The start was 0.85% slow. Rounding the lock voltage of 0.354 V to code 32 (0.350 V) explains 0.5% at the measured
gain, and the rest is a difference between the tuning runs and the loop deck that we have not traced. Between 232
and 437 ns the frequency rose by about 5000 ppm while the mean vctrl rose by only 1.1 mV, which is about 1400 ppm at
the measured gain. We think the rest comes from the
ripple on vctrl, which is large while the phase error is near a whole reference period, acting on a tuning curve
that is convex and twice as steep as planned. We have not proven this, and the detector's behaviour near a full
period of error with the modulator's dither of two oscillator periods still has to be looked at on its own.

Two shorter runs by hand at tt (decks written by the bench's own deck writer with up and dn saved, 140 ns after
wake, the reference phase not aligned) show that the detector and pump act the right way. Started from code 34 the
oscillator ran 3.2% fast, the down pulses grew to 352 ps a cycle against 95 ps up, and vctrl fell from 0.392 to
0.368 V. Started from code 30 the phase error built up to about 1.7 ns before the loop caught the frequency, and the
up pulses then stayed near 1 to 1.6 ns a cycle for more than 100 ns while the oscillator already ran 0.8 to 1.1%
fast, shrinking by about 33 ps a cycle as the phase came back. That is the pull-in of a loop that has let its phase
error grow near a whole reference period, and the first run shows the same thing.

## What comes next

1. Bring the oscillator's gain at lock to about 2.6 GHz/V and straighten its curve.
2. Run the detector and pump with the divider and modulator for phase errors near a whole period.
3. Fix the divider's fault at 16, which this run did not meet only by chance.
4. Make the run robust. A chgtol of 1e-15 C carried the tt deck through 632 ns, not to the end. On a 30 ns
   piece of the deck 1e-16 C took 1.9 times the time points and 1.6 times the CPU time.

## Run time

The transistor part at ss ran its whole 1126 ns in 3199 s of CPU time (53 minutes), and at tt 632 ns took 34
minutes of wall time. Both are over the 30 minutes at which the specification allows the two-run scheme (a
settling run with a behavioural oscillator and divider, and ten reference cycles on transistors started in lock),
and the measured figure is the trigger for it. The whole CI took 3577 s.
