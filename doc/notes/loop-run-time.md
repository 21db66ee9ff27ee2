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

The step cap of the behavioural oscillator is the one large lever. `d_osc` queues each edge at the time its phase
predicts, so the cap bounds only its phase integration and the waveforms of the transistor blocks around it.

## Step cap compared

The settling run at tt (schematic, band 7, DAC code 28) was made by hand five times from the same deck with only
the step cap changed, and each run's per-cycle record (phase error, up and down widths, oscillator edges, modulus,
vctrl and vc1 on each of 374 reference cycles) was compared with the run at a fiftieth of the oscillator period:

| Step cap | Largest phase difference | vctrl, vc1 | `freq_error_ppm` | `settle_ns` | CPU time (s) |
|---|---|---|---|---|---|
| 5.33 ps (Tvco/50) | | | -0.091 | 422.87 | 1179 |
| 10 ps | 0.16 ps | 4 uV, 1 uV | -0.292 | 422.87 | 1000 |
| 20 ps | 0.20 ps | 4 uV, 1 uV | -0.009 | 422.87 | 710 |
| 32 ps | 0.17 ps | 6 uV, 2 uV | -0.050 | 422.87 | 632 |
| 64 ps (Tref/50) | 0.25 ps | 13 uV, 4 uV | +0.157 | 423.14 | 572 |

No run differed in any modulus or oscillator edge count, and `preset_ns` agreed to 1 ps. The settling run
therefore runs at a fiftieth of the reference period, 64 ps. The transistor runs keep a fiftieth of the
oscillator period, because there the ring itself is transistors. The same comparison at ff was started at 5.33
and 64 ps and not finished, so it rests on tt alone.

## In CI

The first CI run with every loop row met (clean clone, 8 cores, one other simulation on the machine) took 2648 s,
over the 30-minute aim. The settling run, then the transistor runs, made the `loop` bench at each corner the
longest job: 1738, 1604 and 1968 s of wall time at tt, ss and ff, and 2441, 2153 and 2845 s of CPU time. CPU time
rises under load (the settling run at ff took 538 s alone and 927 s in CI).

The transistor runs had started from the settling run's last 64 cycles, whose vctrl lay within 10 uV of the lock
voltage of the kept band's table at every corner (0.304423 against 0.304432 V at tt, 0.351615 against 0.351605 V
at ss, 0.328098 against 0.3281 V at ff). They now start at the table's lock voltage, beside the settling run, so
the bench's wall time is the longer of the two instead of their sum. At ff under `signoff sim` that bench took
1203 s of wall time and 2869 s of CPU time, with every row met.

In the next CI run on a clean clone (commit 0e3ead8, 8 cores, one by-hand simulation beside it) the `loop` bench
took 1297, 1229 and 1359 s of wall time at tt, ss and ff, and the whole CI 2305 s. That is still over the
30-minute aim. In that run the `loop` bench took 95 CPU minutes and the `blocks` bench 62 (its six runs), besides
the nine runs of the `oscillator` bench, whose CPU time it does not print, and the logic and its fault. Those two
benches alone fill 8 cores for about 20 minutes, and the loop bench's settling run sets a floor of about 12
minutes of its own at each corner. The tuning grid that the `blocks` bench repeats at every corner (335 to 411 s) is the next lever.


CI has not been run on a machine with two cores. By the CPU times above it would need well over 90 minutes there,
inside the 120 that it may take only if the benches keep both cores busy, and each `loop` run must end within its
75 minutes while sharing them.

## With the noise, matching and standby benches

The `mismatch` and `standby` benches, the spur at every corner and the jitter estimate at ss were added next. To
make room, the `oscillator` and `blocks` benches now share the tuning grids that they both measure (the same
corner, temperature and wire load, keyed by a digest of every input), which saves the grid in five of the six
`blocks` runs, and at a doubled wire load the `blocks` bench stops after the linear model, which is all that its
row there reads. The CI run on a clean clone of commit b2426e0 (empty HOME, 8 cores) then took 2128 s, SIGNOFF
OPEN. The benches printed 2358, 1819 and 2154 s of CPU time for `loop` at tt, ss and ff, 2052 s for the six
`blocks` runs and 1055 s for the six `mismatch` runs, and the nine `oscillator` runs took 4584 s of wall time. That
is about 240 minutes under load, so a machine with two cores would need about 100 to 120 of its 120 minutes. It has
not been tried, and it stays listed in `signoff/pending`.

