# Bias start-up from power-up

## What failed

The blocks bench ramps the supply from 0 to VDD in 10 ns with en high and reads the time until each output stays
within 1% of its final current. The oscillator and amplifier currents take 591 ns at tt, 817 ns at ss and 373 ns
at ff (schematic). The plan's cold start gives the bias 0.2 us. A wake from standby, with the core running, takes
33, 46 and 22 ns.

## Reading

The pump reference is within 1% after about 60 ns, because its V/I amplifier runs from the supply. The core's
gate_n node jumps to 0.17 V within 20 ns of the ramp and then creeps to its final 0.26 V over about 500 ns at tt,
and the mirrored outputs follow it.

## Cause

The start-up device injects current only while the kick node is high, and the sense device pulls that node low as
soon as gate_n passes about 0.17 V. From there the beta multiplier climbs on its own loop, whose gain is close to
one near the operating point, with currents of a few nanoamperes charging its nodes.

## Fix

Not changed yet. A kick that holds on until gate_n is nearer its final voltage (a weaker or longer sense device),
or more start-up current, should bring the start under 0.2 us. Meanwhile the real-number model takes the measured
power-up time as its cold bias time, so the cold start row carries it.
