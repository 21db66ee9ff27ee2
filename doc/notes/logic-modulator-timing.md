# Modulator path longer than a divider period

## What failed

A rough timing run of the logic missed the 1.6 ns div_clk period by 228 ps. The run mapped `pll_logic` with Yosys
(read_slang, synth, dfflibmap and abc) to the kit's RVT slow Liberty and timed it in OpenSTA with ideal clocks, a
5% derate and no wire load. It is an estimate made while designing, not the flow's figure.

## Reading

The worst path ran from a seed register of the control word through the modulator's quantiser sum to its
modulus register, a chain of about 30 majority gates. The 29-bit subtraction of the spread offset was close
behind.

## Cause

The quantiser input x + 3e1 - 3e2 + e3 was written as one expression, which the synthesis built from ripple
adders, and the step was then added to the integer part before the modulus register.

## Fix

The sum is now three carry-save levels of the six terms (x, e3, e1, 2e1, ~e2, ~2e2, with the two missing ones in
the free low bits of the carry vectors) and a Kogge-Stone adder. The step is added to the integer part after the
flops, and the spread subtraction uses `prefix_adder`. The modulator gave the same moduli as before for 20000
cycles at 12.0 with the benches' seeds and at 11.94 with dither, and the same quantiser input for 30000 random
states. The same rough run then showed 186 ps of setup slack on div_clk.
