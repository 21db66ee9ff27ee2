# Transient runs stopped with a time step too small

Every block testbench and the closed-loop deck stopped at random points with "Timestep too small", usually
naming the reference node or a bias node that was not moving. The point moved when anything in the deck changed,
and a maximum step of 2 ps instead of about 5 ps made it go away at a cost of two and a half times the CPU time.

We cut it down to a deck with the detector, its two input inverters and one PMOS whose drain had only its wire
capacitance. That deck failed in the middle of a reference edge at ff. Gear integration, tighter reltol or vntol,
an rshunt to ground and more Newton iterations did not help. A smaller charge tolerance did: with chgtol at
1e-17 C the same deck runs at a 5 ps step limit, in 19 s against 51 s with a 2 ps limit.

The default chgtol (1e-14 C) is far above the charge on the small dynamic nodes of this kit, so the step control
judged those nodes by a floor that means nothing for them and let the step grow past what their charge history
could bear. The spice options of the configuration now carry chgtol=1e-17 for every run, and hand runs take the
same options from it.
