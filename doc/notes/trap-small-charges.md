# Transient runs stopped with a time step too small

Every block testbench and the closed-loop deck stopped at random points with "Timestep too small", usually
naming the reference node or a bias node that was not moving. The point moved when anything in the deck changed,
and a maximum step of 2 ps instead of about 5 ps made it go away at two and a half times the CPU time.

We cut it down to a deck with the detector, its two input inverters and the pump, which failed in the middle of a
reference edge at ff. Removing the pump did not change that, and with the detector reduced to one PMOS whose drain
carried only its wire capacitance the deck still failed. Gear integration, a tighter reltol or vntol, an rshunt to
ground and more Newton iterations did not help. A smaller charge tolerance did. With chgtol at 1e-17 C the
reduced deck ran at a 5 ps step limit in 19 s, against 51 s with a 2 ps limit and the default chgtol.

The default chgtol of 1e-14 C is far above the charge on the small dynamic nodes of this kit, so the step control
lets the step grow past what those nodes can bear. We did not find the exact mechanism inside the device model.

On a 30 ns piece of the closed-loop deck at tt, the last 20 ns with the oscillator running, the run took 6983
time points at chgtol 1e-15 and 12954 at 1e-16, and failed within 0.4 ns of the oscillator start at the default. The configuration's spice options now carry
chgtol=1e-15 for every run, as the cheapest setting that held there, and hand runs take the same options. The
reduced deck at ff still fails at 1e-16, so the fast corner may need a smaller value. The whole closed-loop run at
tt still stopped at 632 ns with 1e-15, while the one at ss ran to its end, so this fix is not complete.
