# Closed-loop deck found no operating point

The first whole-transistor deck stopped before time zero. Gmin stepping, true gmin stepping and source stepping
all failed, and so did the transient fallback. The bias, DAC and comparator on their own found their operating
point at once, and so did the detector and pump (by source stepping). The oscillator with the divider and retimer
did not, because the true single-phase stages hold nodes that float with the clock stopped.

The deck now starts from power-up. It skips the operating point (`uic`), ramps both supplies from zero in 1 ns,
and starts the filter nodes at 0 V, so the DAC preset is measured from a discharged filter as at wake. A cold
bias would have been a problem, because its output gate line has a 100 kohm and 0.5 pF filter and needs about
300 ns to settle after power-up. The beta multiplier stays on in standby, so the bench solves the bias block's own
operating point first and starts the bias nodes there, which is the state that a wake finds.
