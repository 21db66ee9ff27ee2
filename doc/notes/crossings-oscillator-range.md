# Oscillator range against the resistor spread

## What failed

The band bank does not reach down to the output range where the slow process meets the low end of the resistor
spread. The runs are the `oscillator` cases of `python3 tools/crossings.py` (schematic, `oscillator_core` at the
crossing's temperature, circuits d387ed8b0e, which hold the oscillator sized at eight times its first current for
noise):

| Crossing | Band 0 at code 20 (GHz) | Band 15 at code 44 (GHz) | Kept band, lock voltage |
|---|---|---|---|
| ss, 110 C, 0.665 V, passives 0.8 | 3.967, `range_low` missed | 7.918 | none, band 0 spans 3.967 to 4.747 GHz |
| ss, 0 C, 0.665 V, passives 0.8 | 4.111, `range_low` missed | 8.410 | none, band 0 spans 4.111 to 4.959 GHz |
| ff, 0 C, 0.735 V, passives 1.2 | 1.982 | 4.624 | band 13, 0.324 V |
| ff, 110 C, 0.665 V, passives 1.2 | 2.018 | 4.573 | band 12, 0.345 V |
| ff, 110 C, 0.665 V, passives 0.8 | 3.063 | 6.814 | band 2, 0.345 V |

At ss with the passives at 0.8 no band reaches 3.75 GHz inside the window, at either end of the temperature
range, so the loop can't lock there at all. The same cases on the circuits before the oscillator's resize missed
at both ends: band 0 at code 20 gave 3.670 GHz (ss, 110 C, passives 0.8) and band 15 at code 44 gave 4.170 GHz
(ff, 0 C, passives 1.2). The resize moved the whole bank up by 8 to 11%, which cleared the top and made the bottom
worse. Fast and hot at low supply now keeps only 4% below 3.2 GHz (3.063 GHz).

## Reading

Single points of the oscillator bench's tuning deck, run by hand through `corner.by_hand` with rspread and
cspread set apart (circuits db3484e16b, which differ from d387ed8b0e only in the detector), show that only the
resistors move the ring:

| Process, temperature, supply | rspread, cspread | Band 0 at code 20 (GHz) | Band 15 at code 44 (GHz) |
|---|---|---|---|
| ss, 110 C, 0.665 V | 0.8, 1.2 | 3.967 | 7.918 |
| ss, 110 C, 0.665 V | 1.2, 0.8 | 2.663 | 5.606 |
| ff, 0 C, 0.735 V | 0.8, 1.2 | 3.004 | 6.968 |
| ff, 0 C, 0.735 V | 1.2, 0.8 | 1.982 | 4.624 |

The first and last rows give exactly the frequencies of the crossings with both spreads at their rspread, and
3.967 over 2.663 GHz is 1.49, close to the ratio of the two resistor spreads. The same split on the circuits before the resize gave the
same picture (3.670 over 2.439 GHz). At one supply, temperature and rspread the ring at ss runs about 32% faster
than at ff (band 0 at code 20, 110 C, 0.665 V, rspread 1.2: 2.663 against 2.018 GHz). The cause of that was not
read.

## Cause

The ring's reference current is vctrl and VDD/2 across resistors of one kind, and its load is MOS capacitance, so
the frequency goes as 1/rspread and the specification's 20% spread moves it by 1.5 : 1 end to end. The corners
pair ss with rspread 1.2 and ff with 0.8, where the process and the resistors pull against each other, so the
bank was placed on a spread much smaller than the one that the crossings reach.

## Fix

Not applied here. Band 0 at code 20 must come down by a factor of 0.778 at ss, 0 C and passives 0.8, while band 15
at code 44 has only 4% to spare at ff, 110 C and passives 1.2. So the bank must span 1.24 times more than it does,
or 1.36 times with the 5% to spare at each end that the architecture asks for. Band 0 at code 20 to band 15 at
code 44 now spans 2.05 : 1 at ss, 0 C and passives 0.8, with a fine range of 20.6% and a mean band step of 3.6%.
An even step of about 5.1%, or 5.8% with the margin, gives the wider span, inside the architecture's budget of
6.6% and still overlapping adjacent bands by about 14%. A ring current that does not follow the resistors would
remove the cause, but the linear control path is built on that resistor.
