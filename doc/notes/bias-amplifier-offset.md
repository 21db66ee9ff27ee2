# Pump reference low by 5% at typical

The first V/I converter gave iref_pump = 4.74 uA at tt and 3.59 uA at ss, against 5.00 uA and 3.96 uA for VDD/4
across the pump resistor (bias deck, operating point, schematic). The sense node sat 9 mV below VDD/4 at tt and
15 mV below at ss.

The amplifier had an lvt PMOS pair and lvt NMOS mirror load. Its output has to sit one follower VGS above VDD/4,
which left the output-side input device with only 80 mV across it, so it was nearly in triode and the gain was
about 26. The mirror diode also sat 110 mV below the output, which turned the low gain into a systematic offset.

We moved the input pair to rvt, which lifts the tail by about 60 mV, made the follower a wide slvt device
(nfin=16) so that its gate sits lower, and made the mirror load rvt so that its diode voltage lands near the
output. The pump reference is now 4.97 uA at tt, 3.95 uA at ss and 6.51 uA at ff (bias deck, schematic), within
0.8% of VDD/4 over the resistor at each corner.
