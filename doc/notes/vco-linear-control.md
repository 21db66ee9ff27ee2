# Linear control path of the oscillator

The oscillator is a ring of three inverters, each starved on both edges by a PMOS and an NMOS tail. The tails
mirror one reference current, and that current is built so that it is a straight line in vctrl made of supply and
resistor ratios. The frequency follows the tail current with an exponent close to 1, so the gain is nearly constant
over the window, and the trim's secant between codes 24 and 40 describes every segment of it.

```
 control path                                    reference and tails
 vctrl ─┐                   vdd
        amp c ── oc ──┬── Nm2c ─ cc ─ Ncas ─┬─ x ─ Rc ─ vss
 xt ────┘             │                     └─ Rtap_a ─ xt ─ Rtap_b ─ vdd
                      └── Nm3c ─ cc2 ─ Ncas2 ──────┐
 vdd/2 ─┐                                           ├──► nref ──► base leg 30 ──────────────┬──► pb ─ Npd
        amp f ── of ──┬── Nm2f ─ xf ─ Rf ─ vss      │    (diode)  legs 1, 2, 4, 8 (band) ───┘    │
 xf ────┘             └── Nm3f ─────────────────────┤                                  PMOS tails, Npc ─ nb
 ibias_vco ─ Nrx (diode) ── Nptat (a quarter) ──────┘                                  NMOS tails from nb
```

## How it works

The control amplifier holds the tap xt at vctrl. The tap sits 11% of the way from x to vdd, so x runs below vctrl
(about 30 mV at the top of the window) and the cascode Ncas keeps enough voltage to stay saturated at 110 C. The
current of Nm2c is x/Rc less the current of the tap, a straight line in vctrl. Nm3c copies half of it into the
reference diode nref, and the cascodes give Nm2c and Nm3c the same drain voltage, so the copy stays straight. The
fixed amplifier does the same with vdd/2 across Rf, and a quarter of ibias_vco is added to take out part of the
ring's slowing when hot.

A DC sweep at tt and 25 C puts the reference at 36.9 uA at code 20 and 44.6 uA at code 44, a ratio of 1.21. Since
Rc, Rf and the tap are resistors of one kind and both voltages are fractions of vdd, the ratio does not move with
the resistor spread or the supply. The band legs multiply the whole reference, so every band sees the same ratio,
and the fine range came out between 19.3% and 21.9% in every band at every corner.

Each band bit adds a binary leg to the base leg of 30 and lifts an NMOS capacitor off the ring, so a step is a
current ratio and a capacitance ratio together. The steps run from 2.4% to 5.0% and adjacent bands overlap by 15%
or more.

With en low the reference diode is pulled down, every tail stops, and the ring is held in one state. The control
path stays on, so a wake does not wait for it. In standby the bias block removes ibias_vco, the amplifiers lose
their tails, and only the two dividers (vb and the tap) draw current, about 5 uA by hand.

## Measured figures

All figures are from the oscillator bench (`python3 -m pllbench.oscillator --corner NAME --temp T`) on the
schematic, with the corner's rspread, cspread and cwire. The grid is oscillator_core with the bias block, 16 bands
at codes 20, 24, 28, 32, 36, 40 and 44. The gain spread is the largest departure of a segment's slope from the
trim's secant over all 16 bands. The drift is the search's band at its lock voltage, 0 against 110 C, negative when
slower hot.

