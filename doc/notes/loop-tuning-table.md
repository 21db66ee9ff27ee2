# Tuning table read the lock voltage 0.25% off

The settling run's oscillator is a `d_osc` that interpolates linearly between the points of its table. At tt
the seven points measured on `oscillator_core` in band 7 (0.219 to 0.481 V) put 3.75 GHz at 0.3651 V, but
`oscillator_core` itself ran at 3.7405 GHz there, 2524 ppm slow. The ring's curve is convex (4.66 GHz/V at the
lock voltage, 0.5 GHz/V near the bottom of the window), so a straight line between two points lies above it.

A settling run on that table locks where the table reads 3.75 GHz, which is not where the transistor ring runs at
3.75 GHz. The transistor runs start at the settling run's lock voltage, so they would start 0.25% off lock, and
10 reference cycles at that error drift by 80 ps, as much as the step they judge.

The bench now measures the ring once more at the first lock voltage, in the same short run that fits the
divider's delay (`oscillator_core` with the transistor divider at a word of 12), and adds that point to the
table. At tt the lock voltage then lies 2 mV above the added point and 27 mV below the next. The bench prints the first reading's
error as `table_error_ppm`. With the oscillator's linearised tuning the error will be much smaller, and the added
point keeps it small whatever the curve.
