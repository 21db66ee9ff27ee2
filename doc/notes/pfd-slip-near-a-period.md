# Detector slips a cycle near 3 ns of phase error

## What failed

The detector and pump characteristic (`python3 -m pllbench.pump --corner ss`, schematic) first swept its
points in one run from -3 to +3 ns. At -3 ns the average current came out at -7.7 uA, and every point from
-2.75 to -0.2 ns then had the wrong sign: +3.0 uA at -2.75 ns, rising to +17.4 uA at -0.5 ns, +8.9 uA at
-0.2 ns, and the right sign again only from -0.1 ns.

With the halves of the characteristic run apart (below), the -3 ns point at ss still reads +1.35 uA.

## Reading

In the first run the sweep jumped from zero to -3 ns in one cycle, and the feedback source was asked for a rising
edge while its previous pulse was still high. The detector saw a down pulse of 4.97 ns that swallowed a reference
edge, and from then on paired each feedback edge with the reference edge one period earlier than its own. It read
about +0.2 ns where the error was -3 ns, and kept that pairing until, near -0.2 ns, the apparent error of about
+3 ns slipped back by a period.

In the later run the negative half moves out from zero. The feedback errors of the -2.75 ns point were -2.82,
-2.82, -2.55, -3.08 and -2.55 ns, because each edge carries the divider's wander about the point's mean. The edge
at -3.08 ns came 117 ps after the previous reference edge, while the down pulse of the comparison before was still
being reset (it fell 34 ps later), so the detector never saw it. The pulses that followed were up pulses of 743,
226, 226 and 492 ps, the same pairing one period off, and the -3 ns point inherited it.

## Cause

A tristate detector reads phase modulo one reference period, less the time that its reset takes, which at ss is
about 150 ps from the reference edge to the end of the reset (the reset overlap alone is 100 ps at ss and 69 ps at
tt). With the bench seeds the wander spans three oscillator periods (0.8 ns), up to 0.48 ns above and 0.32 ns below
its mean over a point, so near a mean error of 3 ns some feedback edges land in the reset of the cycle before. The
first run's jump was the bench's own fault.

## Fix

The bench now runs each half of the characteristic on its own, from zero outwards, so that a slip can only spoil
the points beyond it, and it refuses a clock that rises before its last pulse has ended. The slip itself is how a
tristate detector works, and it stays. At tt and ff every point out to +-3 ns has the right sign, but the +-3 ns
points slip in part of their cycles (-11.2 and +10.7 uA at tt and -14.7 and +14.1 uA at ff, against -21.9 and +21.4
uA and -29.1 and +28.6 uA at +-2.75 ns). At ss the -2.75 ns point slips in part of its cycles (-8.3 uA against
-16.4 uA at -2.5 ns) and the -3 ns point has the wrong sign. The right sign at +-3 ns for any seeds would need a
detector that remembers a second edge, which has more than three states, or a wander of no more than 0.05 ns below
its mean at ss, and the specification asks for a tristate detector.
