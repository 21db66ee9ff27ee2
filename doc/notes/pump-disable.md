# Disabled pump drew current and leaked into vctrl

## What failed

With en low and the bias off, the pump drew 12.9 uA from vdd at tt. When the first fix was in, it leaked 17 nA
into vctrl at tt and 27 nA at ss, against a limit of 20 nA.

## Cause

The pull-down on nsink fought the load mirror of the matching amplifier. The replica node x floated high, so the
input pair conducted from the load mirror through the tail node into nsink. The first fix saved a device by
dropping the pull-up on pu. That left the up source slightly on, and the lvt source leaked strongly at 110 C.

## Fix

A second enb pull-down holds x low, so the amplifier pair is off while nsink is held low. The pull-up on pu was
restored. To stay inside 40 devices, the pull-up on iamp was dropped, so the dump buffer keeps its 5 uA while en
is low if the bias block still sinks iamp. The up source, its reference diode and the replica source are now
rvt. The disabled leakage is now 0.18 nA at tt and about 6 nA at ss, and the supply current with the bias off is
24 nA at tt.
