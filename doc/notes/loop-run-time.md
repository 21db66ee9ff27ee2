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


## What sets the step

We traced the transistor runs and the settling run at tt by hand on the circuits of commit f99896c (schematic,
band 5, DAC code 27, lock voltage 0.2914 V). The decks were written by the bench's own functions, the transistor
deck after the bench's probe run, and `rusage all` was added after `run`. Time points and Newton iterations repeat
exactly from run to run. CPU time does not: the same deck took 82 s in one run and 107 s in another on the shared
machine, so the iterations are the measure to compare.

### Transistor runs

The unstepped run in full (38 ns) took 16,289 accepted and 6763 rejected time points and 80,765 Newton iterations
in 333 s of CPU time, exactly the figures in the tool notes. Each setting below was then tried alone on the first
12 ns of the same deck, which hold the wake, the pump's turn-on and two compared cycles.

| Setting | Time points | Accepted | Rejected | Newton iterations | CPU time (s) |
|---|---|---|---|---|---|
| As the bench writes it (step cap and tstep 5.33 ps) | 6941 | 4976 | 1965 | 24,058 | 82, 107 |
| `.option trtol=7` | 6941 | 4976 | 1965 | 24,058 | 101 |
| trtol 7 with `set xtrtol=7` | 2873 | 2604 | 269 | 11,352 | 41 |
| tstep 0.5 ps | 6952 | 4986 | 1966 | 24,099 | 87 |
| Step cap 10.67 ps | 7061 | 4897 | 2164 | 24,720 | 77 |
| Step cap 4 ps | 6786 | 5138 | 1648 | 23,116 | 95 |
| Step cap 3.2 ps | 6874 | 5513 | 1361 | 23,258 | 85 |
| Step cap 2.67 ps | 7187 | 6006 | 1181 | 23,948 | 102 |
| KLU in place of Sparse 1.3 | 6941 | 4976 | 1965 | 24,058 | 84 |

The truncation error sets the step. With any XSPICE device in the deck, ngspice lowers trtol to 1 by itself and
prints "Reducing trtol to 1 for xspice 'A' devices", unless the control variable `xtrtol` is set. A run with
trtol 1 and a run with the default are therefore the same run. With trtol really at 7, the piece took half the
accepted points, a seventh of the rejections and 53 % fewer iterations. That is not an option for the bench. The
first 250 ns of the settling deck at trtol 7 stopped at 14.43 ns with a time step too small at node ref, so trtol 1
stays and the cost of the transistor runs stays with it.

After the wake the full run takes about 435 accepted points a nanosecond, 116 a ring period, at the same rate
from the pump's turn-on to the end. Within a ring period they crowd before the edges of clk_out. A quarter of
them fall in the tenth of the period before a rising edge and a sixth in the tenth before a falling edge. Only 793
of the accepted steps (5 %) reach the cap. With trtol at 7 the rejections fall from 1965 to 269, so they too come
from the truncation error, where the step has grown too fast after an edge. Newton failures and breakpoints leave
a different mark, a step cut to an eighth or a tenth of the one before, and only 43 accepted steps in the whole
run follow such a cut. Of those, 37 sit exactly on a
breakpoint of a source (the corners of the reference pulses and of the enable, pump and reset ramps) and 6 at the
start of a ramp of the output bridge on the program pins. Each costs three or four points to grow back, about 150
points of the 16,289. The events of the input bridge and of d_cosim leave no mark, and neither does the tstep
argument.

The run spends 1643 points (10 %) before its first comparison, 353 of them before the wake at the cap. The probe
run took 3255 points and 46 s. Stopping it just after the divider's second edge would save about 1000 points a
corner, but it would move `core_ring_offset_ppm` from +1394 to +2316 ppm at tt, because the fit would then rest on
the first cycles after the wake. The probe stays at two reference periods.

The operating points that the bench repeats (the bias block for each oscillator state, the ring at the first
guess and at the lock voltage) take 1 to 2 s each and were left alone.

### Delay run

