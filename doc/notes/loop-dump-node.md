# Control voltage fell with the pump off in the transistor runs

The first probe of the transistor runs (tt, whole pll_core started with vctrl and vc1 at 0.367 V, pump disabled)
lost vctrl from 0.367 to 0.284 V in 11 ns, while vc1 fell only from 0.3672 to 0.3635 V. That is about 15 uA out
of C2 and as much out of C1 through R1. The ring followed, and its divider cycles ran at 3.5 GHz.

The pump under revision holds its dump node at vctrl while disabled, through two one-fin switches (Nen6,
Nen7), and the dump node carries 4 pF. The run starts with `uic`, so every node that the deck does not set starts
at 0 V, and the dump node then shared its charge with C2.

The transistor runs now start the dump node at the lock voltage with the filter nodes, because in lock it sits
there. With that, the same probe held vctrl within 1 mV over 11 ns (0.3672 to 0.3662 V), and the ring ran at
3.7436 GHz.

The same path is open at wake in the product: the DAC presets vctrl and vc1 while the 4 pF dump node may still
be near 0 V. The settling run starts from power-up with the dump node at 0 V, so it shows whether the preset
charges the dump node in time. We read that in the settling run's note, and the pump's design notes keep it as an open
question for the wake sequence.
