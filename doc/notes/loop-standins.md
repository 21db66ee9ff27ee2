# Closing the loop on stand-ins

Before the transistor blocks were ready, the loop was closed on behavioural stand-ins in `benches/standins/`
(an XSPICE oscillator and divider, an ideal pump and DAC, ideal bias sinks), with the modulator in Icarus and the
transistor detector swapped in first. The control voltage moved the right way from the 300 ps step, and the run
confirmed the bench's preset, wake and phase-step sequence. Those runs stopped after 90 to 130 ns with "Timestep
too small", for the two reasons written up in the notes on the modulator's timescale and on small charges, so no
stand-in run reached lock. The transistor blocks were then swapped in together rather than one at a time.