The divider delay deck (9 ns of oscillator_core and the transistor divider, step capped at 2 ps) took 5357
accepted and 806 rejected points, 19,514 iterations and 76 s. Here two thirds of the steps sit at the cap, but
the cap also moves the ring frequency that goes into the tuning table:

| Step cap | Iterations | Ring frequency (MHz) | Divider delay (ps) | Bridge delay (ps) | Reference inverter (ps) |
|---|---|---|---|---|---|
| 2 ps | 19,514 | 3754.169 | 265.510 | 16.357 | 6.362 |
| 4 ps | 17,492 | 3753.870 | 265.524 | 16.323 | 6.342 |
| 5.33 ps | 18,057 | 3754.063 | 265.525 | 16.335 | 6.346 |

A shift of 28 to 80 ppm in the table point at the first guess is too much for a saving of 7 to 10 % in one
short run, so the delay run keeps its 2 ps cap.

### Settling run

The first 250 ns of the settling deck (wake at 120 ns, close at 126.3 ns) were run at three caps:

| Step cap | Time points | Accepted | Rejected | Newton iterations | CPU time (s) |
|---|---|---|---|---|---|
| 16 ps | 26,894 | 23,602 | 3292 | 73,864 | 88 |
| 32 ps (the bench's first cap) | 19,650 | 16,401 | 3249 | 58,736 | 69 |
| 64 ps | 16,300 | 13,014 | 3286 | 51,802 | 54 |

Before the wake the run takes about 50 points a nanosecond, and half of its steps sit at the cap. After the close
it takes about 80 points a nanosecond, 255 a reference period. The cap accounts for 100 of them. The rest crowd
into four clusters, at the rising and falling edges of ref and of div_clk. At each one a breakpoint cuts the step
below 1 ps, and the inverters, the detector and the pump then hold it near 1 ps for 70 to 270 ps before it grows
back to the cap. The rejections do not change with the cap, so they belong to the clusters. Doubling the cap saves
12 % of the iterations, as the earlier comparison found (632 against 572 s), but the cap stays at 32 ps because
of the stop at ss (design note on the settling run's stop at ss).

### What was kept

No deck changed. The transistor runs keep their 5.33 ps cap and tstep, the probe its two reference periods, the
delay run its 2 ps cap and the settling run its 32 ps first cap, so no figure moved. The bench now prints its own
CPU time as the figure `cpu_min` (user and system time of its simulations, in minutes), also when it fails.

`taskset -c 0,1 signoff sim signoff/fabric_pll.toml loop --corner tt` on commit 7912305 (schematic, two cores, so
at most three simulations at once, with other simulations on the machine) printed `cpu_min = 27.7243` and took
953 s of wall time. The settling run took 542 s of CPU time and the probe and the three transistor runs 978 s. Its
unstepped run took exactly the 16,289 points of the traced deck. Every loop row at tt was met, except
`model_agreement_settling`, whose figure the bench did not print yet at that commit. Its simulations are those of
commit f99896c, so this one run gives the CPU time before and after the trace.

## CI pinned to two cores

`.ci/run` was run once on a clean clone of commit 5b44822, pinned to two cores (`taskset -c 0,1`, empty HOME,
`CI=true`), with the benches sharing nothing. It took 6043 s (100.7 minutes), of which 6037 s were the test
stage (unit tests 68 s, `signoff run` 5884 s of spec runs and 82 s for the planted logic fault), and ended
SIGNOFF OPEN with every open row in `signoff/pending`. The benches printed these CPU minutes (`cpu_min`, user and
system time of their simulations):

| Bench | Runs | CPU minutes | Each run |
|---|---|---|---|
| `loop` | 3 | 107.6 | tt 39.4, ss 34.3, ff 33.9 |
| `blocks` | 6 | 41.1 | 7.4, 8.8 and 8.6 at the corners' own wire load, 5.1, 5.1 and 6.1 at 0.3 fF |
| `oscillator` | 13 | 26.2 | 2.2 to 3.4 at the corners' own passives, 1.2 to 1.9 at the crossings and 0.3 fF |
| `mismatch` | 6 | 14.2 | 1.9 to 2.8 |
| `standby` | 6 | 2.6 | 0.3 to 0.6 |
| `logic` | 1 | 1.2 | |

That is about 193 CPU minutes for 100.7 minutes of wall time, so the two cores were kept busy for 96% of the run.
The settling runs at tt and ss stopped at the 32 ps cap and ran again at 5.33 ps (1089 and 1067 s), and the one
at ff finished at 32 ps (600 s). With the scaled tuning table the settling run at tt now stops at 32 ps as the
one at ss did, which costs about nine CPU minutes there.

The flow and three faults are still to come, and about nine minutes of two-core wall time, some 18 CPU minutes,
are left for them inside the 110. Each fault reruns its row at every corner, so a circuit fault aimed at the
`blocks` bench would take about 25 CPU minutes alone. The faults must be aimed at short benches, and the settling
run's stop at 32 ps is the next place to look for time.

## The flow and the faults against the two-core budget

The flow takes the logic through detailed routing, which alone took 16.8 CPU minutes of the flow's 26 in a run
by hand (two threads, on a machine shared with other runs): the router's first two passes cost 6.4 CPU minutes
each, because the first leaves about 1500 end-of-line and spacing violations on M2, mostly at pin access, for the
second to mend. The CPU times of the two-core CI above are about twice those of the same runs by hand on all
eight cores (the settling run at ff took 600 s there and 305 s here, the `blocks` bench at 0.3 fF at tt 5.1 and
2.7 minutes). The two pinned CPUs are not siblings of one core as the machine reports them, and the cause was not
found. Had the flow scaled the same way, it would have added close to half an hour of wall time to that run, and
the planted constraints fault, which runs the flow again up to global routing, about seven minutes more. The two circuit faults are aimed at `range_high_crossing`, which runs at ff alone with two oscillator runs
of under a minute each.

Three ways to take that time back out of the `loop` bench were tried:

| Attempt | Result |
|---|---|
| The ten-cycle runs at ngspice's own trtol of 7 (`.option trtol=7` with `pre_set xtrtol=7`, so that the XSPICE devices don't bring it down to 1) | At tt the run with the -100 ps step stopped at 35.41 ns of 38 with a time step too small (6.7e-24 s). Not kept |
| The settling run's first step cap at 16 ps in place of 32 ps | At tt it stopped at 43.199 ns, where the 32 ps cap had stopped at 43.203 ns, so the cap is not what sets that stop. Not kept |
| Two transistor runs with steps of -100 and +100 ps in place of three with -100, 0 and +100 ps | Kept for a time, below, then given up |

The settling run's stop at tt sits 50 ps after a falling edge of ref, "trouble with node ref", as at ss. A 60 ns
piece of the deck reproduced it in 6 s, and reference edges of 10 and 30 ps in place of 20 ps moved it by under
10 ps. By then the DAC had brought vctrl to 0.287 V against its tap of 27/64 VDD (0.2953 V), so the comparator
that samples vctrl against the tap on each reference edge is near its balance, which may be what the solver trips
on. That was not traced further.

Half the difference of the runs with opposite steps is the response to one step, with the phase lead and the drift that
both runs share taken out, which is what the run with no step gave. The count, the sign of the correction (half the
difference of vctrl at the end), the power (the mean of the two runs) and the model's agreement (the model's runs
at both steps, taken the same way) are judged as before. The `loop` bench was run at tt, ss and ff under
`signoff sim` after the change (schematic):

