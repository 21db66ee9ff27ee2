# Divider delay at ff after the oscillator was resized

## What failed

After the oscillator was scaled for its noise, the `loop` bench at ff (`signoff sim signoff/fabric_pll.toml loop
--corner ff`, schematic) printed `divider_delay_ps = 1.00206`, against 262 to 267 ps at every corner before. Its
settling run stopped at 5.3 ns with a time step too small at the 32 ps cap, ran again at 5.33 ps, and then
stopped at 130.9 ns with "time reversal in Icarus Shim VPI".

## Reading

The delay run reads the offset of each div_clk edge from the nearest clk_out edge. At ff it printed a delay of
1.002 ps, so div_clk rose 1.0 ps after a clk_out edge. At tt and ss the same run printed 265.5 and 262.4 ps, a few
picoseconds short of one period (266.7 ps at 3.75 GHz), so there div_clk rose just before a clk_out edge. With the
old ring the CI run of commit 0e3ead8 printed 265.4, 262.3 and 267.3 ps, so at ff div_clk then rose just after an
edge, by less than 1 ps, which the old rule still counted from the edge before. The retimer fires on vco_clk and clk_out lags vco_clk through the
buffer and the 20 fF pin, so the two edges land within a few picoseconds of each other and their order follows the
corner; this was read from the printed delays, not from the waveforms.

## Cause

The bench took the delay from the nearest clk_out edge and added a period only when it came out below 1 ps. At ff
it came out at 1.002 ps, so the delay was kept at 1 ps. The co-simulated divider's own delay is the divider delay
less the bridge's, held at 1 ps at least, so the d_cosim model then had no time of its own and an event landed
behind the simulator's time.

## Fix

The delay is counted from the edge before unless it lies a quarter period or more after the nearest edge, so a
divider edge that coincides with an oscillator edge always reads close to one period, whichever side it falls.
`tests/test_loop.py` holds the three cases (1 ps after, 1.2 ps before, 100 ps after).
