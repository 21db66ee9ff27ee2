# Curved copy of the control current

## What failed

The control path forces vctrl across Rc and copies the current of Nm2c into the ring's reference diode. The copy
bent upwards across the window, so the gain rose towards the top of it. We swept vctrl by DC over the window with
the ring held and a 0 V source in the copy's drain, and read each segment's slope against the secant between codes
24 and 40. Each fix below was found with that sweep at the corner named.

1. With a cascode (Ncas, Ncas2) on both sides of the mirror and the resistor node x at vctrl, the copy ran from
   -2.6% at the bottom segment to +6.3% at the top one at ss and 110 C. The cascode had 0.07 V left at the top,
   where 110 C needs about 0.13 V to keep it saturated.
2. With x moved below vctrl by the tap (see below) and a 64-fin slvt Nm2c, the bottom segment fell to -13% at ss
   and 110 C. The amplifier's output stood 0.04 V below vdd there, and x sat 10 mV above where the tap puts it.
3. With a smaller slvt Nm2c the bottom segment was still -4% at 110 C. Probes in the amplifier's branches read 6.4
   and 7.9 uA. The mirror load on the output side had only 0.08 V across it and had left saturation, which gave
   the amplifier an offset of about 10 mV that changed along the window.

## Cause

The window's top is 20/64 VDD below the supply, 0.208 V at ss, and at 110 C that is not enough for Nm2c, the
cascode and the amplifier's load all to stay saturated. Near the top the cascode lost its hold on cc. Near the
bottom the small current of Nm2c needed a gate so close to vdd that the amplifier's load left saturation.

## Fix

The amplifier holds a tap 11% of the way from x to vdd at vctrl, so x runs 26 mV below vctrl at the top of the
window (59 mV at the bottom), and the cascode keeps those 26 mV. The current of Nm2c is then x/Rc less the tap's
own current, still a straight line in vctrl with resistors of one kind. Nm2c became lvt with 64 fins, so its gate
stays at least 0.15 V below vdd at 110 C and above the amplifier's tail node at 0 C, and the cascodes grew to 96
and 48 fins. The copy then kept every segment within 1.8% of the secant at tt and 110 C, ss at 0 and 110 C, and ff
at 0 and 110 C.
