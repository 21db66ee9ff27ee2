# Bias start-up from power-up

## What failed

The blocks bench ramps the supply from 0 to VDD in 10 ns with en high and reads the time until each output stays
within 1% of its final current. The oscillator and amplifier currents took 591 ns at tt, 817 ns at ss and 373 ns at
ff (schematic), against the 0.2 us that the plan's cold start gives the bias. A wake from standby, with the core
running, took 33, 46 and 22 ns.

## Reading

Waveforms of the previous design with the bias deck's loads, run by hand at tt, show gate_n at 0.175 V from the end
of the ramp to about 150 ns after it, with the kick still on, while mirror climbs through Rfilter. Only once mirror
is near gate_n does the core rise to its 0.261 V, and mirror then follows with the 50 ns of Rfilter and Cfilter.

## Cause

Cfilter loads the core through Rfilter. With mirror near 0 V, Rfilter draws up to 1.6 uA from gate_n, more than the
1.25 uA of the core branch, so the core can't lift gate_n until Cfilter has been charged by that same small current.
The early release of the kick only adds to this. Even a core that started at once would leave mirror to settle
through 100 kohm and 0.5 pF, 230 ns to 1% at tt and 330 ns at ss.

## Fix

The core and the output gate line are left as they were. A settling window is added after start-up:

- A timer capacitor (settle) is filled by a copy of half the core current and emptied while the kick is on, so
  the window opens on every start and lasts a fixed charge of the core's own current.
- During the window a replica of the gate_n branch at eight times the core current (Nrep_p from gate_p into the
  diode Nrep_n) drives Cfilter through the link switch. The replica sits at gate_n's voltage because it copies
  the same branch, and its 290 uS charges Cfilter in a few ns.
- The link opens first, then the replica's diode is let go. Nrep_p then pulls rep to vdd, which keeps the
  link's leakage off Cfilter (design note on the link's leakage).
- Ntimer_q starves the timer while vdd is too low for the link to pass gate_n, so a slow supply ramp keeps the
  window open until the link works (design note on the filter switch on slow ramps).

The window ends 29 to 117 ns after the ramp, with mirror within 0.2 mV of its final voltage at every corner below.
Afterwards the block is the previous design, plus a replica that draws only leakage.

## Results

From the bias deck (`make block-bias CORNER=...`, and `tools/run_deck.py` for the crossings), schematic. The deck
ramps the supply in 10 ns with en high, puts the block in standby at 0.6 us and wakes it at 1.5 us. Times are from
the end of the ramp, or from the rise of en, until the 2 ns mean of each output stays within 2%. The loads are those
of the loop: the pump's 25-fin reference diode with its trim ladder on iref_pump, and the oscillator's 8-fin
receiver with its copies on ibias_vco. The previous design was run in the same deck; 570 ns means that it had not
settled before standby.

| Corner | Power-up, before (ns) | Power-up, now (ns) | Wake, now (ns) | iref_pump (uA) | ibias_vco (uA) | Standby (uA) |
|---|---|---|---|---|---|---|
| tt | 472 | 38.9 | 29.7 | 4.967 | 9.980 | 2.72 |
| ss | 570 | 53.1 | 40.1 | 3.956 | 10.757 | 2.87 |
| ff | 337 | 23.4 | 19.6 | 6.513 | 11.849 | 3.23 |
| ss, 0 C | 570 | 65.1 | 46.5 | 3.937 | 7.248 | 2.04 |
| ff, 110 C, 0.665 V | 316 | 20.2 | 17.3 | 5.932 | 16.483 | 4.35 |

The wake times, the pump reference (VDD/4 across the 35 kohm resistor, within 0.8%), the oscillator current (within
0.01%), the standby trickle and the block's own current (each within 30 nA) are those of the previous design. The
other crossings (tt at 0 and 110 C, ss at 0 C and 0.735 V, ff at 110 C and 0.735 V, ff at 0 C and 0.665 V, ss at
0.735 V) give 18.5 to 59.6 ns from power-up and at most 44.9 ns from a wake.

The blocks bench's own bias measurement (1%, its loads), run by hand, now gives 42.4 ns at tt, 58.7 ns at ss, 25.5
ns at ff, 70.3 ns at ss and 0 C and 22.5 ns at ff, 110 C and 0.665 V, the pump reference being the last output in
each.

The core keeps one operating point. The currents after power-up and after the wake agree within 0.003% at every
corner, and runs by hand from six initial states (core at zero, overdriven, half started, and dead with the window
already over) at tt, at ss and 0 C, and at ff, 110 C and 0.665 V all end at the same currents. One of them, the dead
core at ss and 0 C, ran only with a maximum step of 50 ps (design note on the timer's inverters). A plain operating
point finds the block with the timer full and the replica off.

## Slower supply ramps

The bias deck with longer ramps, run by hand, gives these times to 2% from the end of the ramp (ibias_vco, the later
output).

| Corner | 0.1 us | 0.3 us | 0.5 us | 1 us | 2 us |
|---|---|---|---|---|---|
| tt | 3 | 50 | 65 | 36 | 0 |
| ss | 11 | 100 | 131 | 94 | 0 |
| ff | 0 | 47 | 37 | 7 | 0 |
| ss, 0 C | 30 | 0 | 0 | 46 | 0 |
| ff, 110 C, 0.665 V | 36 | 57 | 37 | 0 | 0 |

With a 1 us ramp the previous design took 167 ns at tt, 304 ns at ss and 437 ns at ss and 0 C.

## Caveats

The fast start does not hold under mismatch. With a delvtrand of sigma 10 mV on every device of the block (ten fixed
seeds, bias deck run by hand), ibias_vco ends anywhere from 1.9 to 29.6 uA at tt, and the power-up time spreads from
44 to 570 ns at tt and from 53 to 474 ns at ss, above 0.2 us for eight seeds of ten at tt and nine at ss. The
replica's offset from gate_n, which we estimate at 20 mV for one sigma from its four devices, is left after the
window for Rfilter to remove. A start that is exact under mismatch has to charge Cfilter from the core itself, which
needs several times the core current and so a larger standby trickle. The previous design took 417 to 570 ns under
the same treatment.

A supply dip to 0.1 or 0.3 V for 200 ns does not restart the window, because Cfilter holds gate_n above the kick's
threshold through Rfilter while the core is off. The outputs recover 276 to 489 ns after the dip at tt and ss
(previous design 341 to 653 ns).
