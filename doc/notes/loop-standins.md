# Closing the loop on stand-ins

Before the transistor blocks were ready, the loop was closed on behavioural stand-ins in `benches/standins/`
(an XSPICE oscillator and divider, an ideal pump and DAC, ideal bias sinks), with the modulator in Icarus and the
transistor detector swapped in first. The control voltage moved the right way from the 300 ps step, and the
bench's preset, wake and phase-step sequence worked. The runs stopped between 29 and 211 ns with "Timestep too
small". The first of these stops was traced to the modulator's timescale (see that note). The later ones were not
traced, so no stand-in run reached lock. The transistor blocks were then swapped in together rather than one at a time.

The stand-ins were removed once the settling run took their place. Its oscillator and divider are the only
behavioural parts left, and both are fitted to the transistor blocks at the corner.
