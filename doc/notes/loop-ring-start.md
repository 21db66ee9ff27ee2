# Linear ring did not start in the loop's decks

With the oscillator's linear control path in place, the loop bench's delay run (`oscillator_core` and the
divider, started with `uic` and the supplies ramped from 0 V) gave no oscillator edge at all, and the loop bench
stopped with "the divider gave fewer than two edges in the delay run".

The waveforms showed the reference diode of the ring (nref) at 0 V after the enable rose at 1.2 ns, so every tail
stayed off. The control amplifiers' outputs (oc, of) sat at 1.165 V, above the supply, and held their output
devices off. Each of them has a capacitor to vdd (Coc, Cof). With `uic`, ngspice sets a capacitor's initial
charge from the nodes' initial values and takes a node without one as 0 V, so the supply counted as 0 V. As the
supply came up, the two nodes rose with it to their initial value plus 0.7 V.

The ring's control path stays on while the ring is disabled, so at wake it is already at its operating point. The
bench now solves `oscillator_core` at the run's control voltage and starts the ring's nodes there. Every deck that
does so holds its supplies at their level from the start and gives them that initial value too. The delay run at
tt then ran the ring at 3.7548 GHz at 0.3341 V in band 6, and the divider counted 12 edges a cycle.

The first version solved the core with the ring disabled, which converged at tt (the runs at tt in the note on
the two runs used it) but not at ff, where gmin and source stepping both failed on a band capacitor's internal
node. The bench now finds the point as the oscillator bench does, with the bias block's solution as a guess and
the ring node held low, and at ff that converged at once (nref 0.301 V, oc 0.487 V). The ring's stages then
follow the enable within picoseconds, and nref falls to its disabled level before wake.