| Figure | tt | ss | ff | The CI run of 5b44822, three runs |
|---|---|---|---|---|
| `miscounted_cycles`, of those counted | 0 of 20 | 0 of 20 | 0 of 20 | 0 of 30 at each corner |
| `wrong_sign_corrections` | 0 | 0 | 0 | 0 |
| `phase_correction`, -100 / +100 ps (ps) | -45.5 / +45.5 | -39.1 / +39.1 | -49.6 / +49.6 | -45.7 / +45.4, -38.9 / +39.3, -49.8 / +49.4 |
| `power_mw` | 3.298 | 2.636 | 4.351 | 3.30, 2.64, 4.35 |
| `model_error_pct` | 2.77 | 7.12 | 2.29 | 3.0, 7.6, 2.8 |
| `transistor_cpu_s`, the probe and the stepped runs | 328 | 262 | 373 | |
| `cpu_min`, the whole bench | 16.2 | 14.5 | 12.6 | 39.4, 34.3, 33.9 on two cores |

That takes out a third of the ten-cycle runs, about ten CPU minutes. The pair was later given up and the run with
no step restored, because half the difference of opposite steps hides a side of the loop that barely acts (design
note on the loop bench's settling run and three transistor runs, section on why the run with no step came back).
That run puts back 2.7 to 3.9 CPU minutes a corner.

## Measured on two cores with the flow

`signoff run --release`, whole, was run once on a clean clone of commit 5d9a978 pinned to two cores
(`taskset -c 0,1`). It ran every bench and every fault that CI runs, and took 5652 s (94.2 minutes) of wall time
and 149 minutes of CPU time: 5100 s for the rows and 552 s for the four faults. The benches printed 136 CPU
minutes, the flow 33.3 of them (it starts last, because its rows come last, and took the last 33 minutes of the
rows),
and the CPU times of the other benches were within a few percent of those of the CI run of f433d0c on eight cores,
not twice them as in the earlier two-core run. `.ci/run` adds the unit tests (51 s on eight cores) and the install
to that, so it comes to about 96 minutes on two cores. `.ci/run` itself was not run again pinned to two cores. The
CI run of f433d0c on eight cores took 2544 s, above the 30 minutes that CI aims at, because the flow starts last
and takes 25 minutes.

## Two cores with three transistor runs and the threaded flow

`.ci/run` was run once on a clean clone of commit 522fbc0 pinned to two cores (`taskset -c 6,7`, empty HOME,
CI=true), with the three transistor runs, the measured dead zone, the logic's ratio rules and the flow threaded by
the CPU affinity. It exited 0 in 6128 s (102.1 minutes), within the 110 that two cores allow: 6 s of install, 95.5
s of unit tests, 5576 s for the rows and 449 s for the four faults, and the verdict was SIGNOFF OPEN with 27 of 32
rows met and the five others pending, and 4 of 4 faults caught. The rows are judged in the order of the locked
limits, so the flow started 77 minutes in and took 17 minutes of wall time on both cores. Another flow run by hand
shared the machine on two other cores for about 20 minutes of it.

CPU minutes as each bench printed them in that run (schematic, and the routed layout for the flow):

| Bench | tt | ss | ff | Other runs | Sum |
|---|---|---|---|---|---|
| `loop` | 21.4 | 26.2 | 25.4 | | 73.1 |
| `blocks` | 4.9 | 5.7 | 5.9 | 11.7 at the doubled wire load | 28.2 |
| `mismatch` | 4.2 | 4.5 | 4.7 | 13.3 at the doubled wire load | 26.7 |
| `oscillator` | 3.6 | 3.8 | 3.9 | 6.1 at the crossings and the doubled wire load | 17.3 |
| `standby` | 0.7 | 0.7 | 0.7 | | 2.1 |
| `logic` | | | | 2.1 | 2.1 |
| `flow` | | | | 29.9 | 29.9 |

That is 179 CPU minutes before the faults. Each of the loop bench's transistor runs took 3.0 to 4.6 CPU minutes
(-100 ps, no step and +100 ps: 3.68, 3.74, 3.46 at tt; 2.96, 3.00, 3.01 at ss; 4.63, 4.57, 3.85 at ff). The
flow's padded placement on M2 to M5 came after this run (note on the flow's setup margin) and took the flow from
30.6 to 27.1 CPU minutes by hand, so the head needs a little less than this run did.
