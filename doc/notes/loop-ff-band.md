# Loop bench stops at ff before the transistor run

At ff the loop bench kept the band whose frequency at the preset voltage lies nearest 3.75 GHz, as the search
does, and then found that this band spans 3.757 to 5.202 GHz over the control window. The target is just below the
band, so the bench found no lock voltage and stopped before the transistor run.

The cause is the search's rule applied alone. At ff the oscillator is faster and steeper, so the band nearest the
target at the preset can still miss it inside the window. In the product the comparator would then flag the
control voltage near a rail and the logic would rerun the search.

The first answer considered was that the bench needs the same rerun, stepping to the neighbouring band when the kept band can't reach the
target in the window, and the oscillator's band plan at ff needs more overlap below the preset.

With the ring's linear control path the search at ff keeps band 5, which spans 3.473 to 4.243 GHz over the window
and meets 3.75 GHz at 0.3283 V, so the bench goes on. The settling run at ff then read 2.67 ppm (see the note on
the two runs). The rerun on a near-rail flag is still the logic's, and the bench does not model it.

In the `loop` bench under `signoff sim` at ff the search kept band 5 at 0.3281 V (DAC code 29), the settling run
read 2.65 ppm, and the transistor runs met their rows, so the miss `loop_ff_band` is off the pending list.
