# Static phase error and pump current under mismatch

## What failed

The mismatch bench (`python3 -m pllbench.mismatch`, schematic) gives every transistor of the detector and the pump
a delvtrand drawn with a sigma of 10 mV, for seeds 1 to 20, and finds the feedback offset at which the net pump
charge of a reference cycle is zero, at trim code 8. The specification's stretch row allows 30 ps. The bench's
own runs under `signoff sim` gave these figures.

| Corner | Nominal (ps) | Worst seed (ps) | Up spread (%) | Down spread (%) | Worst up/down mismatch (%) | Bandwidth over the seeds (MHz) |
|---|---|---|---|---|---|---|
| tt | -4.40 | 51.7 (seed 6) | 53.3 | 63.6 | 52.3 | 0.84 to 10.73 |
| ss | -5.29 | no figure, 54.4 (seed 18) over the other 19 | 44.1 | 52.9 | 47.8 | 0.93 to 9.02 |
| ff | -5.15 | 42.1 (seed 18) | 56.2 | 66.4 | 54.5 | 0.93 to 11.83 |
| tt, 0.3 fF a net | -7.91 | 63.6 (seed 18) | 53.3 | 64.5 | 56.6 | 0.84 to 10.84 |
| ss, 0.3 fF a net | -7.12 | no figure, 67.6 (seed 18) over the other 19 | 44.2 | 54.1 | 50.6 | 0.93 to 9.16 |
| ff, 0.3 fF a net | -6.50 | 51.2 (seed 18) | 56.4 | 67.0 | 57.1 | 0.92 to 11.94 |

At ss seed 6 gives no figure, because its detector misses a reset (design note on the detector reset under
mismatch). The bandwidth column is the linear model's with N 12, the corner's passives and each seed's mean of the
up and down currents, at a Kvco of 2.6 GHz/V that the bench then held as a constant. The bench now reads R1, C1 and
C2 from loop_filter in the cell netlist, applies the corner's spread, and measures the gain of the band that the
search keeps at the preset, as the secant between DAC codes 24 and 40. Its run at tt on commit 05c126e
(`signoff sim signoff/fabric_pll.toml mismatch --corner tt`, schematic) gave these figures.

| Wire load | Kept band | Gain (GHz/V) | Bandwidth over the seeds (MHz) | Worst seed (ps) |
|---|---|---|---|---|
| nominal | 5 | 2.945 | 1.68 to 10.17 | 55.9 (seed 8) |
| 0.3 fF a net | 5 | 2.920 | 1.67 to 10.05 | 78.6 (seed 8) |

In the CI run of commit 5b44822 pinned to two cores the bench read 55.9, 53.4 and 48.6 ps at tt, ss and ff, and
the bandwidth over the seeds spread over 1.68 to 10.17, 1.71 to 8.16 and 1.85 to 10.64 MHz (kept bands 5, 5 and 3
at 2.945, 2.731 and 2.803 GHz/V). The bandwidth rows (3 to 5 MHz after trim) would be missed by far, because the
trim does not read the pump current.

## Reading

Seeds 2, 4, 6 and 18 were run again at ss by hand, once with the offsets of the detector alone and once with
those of the pump alone, and seeds 4, 18 and 20 with the offsets of four pump devices alone (Nup, Nrp, Ndn and
Nrn) and then with those of the reference chain alone (Nref, Nref3, Na0, Na1, Na2, Nb, Nb0, Nb2 and Npu). These
runs used the bench's own deck (schematic).

| Seed | All (ps) | Detector alone (ps) | Pump alone (ps) | Nup, Nrp, Ndn, Nrn alone: ps, up, down (uA) | Reference chain alone: ps, up, down (uA) |
|---|---|---|---|---|---|
| 2 | -11.1 | -8.5 | -8.2 | | |
| 4 | +44.4 | -6.0 | +46.2 | +57.9, 19.1, 34.7 | -4.6, 33.7, 34.0 |
| 6 | missed reset | missed reset | -26.7 | | |
| 18 | -54.4 | -5.6 | -55.0 | -48.9, 20.1, 13.9 | -5.2, 14.4, 14.9 |
| 20 | +18.2 | | | -0.1, 12.2, 13.0 | -1.8, 6.8, 7.6 |

