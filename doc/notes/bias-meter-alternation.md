# Bias deck read a slow wake from trap alternation

## What failed

The first version of the bias deck gave a wake time of 64 ns for ibias_vco at ss and 0 C, where the other corners
gave under 0.1 ns (schematic).

## Reading

The samples of the receiver's meter current alternated between about 7.1 and 7.4 uA from one time point to the next
for the whole run after the wake, while their mean stayed at 7.25 uA. The 2% band is 0.15 uA, so the last sample
outside it came late and at random.

## Cause

Trap integration makes the current of a source that feeds a capacitive node alternate, and nothing in the deck damps
it.

## Fix

The deck reads both ready times from a 2 ns running mean of each current, as the blocks bench does. The wake time of
ibias_vco is now 1.9 ns at every corner, which is the mean's own span.
