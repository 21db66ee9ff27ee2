# Preset too slow and off at the slow corner

The first ladder (lvt drivers, 160-fin slvt switch) preset vc1 in 107 ns at ss, and vref at code 32 was 3.3 mV low
there (vdac deck, schematic). The window is 1/128 VDD, 5.2 mV at ss, and the static error used most of it.

Each 2R leg is a resistor plus a driver, and the resistor is cut by the driver's on-resistance at tt. From tt to ss
the lvt PMOS on-resistance grows by 52% and the lvt NMOS by 38%, so the MSB leg (PMOS at code 32) grows faster than
the rest of the ladder (NMOS) and the output falls.

We measured the on-resistance of every flavour at the three corners. The slvt PMOS (+48% at ss) and the rvt NMOS
(+43%) drift alike, so the drivers now use that pair, with the PMOS 1.12 times wider. The MSB and bit 4 drivers were
then doubled after a crossing run (ss transistors with rspread and cspread at 0.8) still showed -4.8 mV at code 32.
The vc1 switch went to 800 fins to keep the series resistance near 38 ohm at tt.

With these changes the vdac deck gives a preset time of 52 ns at tt, 79 ns at ss and 33 ns at ff, and the static
error at codes 0, 20, 32, 44 and 63 stays within 2.4 mV in every corner and crossing that was run (schematic).