The detector's own skew moves the zero by a few ps from the nominal -5.3 ps. The static error comes from the
mismatch between the up source and the down sink, which flow together during the reset overlap (69, 99 and 52 ps
at tt, ss and ff, from the loop bench). Seed 4 draws +20.6 mV on Ndn and -9.5 mV on Nrn, and the four copying
devices alone give 34.7 uA down against 19.1 uA up. The level of both currents, and so the bandwidth, follows the
reference chain. With its offsets alone, seed 20 runs at 7 uA instead of 21 uA.

## Cause

The up source and the down sink are copies of the replica branch by gate voltage, and the reference chain copies
iref through three mirrors. After the headroom fix (design note on the pump headroom) these devices run at 0.2 to
1.3 uA a fin, close to weak inversion, where a threshold offset moves the current exponentially. Seed 4 gives
ln(34.7 / 19.1) / 30.1 mV, about 20 per volt, so a 10 mV offset on one device moves its current by about 20%.
Each copy is a pair of devices with their own offsets, so up against down spreads by about 40% (one sigma), and
the static error by about that share of the reset overlap. Larger devices do not help, because the
specification's mismatch is 10 mV a device whatever its size.

## Fix

Not made yet. The static error scales with both factors:

- The four copying devices (Nup, Nrp, Ndn, Nrn) and the mirrors of the reference chain need a much lower gm/Id,
  through a larger gate drive (fewer fins, longer channels) or resistor degeneration, where the headroom at ss
  allows it. The up source and its switch share about 0.21 V at 44/64 VDD at ss.
- A shorter reset overlap, nearer the plan's 40 ps, cuts the static error in proportion.
- The bandwidth spread needs a trim that reads Icp R1 Kvco, as the second reading of the plan asks.

## The bench's run

The kit's BSIM-CMG model takes delvtrand as an instance parameter and adds it to the gate drive, in both
polarities. In an operating point by hand at tt, a 2-fin nmos_lvt at 0.35 V gate and drain carried 11.95 uA,
13.51 uA with delvtrand at +10 mV (exactly its current with the gate 10 mV higher) and 10.46 uA at -10 mV. A 2-fin
pmos_lvt went from 8.56 to 9.66 uA at +10 mV.

Each seed runs one deck with four feedback offsets (-100, -25, +25 and +100 ps), each held for one cycle of
transition and one measured cycle. In the first cycle after a change of offset the net charge is off by about 5%
of the change, because part of each cycle's charge flows in the next one. A deck of the same kind with six cycles
a point, run by hand at ss for seed 1, read -0.4555 uA in the first cycle at -45 ps after -0.1399 uA at zero, and
-0.4728 to -0.4754 uA in the next five.

A longer deck, with four cycles of settling, two of transition, three measured cycles and eight offsets from -90
to +90 ps, was run by hand at ss with steps of up to 25 ps. It gave these figures against the bench's run.

| Seed | Static error, bench / long (ps) | Up, bench / long (uA) | Down, bench / long (uA) |
|---|---|---|---|
| nominal | -5.29 / -4.64 | 20.99 / 20.96 | 21.48 / 21.10 |
| 1 | +23.73 / +24.08 | 17.98 / 18.02 | 25.24 / 24.66 |
| 4 | +44.41 / +44.42 | 31.19 / 31.28 | 50.76 / 50.42 |
| 9 | -49.67 / -49.55 | 13.63 / 13.54 | 10.25 / 10.02 |
| 18 | -54.36 / -53.97 | 13.91 / 13.79 | 9.40 / 9.04 |
| 20 | +18.19 / +18.22 | 3.26 / 3.41 | 3.12 / 3.54 |

The static error holds within 0.7 ps and the currents within 4%, except at seed 20, whose 3 uA pump puts so little
charge in a cycle that its down current reads 12% low. Step limits from 25 to 100 ps gave the same static error
within 0.3 ps and the same currents within 1%.

Every run starts its Newton iterations from the nominal deck's operating point (`.nodeset`). Without it, gmin
stepping fails and source stepping takes a third of a run, and source stepping alone failed outright on seed 2
at ss. The bench ran in 187.8, 145.6 and 186.7 s of CPU time at tt, ss and ff (205.8, 151.8 and 211.8 s with
0.3 fF a net), with other simulations on the machine. The seed 10 deck at tt took from 5.3 to 12.9 s in five runs
by hand, with 7299 Newton iterations each time, so the time swings with the machine's load. A run of the bench
takes about 158,000 iterations, or about 115 s at the quickest rate seen.
