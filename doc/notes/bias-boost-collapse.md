# Boosted core lost its operating point at the end of the window

## What failed

The first settling window boosted the core itself: eight more core branches were switched onto gate_n and a switch
shorted Rfilter, so that the core could charge Cfilter quickly (bias deck, tt, schematic).

With switches in the drains of the boost branches, gate_n sat at 0.2607 V in the window against its final 0.2611 V,
and when the window ended mirror dipped 4 mV, so the outputs were within 1% only 262 ns after the ramp. With the
boost branches' gates switched instead (pass to gate_p and gate_n in the window, parked at vdd and vss after it),
the core fell out of its operating point at the end of the window and stayed at ibias_vco = 1.2 uA, with gate_p at
0.50 V, the kick half on and the timer stuck at 0.28 V.

## Reading

In the second case gate_p jumped from 0.43 to 0.67 V as the window ended. The timer rose at 6 mV/ns, so the inverter
that drove the boost switches spent several ns half way, with both the pass and the park switch of the boost PMOS
gate partly on.

## Cause

The drain switches' drops moved the boost branches off the core's bias, so the boosted core settled 0.4 mV away from
the real one, and switching them off kicked gate_n while Cfilter was still tied to it. With gate switching, the
half-on pass and park switches joined gate_p to vdd. The core current fell, the kick came back on and emptied the
timer part way, which held the boost half on, a second stable state.

## Fix

Nothing is switched on the core's own nodes any more. A separate replica of the gate_n branch drives Cfilter through
its own link switch, and the core only ever sees Rfilter (design note on the bias start-up).
