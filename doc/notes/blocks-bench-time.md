# Time of the blocks bench

## What failed

The blocks bench took 8 to 12.5 CPU minutes a corner in its runs by hand, against the 8 minutes that the plan
gives it, and signoff runs it twice at each corner because of the row with doubled wire loads.

## Reading

The bench prints the CPU time of its simulations after each step. Before the change, at tt, the detector and pump
characteristic took 152 s (23 phase points of 4 cycles, the pump bench's own set) and the static currents 45 s
(all 16 trim codes at three window points, up and down). Each of the four relock wakes was a run of its own, with
a whole cold start and 2 us in lock before standby.

After the change, in the runs that give the figures of the design notes (schematic):

| Step | tt, under signoff | ss, by hand | ff, by hand |
|---|---|---|---|
| filter, DAC, comparator and bias | 48 s | 50 s | 48 s |
| tuning grid (oscillator module, 16 bands at 7 voltages) | 262 s | 369 s | 387 s |
| detector and pump | 56 s | 70 s | 79 s |
| ring start and drift | 54 s | 61 s | 57 s |
| model scenarios | 45 s | 47 s | 49 s |
| whole bench | 465 s | 597 s | 620 s |

The second signoff run at tt, with the wire loads doubled, took 469 s.

## Cause

The pump's share came from a characteristic built to check linearity and sign out to 3 ns, which the model does
not use. The remaining excess is the tuning grid. The same grid took 210 s at tt in a run before the bias block's
start-up was reworked, and 262 to 348 s at tt after it, so part of the growth is the larger bias block that every
point of the grid simulates and part is the load.

## Fix

The figures and what each now rests on:

| Figure | Rests on |
|---|---|
| detector_gain, detector_offset, detector_overlap, dead_zone | the characteristic at -1.5, -1, -0.1, -0.02, 0, 0.02, 0.1, 1 and 1.5 ns, two cycles each. At tt it gives the gain 1.1% higher, the offset 0.1 ps and the overlap 0.5 ps apart from the 23 points of 4 cycles |
| pump_current of every trim, pump_mismatch | static currents at the window centre, every code, up and down |
| pump current at vlo and vhi for the linear model | static currents at the trim codes that the bands in range use (5 to 9 at tt and ff, 6 to 11 at ss). A band whose trim was not measured there fails the linear model |
| tuning table, drift, start and retimer delays | unchanged |
| relock cases | one run with four standby and wake cycles, 0.5 us in lock before each standby or spread |

The bench then met 8 minutes at tt, and stayed over them by 117 s at ss and 140 s at ff, where the grid alone
took 62% of its time. CPU time on this machine also moves with the load from other jobs, so a figure repeated on
a quiet machine will read lower.

## Own grid at five codes

The blocks bench no longer reads a grid that the oscillator bench measured. It simulates its own, with the
oscillator module's decks in its own folder, at codes 20, 24, 32, 40 and 44 only. The linear model needs the
gain at the thresholds and the centre and the trim's counts at 24 and 40, and the drift is read at 32. The model's
parameter file still gets seven points, with 28 and 36 interpolated on the straight segments, because its reader
takes no fewer.

Step times under `signoff sim signoff/fabric_pll.toml blocks --corner tt -j 1` (schematic), before on a copy of
commit f99896c and after on commit aa10792, run by hand on this machine with a load average near 8:

| Step | Before, tt | After, tt | Before, cwire 0.3 fF | After, cwire 0.3 fF |
|---|---|---|---|---|
| filter, DAC, comparator and bias | 35.2 s | 46.0 s | 28.4 s | 32.1 s |
| tuning grid | 239.5 s (7 codes) | 230.3 s (5 codes) | 286.4 s (7 codes) | 148.6 s (5 codes) |
| detector and pump | 46.9 s | 59.0 s | 54.7 s | 54.2 s |
| ring start and drift | 51.0 s | 47.6 s | | |
| reference spur | 28.6 s | 32.1 s | | |
| model scenarios | 40.3 s | 44.0 s | | |
| whole bench | 441.5 s | 459.2 s | 369.5 s | 235.0 s |

The grid at tt did not shrink with its codes in that run, which we put down to the load. The band 5 decks of the
two runs, run by hand one after the other with ngspice, took 13.6 s of CPU at seven codes and 8.3 s at five, so a
point costs about 2 s and the grid should save about two sevenths of its time. Every figure of the linear model
came out the same to six digits, because the least and greatest bandwidth and the least phase margin sit at the
thresholds. The model's figures moved in the fourth digit (relock 0.6418 to 0.6416 us, relock with search 4.3645
to 4.3658 us), and the reference spur from -71.687 to -71.673 dBc.
