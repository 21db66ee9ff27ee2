# Comparator: set devices fed from the sense latch

## What failed

To make the set devices blind to the common-mode dip of the sense outputs, we fed each set device from the
opposite sense output instead of a rail. Every 5 mV case at tt then kept the previous decision, while the 50 mV
cases were right.

## Cause

A set device whose source sits on a sense node conducts backwards when that node dips below the latch node it
drives. The latch node that was high injected current into one side of the sense latch during the decision, which
acts as hysteresis of more than 5 mV.

## Fix

The set devices take their source from a rail again. They are lvt PMOS with three fins, which stay nearly off in
the dip (sense outputs near 0.6 V) and overpower the one-fin keepers once a sense output reaches ground.
