# Divider delay at ff after the oscillator was resized

## What failed

After the oscillator was scaled for its noise, the `loop` bench at ff (`signoff sim signoff/fabric_pll.toml loop
--corner ff`, schematic) printed `divider_delay_ps = 1.00206`, against 262 to 267 ps at every corner before. Its
settling run stopped at 5.3 ns with a time step too small at the 32 ps cap, ran again at 5.33 ps, and then
stopped at 130.9 ns with "time reversal in Icarus Shim VPI".

## Reading

The delay run's records show div_clk rising 1.0 ps after an edge of clk_out at ff. At tt and ss it rises 1.2 and
4.3 ps before one, as it did at every corner with the old ring. The retimer fires on vco_clk, and clk_out lags
vco_clk through the buffer and the 20 fF pin by about the retimer's own clock-to-output delay, so the two edges
land within a few picoseconds of each other and their order follows the corner.

## Cause

The bench took the delay from the nearest clk_out edge and added a period only when it came out below 1 ps. At ff
it came out at 1.002 ps, so the delay was kept at 1 ps. The co-simulated divider's own delay is the divider delay
less the bridge's, held at 1 ps at least, so the d_cosim model then had no time of its own and an event landed
behind the simulator's time.

## Fix

The delay is counted from the edge before unless it lies a quarter period or more after the nearest edge, so a
divider edge that coincides with an oscillator edge always reads close to one period, whichever side it falls.
`tests/test_loop.py` holds the three cases (1 ps after, 1.2 ps before, 100 ps after).
