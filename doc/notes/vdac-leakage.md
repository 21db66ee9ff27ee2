# Standby and switch leakage

Two leakage paths showed up in the vdac deck (schematic).

In standby the first version parked every driver low, so the slvt PMOS devices held off the full supply. That
drew 1.1 uW at tt and 12.9 uW at ss. The input inverters now run from en, and pull-down resistors take their
outputs to vss when en is low. Every driver then parks high, only the rvt NMOS devices hold off the supply, and
the end leg is opened by its own rvt device. Standby is now 22 nW at tt and 205 nW at ss.

The first preset switch was slvt. With vref near vctrl its gate sits well below both terminals and it leaked
0.3 nA, but at code 0 (vref at vss) it leaked 296 nA at tt. The rvt flavour gives the least leakage for a given
on-resistance, 30 times less than slvt, so both switches are rvt now. Leakage with preset low is 1.6 nA at code 32
and 9 nA at code 0 at tt, over vctrl from 0.219 to 0.481 V. At ss it is 1.4 nA at code 32 but 152 nA at code 0, so
the code should be held near the control voltage whenever the loop is closed.