| Figure | tt 0 C | tt 110 C | ss 0 C | ss 110 C | ff 0 C | ff 110 C |
|---|---|---|---|---|---|---|
| Lowest band at 20/64 VDD (GHz) | 2.625 | 2.580 | 2.523 | 2.439 | 2.780 | 2.777 |
| Highest band at 44/64 VDD (GHz) | 5.786 | 5.565 | 5.347 | 5.072 | 6.365 | 6.217 |
| Least overlap of adjacent bands (%) | 16.5 | 15.6 | 16.2 | 15.3 | 16.4 | 15.5 |
| Band steps at code 32 (%) | 2.6 to 4.7 | 2.8 to 4.6 | 2.4 to 4.5 | 2.5 to 4.5 | 2.8 to 5.0 | 2.9 to 4.8 |
| Least fine range (%) | 21.5 | 20.1 | 20.5 | 19.3 | 21.9 | 20.6 |
| Gain spread against the trim's slope (%) | 1.26 | 1.22 | 1.56 | 1.55 | 1.67 | 1.36 |
| Band kept by the search | 7 | 6 | 8 | 8 | 5 | 4 |
| Lock voltage (V) | 0.297 | 0.385 | 0.295 | 0.353 | 0.330 | 0.403 |
| Gain at the lock voltage (GHz/V) | 2.93 | 2.62 | 2.98 | 2.71 | 2.78 | 2.54 |
| Drift, 0 to 110 C (%) | -2.38 | -2.59 | -4.15 | -4.35 | -0.73 | -0.84 |
| pll_core against oscillator_core (%) | 0.013 | -0.001 | 0.005 | -0.006 | -0.002 | -0.002 |

The whole span is covered with margin: the lowest band at 20/64 VDD stays at or below 2.78 GHz (3.04 GHz needed)
and the highest at 44/64 VDD at or above 5.07 GHz (4.62 GHz needed). The highest frequency the divider has to count
is 6.36 GHz, at ff and 0 C.

The tuning curves of the band that the search kept (GHz at codes 20 to 44) were:

| Run | Band | 20 | 24 | 28 | 32 | 36 | 40 | 44 |
|---|---|---|---|---|---|---|---|---|
| tt 0 C | 7 | 3.521 | 3.649 | 3.778 | 3.906 | 4.035 | 4.164 | 4.293 |
| tt 110 C | 6 | 3.315 | 3.429 | 3.543 | 3.658 | 3.773 | 3.888 | 4.003 |
| ss 0 C | 8 | 3.489 | 3.613 | 3.737 | 3.861 | 3.985 | 4.108 | 4.231 |
| ss 110 C | 8 | 3.357 | 3.470 | 3.583 | 3.696 | 3.808 | 3.921 | 4.033 |
| ff 0 C | 5 | 3.473 | 3.600 | 3.727 | 3.855 | 3.984 | 4.113 | 4.243 |
| ff 110 C | 4 | 3.314 | 3.429 | 3.545 | 3.661 | 3.778 | 3.895 | 4.012 |

Other figures from runs by hand at tt: a 10 mV step of vctrl with the ring held settles the copied current to 63%
in 0.45 ns (0.26 to 0.79 ns over the corners), so by hand the control path adds about half a degree of phase at the
loop's crossover. The ring starts 0.15 ns after en rises. The tuning deck, which holds the bias block, the buffer
and the first divider cell as well, drew 428 uA from the supply in band 7 at code 28.

## What it costs

The fixed current follows vdd/2 from a divider of two 100 kohm resistors, whose 50 kohm source carries 29 nV per
root Hz. That is 8e-8 of vb per root Hz, and since the fixed copy is 77% of the reference and the reference moves
by 29 uA/V, it equals about 86 nV per root Hz on vctrl, filtered by Cb above 3 MHz. Rc (20 kohm, 18 nV per root Hz)
and the control amplifier's input pair (5 uA a side) add less. Worked by hand with a loop of 2.8 MHz crossover, the
divider alone gives about 5 ps of the jitter between 10 kHz and 156 MHz, against the plan's 1.5 ps for the whole
oscillator, and the control path about 2.6 ps. These are estimates by hand, not from .noise. Lower divider
resistors cost standby power, because the divider stays on in standby so that a wake does not wait for Cb, and a
larger Cb would slow the start-up of the reference beyond the 0.2 us that the cold start gives the bias.

The ring is starved harder than the plan's "lightly", and its switches are at the minimum length, because the
gain's linearity needed both. The noise of the oscillator has not been estimated from .noise yet.

The bench takes about 4 to 5 CPU minutes a corner and temperature on this machine (216 to 283 s in the runs above,
three at a time on a loaded machine). Most of it is the 112 grid points at about 2 s each.
