# Static pump currents needed settled transients

## What failed

The first static bench in `pllbench/pump.py` took one operating point for each trim code, side and window
point in one ngspice run. At ff it stopped twice, at different points each time (down, code 10, 44/64 VDD, and
down, code 13, mid window), with "Transient op failed, timestep too small". Every node of the pump was NaN at the
failure, and each operating point before it had needed gmin stepping.

We then held each setting for 6 ns of one transient and took the current over the last 1.5 ns. The down
current at code 0, 20/64 VDD, which follows code 15 in that order, read -15.49 and then -15.54 uA over the two
halves of that window, against about 12.4 uA once settled.

## Reading

A run at tt with the down side steered and the code stepped every 40 ns showed the down current settle with a
time constant of about 3 ns after a step up (code 0 to 8, and 8 to 15), and in about 30 ns after the fourfold step
from code 15 back to 0. After vctrl stepped from 20/64 to 44/64 VDD at code 0, the down current first moved away,
from 9.7 to 9.0 uA, and only came back after 25 ns. The up current follows a step at once.

## Cause

The down current is set by the matching amplifier, whose tail is a mirror of the trim ladder (0.8 uA at code 0)
and whose output carries the 100 fF Miller capacitor, so it slews slowly at low codes. The operating points
failed for a different reason: the matching loop and the dump buffer give Newton iterations from a cold start a
hard problem, and a sequence of them fails now and then.

## Fix

The bench now holds each setting for one segment of a transient, 15 ns for a step of one code and 80 ns for the
first code after a change of side or window point, and takes the mean over the last 2 ns of each segment. The two
halves of that mean must agree within 0.1%, or the bench fails. The codes are taken up at one point and down at
the next, so that the code never jumps between points.

The pump's own settling stays as it is. We read it on a run at tt with the pump steered one way, the bias block on
and vc1 held at mid window behind the loop filter, and en rising at 5 ns. The up current was within 0.5% of its
later value from the first 10 ns. The down current at code 8 was 27.69, 26.12 and 25.78 uA at 10, 20 and 50 ns
after en rose, against 25.7 uA, and at code 0 it was 4.3% high after 10 ns and 1.4% high after 20 ns. The loop
enables the pump a few ns before it closes, so the first few comparisons after closing carry up to 8% more down
than up current during their reset overlap, while the matching loop settles from nsink released at ground.
