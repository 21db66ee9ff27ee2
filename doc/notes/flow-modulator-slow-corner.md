# The modulator's loop at the flow's slow corner

## What failed

The first run of `pll_logic` through the stock flow (RVT cells only, 45% utilisation, ABC at the flow's default
period) routed with no violation, but missed setup at the kit's slow Liberty corner. The flow's own final report
gave -192.5 ps, and our timing script on the routed netlist with its extracted parasitics gave -0.1925 ns at the
slow corner and +0.6948 ns at the fast one, with 15.5 ps of hold slack at the fast corner. Global routing had
estimated -284 ps.

## Reading

Every failing endpoint was a register of the modulator on div_clk. The worst path started at `div_word[36]` of the
control-word crossing and ended at `modulator.step[1]`, 1.835 ns after the clock edge against a period of 1.6 ns
less 30 ps of uncertainty. Of that, 115 ps was the clock tree, 100 ps the register, about 280 ps the four
carry-save levels (FAx1 cells) and about 1.1 ns a chain of OR3, OA211 and OA21 cells. That chain is the
Kogge-Stone sum as ABC mapped it. The slow Liberty is the kit's SS corner at 0.63 V and 100 C, below our own lowest
supply of 0.665 V, so it is harder than our ss corner.

The flow takes the first clock's period (3.2 ns, ref_clk) for ABC. We set ABC to the 1.6 ns of div_clk and ran
again with the core at 30% utilisation. The path kept its shape and the tree stage still gave -171.7 ps, so neither
the period given to ABC nor the placement was the cause.

## Cause

The loop from the error states back to themselves, and the path from the control word into it, need about 1.7 ns
of RVT logic at the slow corner. The carry-save and prefix structure of the RTL is already the short form, so
there was no slack left for the clock tree and the wires.

## Fix

The flow offers LVT cells beside RVT (`ASAP7_USE_VT = RVT LVT`). ABC mapped 808 cells to LVT, and 563 of the
7974 cells of the routed netlist are LVT.
ABC stays at the 1.6 ns of div_clk, because that is the period the faster logic must meet. With the core back at
45%, the tree stage gave +25.1 ps and global routing +9.5 ps, and the routed logic +0.1018 ns of setup slack at
the slow corner, +0.7124 ns at the fast one and +17.6 ps of hold slack at the fast corner, with no routing,
antenna or electrical violation and 2221 um2 of layout (a run by hand of the flow's script, routed layout).

A 30% core did not help the router either: its first pass left 1560 violations against 1462 at 45%, mostly
end-of-line keep-out and spacing on M2, so routing costs the same and the core stays at 45%.
