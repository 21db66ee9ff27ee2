# No operating point of the core in standby

## What failed

The standby bench was first written to start from an operating point of `pll_core` in standby, with the filter nodes
held at the lock voltage by `.ic` and the reference running from there. At tt and 25 C ngspice found no operating
point: dynamic and true gmin stepping, source stepping and the transient fallback all failed, each time with
"trouble with node ref". The same happened with `gminsteps=0 rshunt=1e10`, with `rshunt=1e12`, and with a `.nodeset`
of every node taken from the end of a short power-up run in standby. A failed attempt cost 15 to 174 s of CPU time.

A second version powered the core up in standby with the reference held for 10 us, so that the slow nodes could
settle with a large step cap, and then ran the reference. It stopped with a time step too small at 58 ns (20 ns
cap), 93 ns (2 ns) and 94 ns (0.5 ns). Forcing 100 ps steps for the first 300 ns moved the stop to 650 ns and took
265 s.

## Reading

Operating points of parts of the core, run by hand at tt (schematic), did converge: `pll_core` without
`oscillator_core`, and `oscillator_core` with the divider and the bias (through source stepping). The second one
puts the TSPC cell's output fin1 at 0.59 V and the retimer's rn at 0.59 V, with the divider's latches at their
balance point and 73.5 uA drawn. The stops of the long runs came as slow nodes drifted on leakage, the divider's
clock nets among them.

## Cause

With the ring held, fin1 and rn are driven by nothing but leakage (design note on the divider clock nets in
standby). Nodes like these make the operating point nearly singular, and the static gates behind them switch slowly
as the nodes drift, which is where the long runs stopped.

## Fix in the bench

The bench starts with `uic` from a set state: the supplies and the filter nodes at their values, the bias block at
its own operating point, and the nodes that standby leaves on a slow leak (vref, vlo, vhi, and the oscillator's
amplifier and VDD/2 nodes) at their standby level. Every other node starts at 0 V. It then runs ten reference cycles
to settle and reads six, and it fails unless the two halves of that window agree within 1%.

On a copy of the cells with the clamps of the other note, the operating point converges through source stepping, and
a run from it by hand (schematic) reads 6.19 uW at tt and 25 C against 6.26 uW from the set state (the DAC reads
0.023 uW from the operating point and 0.16 uW from the set state). Once the clamps are in, the bench can start from
the operating point instead.

The bench has since changed: it settles the core for 3 us before it reads it, and the measured run starts from
the settled state without `uic` (design note on the standby bench reading an unsettled core).
