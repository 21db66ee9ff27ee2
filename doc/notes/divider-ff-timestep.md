# Divider deck stopped at ff

## What failed

The divider deck's 4.4 GHz run at ff (every change among 8 to 16, the words 1.0 ns after the divider edge) stopped
with a time step too small. In the whole deck, on the circuits of commit 9d6d237, it stopped at 69.8 of 255 ns.
With the standby clamps in place we ran it alone, from a copy of the deck of commit f99896c that makes only this
run (`python3 tools/run_deck.py` on that copy, `--corner ff`, schematic). It stopped again, at another point:

    doAnalyses: TRAN:  Timestep too small; time = 1.70475e-07, timestep = 2.5e-23: cause unrecorded.

That run took 643 s of CPU time, with 93,427 accepted and 36,779 rejected time points and 1,414 Newton iterations
spent on the last one. Its 52 cycles up to the stop counted 0 wrong. The header was the one signoff writes
(`method=trap trtol=1 chgtol=1e-16`), so the hand runs do not differ from signoff in their options.

## Reading

The same copy, saving every node from 165 ns on, stopped at the same time point (170.4746 ns, 765 s of CPU time),
so the stop does not depend on what is saved. At the stop nothing in the divider was moving:

- The write window of `div_extend` (en) had closed 50 ps before, and run2 and run3 held their levels.
- Every node of the chain and the retimer was within 6 mV of a rail, and the word pins had settled 1.1 ns earlier.
- div_clk was low, and its next edge was due 155 ps later.
- The ring stand-in was on its rising ramp at 0.26 V, and only the buffer's first inverter was moving.

The accepted steps had grown from 0.32 to 10 ps over the last 20 ps. The next step was cut down to 2.5e-23 s
without converging, and ngspice named no node.

## Cause

No circuit fault was found. No node floated or raced at the stop, and the step collapsed in a quiet part of the
cycle, right after it had grown. This is the kind of stop that the tool notes describe for ASAP7 under trap, whose
point moves with any change to the deck. The note on transient runs stopped with a time step too small had already
found that chgtol 1e-16 is not always enough at ff.

## Fix

The deck caps its time step at 2 ps, as the tool notes found for the loop's own reproducer, and keeps signoff's
options. In the quiet stretch before the stop, a 2 ps cap adds about half as many time points again.

## Result

With the cap, the same run at ff (`python3 tools/run_deck.py benches/blocks/divider.sp --corner ff --set runs=1`,
commit 5562ef8, schematic) reached its end at 255.0 ns and counted 0 wrong in 84 cycles, ratios 8 to 16. It took
860 s of CPU time, with 179,011 accepted and 30,309 rejected time points, against 643 s to its stop at 170.5 ns
without the cap.

Run 2 at ff (3.2 GHz, words 0.1 ns after the edge, commit 7bfd6b0) reached its end with the same cap, 0 wrong in 150
cycles in 1685 s of CPU time. Run 3 at ff has not been made with the cap.
