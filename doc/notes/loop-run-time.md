# Run time of the loop bench

The plan gave the settling run about 9 CPU minutes and each transistor run about one. Measured at tt, the
settling run took 1328 s and the transistor runs 1091 s together (about 300 s each, and 90 s for the first with
the pump off). The whole bench took 2539 s of CPU time and 2779 s of wall time, by hand on a shared machine.

## Settling run

The settling run holds about 170 transistors (detector, pump, DAC, bias, comparator and the kit-sized inverters
of the stimulus). Its time step is capped at a fiftieth of the oscillator period, 5.33 ps, and the run is 1.33 us
long, so it takes at least 250,000 time points. The first run at tt took 286,970.

A 40 ns piece of the deck before wake, run alone with `rusage all`, took 8122 time points, 18,312 Newton
iterations (2.25 a point) and 43.1 s, of which 37.6 s went into loading the devices. That is about 2 ms an
iteration, or 11 us a transistor, twice the 5 us in the tool notes. The same piece without the behavioural
oscillator and divider took 38.6 s, and with `bypass=1` 40.4 s (the OSDI devices are evaluated anyway). With a
step cap of 10 ps it took 4758 points and 26.1 s. So the step cap alone sets the settling run's cost, at about
4.7 ms a time point.

## Transistor runs

Each transistor run covers 38 ns of the whole core. The ring's edges hold the step near 1.7 ps (16,047 points
in a run with no step), and a point costs about 19 ms, so a run takes about 300 s. The whole transistor loop from
the preset runs at about 11 s of CPU time a nanosecond, so its 1.33 us take about four CPU hours.

## What it means for the bench

At tt the bench comes to 42 CPU minutes: about 2 for the band search and tuning curve, 1.5 for the delay fit,
22 for the settling run and 18 for the transistor runs. That is over the 40 minutes that its entry may ask for,
before the model's comparison adds anything.

The step cap of the behavioural oscillator is the one large lever. `d_osc` integrates its phase as the frequency
at the end of each step times the step, so by that estimate its edges would move by about half the step times the
change of frequency across a ripple of vctrl, some 20 fs at a 10 ps step in lock. That is an estimate only. We
have not run the comparison on this deck, and the cap stays at a fiftieth of the period.
