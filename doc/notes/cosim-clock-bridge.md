# Modulator clocked twice on one divider edge

In the first closed loop the modulator in Icarus took its clock from div_clk through an `adc_bridge` with
in_low 0.315 V and in_high 0.385 V. While the edge was between the two, the bridge reported an unknown level, and
Verilog takes both 0 to x and x to 1 as rising edges. Replaying that loop's div_clk into the modulator alone gave
329 clock events for 181 divider cycles. The words on the program pins then matched the RTL's own sequence in 42
of 150 cycles, the cumulative modulus error walked to -31 oscillator periods (8 ns) in 580 ns, and no loop could
lock to such a divider. This was the main cause of the first loop's failure (design review, finding 22).

## Fix

Every bridge that carries a clock into Verilog now has in_low equal to in_high (half the supply), and the d_cosim
wrappers (`modulator_cosim`, `divider_cosim`) pass a level to the RTL only when it is a known 0 or 1 (`===`), so an
unknown level holds the previous one. Either measure alone removes the double edge. We keep both, because a
bridge with a threshold band can come back with any later deck.

Every loop run now checks the modulator against the divider (`check_modulator` in `pllbench/loop.py`). The
wrapper logs each clock event with the word it set, the bench counts the events against the divider edges seen
at the detector, and it compares the words with the RTL's own sequence for the same seeds, which
`benches/cosim/sigma_delta_sequence.sv` prints from `rtl/sigma_delta.sv` alone in Icarus. A count that differs, a
clock while in reset or a word out of order fails the run.

`tests/test_cosim.py` drives the modulator alone in ngspice with a clock of 300 ps edges, once through a bridge
with equal thresholds and once through the old 0.315 to 0.385 V bridge. Both give one event a cycle and the RTL's
sequence (45 cycles each), so the wrapper alone already holds against the old bridge.
