# Whole transistor loop at tt, ended at 800 ns

`make loop-transistors CORNER=tt` ran the whole `pll_core` deck from the preset, with every block as
transistors and the modulator in Icarus, on the schematic with the ring's linear control path (band 6, 2.94 GHz/V,
lock voltage 0.3324 V, DAC code 30). It runs at about 11 s of CPU time a nanosecond, so its 1.32 us would have
taken about four CPU hours, more than the session that ran it had left. The run writes its record every 100 ns,
and it was ended by hand after the 800 ns record. Nothing stopped it before that.

What the 800 ns record shows, read with the bench's own measurement code:

| Figure | Value |
|---|---|
| first phase error after the loop closed | 300.0 ps |
| divider cycles counted against the modulator's words | 211, none miscounted, words 9 to 15 in the RTL's order |
| frequency fitted over 32 reference cycles, at 282, 442, 602 and 762 ns | +503, +515, +126, +19 ppm |
| frequency over the last 64 cycles of the record | +28.2 ppm |
| settling to 100 ppm (32-cycle fit) after the loop closed | 509 ns |
| vc1 at 500, 600, 700 and 800 ns | 0.3339, 0.3341, 0.3341, 0.3341 V |
| analog supply power over the last 64 cycles | 1.59 mW |

The loop pulls in and holds on transistors at tt. It had not reached 20 ppm over 64 cycles when it was ended, so
the record gives no figure for the lock rows, which the settling run serves. vc1 settled 1.7 mV above the lock
voltage that the bench took from `oscillator_core` with the divider attached, so at the same control voltage the
ring in `pll_core` runs about 0.13% slower (1.7 mV at 2.94 GHz/V). The transistor runs print that difference as
`core_ring_offset_ppm`.
